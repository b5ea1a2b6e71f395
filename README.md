# placeable-cml-slices

placeable-cml-slices is a kit of series-gated current-mode logic cells on the npn13G2 SiGe HBT of IHP SG13G2. Every cell is a full-custom slice 30.24 um high and a whole number of 2.40 um `CmlSite` sites wide, so you can abut slices by hand into stacks or place them in rows. Each cell comes with its SPICE schematic, layout generator, block LEF, Verilog model and datasheet, and the library has Liberty at each corner.

## Cells

| Cell | Function | Ports | Width (sites) | Area (um2) |
|---|---|---|---|---|
| cml_fill_1, _2, _4 | rails, VB and a substrate tie, to keep rows continuous | VCC VEE VB | 1, 2, 4 | 72.6, 145.2, 290.3 |
| cml_bias | VB for up to 64 unit tails of 1 mA, from a reference that does not follow VCC, with MIM decoupling | VCC VEE VB | 10 | 725.8 |
| cml_term50 | 50 ohm termination of each rail of a pair to VCC | P P_N VCC VEE VB | 3 | 217.7 |
| cml_buf_1 | CML buffer, L1 in, L1 out, one unit tail | A A_N Y Y_N VCC VEE VB | 6 | 435.5 |
| cml_latch_1 | series-gated D latch, transparent while CK is high, one unit tail | D D_N CK CK_N Q Q_N VCC VEE VB | 6 | 435.5 |
| cml_dff_1 | master-slave D flip-flop on the rising edge of CK, two unit tails | D D_N CK CK_N Q Q_N VCC VEE VB | 12 | 870.9 |

Signals are differential pairs (`A` and `A_N`). You run the library from one supply, VCC = 3.3 V (3.135 to 3.465 V), with VEE at 0 V. Each cell's datasheet, `cells/FAMILY/FAMILY.rst`, gives its figures and the run they came from.

## Terms

| Term | Meaning |
|---|---|
| L1 | the upper series-gating level: a pair that swings from VCC down by 300 mV, for data inputs and every output |
| L2 | the lower level, one Vbe (0.75 to 1.0 V) below L1, for clock and second inputs; a level shifter or an emitter-follower output feeds it |
| unit tail | the current source of one switching pair: one npn13G2 with Nx = 1 on VB, carrying 1 mA (0.8 to 1.2 mA); the `_1` in a cell's name is its drive in unit tails |
| family | the cells that one generator draws at several drives or widths, such as cml_fill_1, _2 and _4 |
| fixture | one bench block for one cell in `benches/fixtures/CELL.sp`: its input sources, a driver, the cell under test (an instance named `x..._dut`) and its rated load, in that order; the project's vce and swing benches are built from the fixtures, and the vce bench runs each one a second time without the lines after the cell under test, so unloaded |
| sign-off fixture | the `fixture` key of `signoff/cml.toml`: the lines that `signoff` puts beside each cell in its own benches, here one cml_bias on VB |

## Slice template

| Item | Layer | Position (um) |
|---|---|---|
| VEE rail | TopMetal1 | y = 0 to 2.00 |
| VCC rail | TopMetal2, with TopMetal1 under it | y = 28.24 to 30.24 |
| VB | Metal5 | y = 3.70 to 4.70 |
| CLOCK pair (L2) | Metal3 | y = 9.66 and 10.08 |
| DATA2 pair (L2) | Metal3 | y = 11.34 and 11.76 |
| DATA1 pair (L1) | Metal3 | y = 18.48 and 18.90 |
| SPARE pair (L1) | Metal3 | y = 20.16 and 20.58 |

A pair's P rail takes the lower track. Inputs sit near a slice's left side and outputs near its right side, on the same two tracks. Each signal pin covers the whole Metal3 run of its rail, so that you can reach each rail of a pair from its own Metal4 track.

The two rails of every port pair differ in extracted wiring capacitance by at most 5 % of the larger or 0.1 fF, whichever is larger. `make check` holds every cell to that with the project's pair-balance check, `python -m cml_slices.balance`, which reads `build/extracted/CELL.spice`.

Beyond the rails and the VB track, a slice blocks these upper layers. Metal1 to Metal3 carry each slice's own wiring.

| Slice | Metal4 | Metal5 | TopMetal1 |
|---|---|---|---|
| every slice | 0.70 um via pads of its rail taps, at y = 0.65 to 1.35 and 28.89 to 29.59 | the same pads | the rails |
| cml_buf_1 | also the VB via pad, x = 8.45 to 8.75, y = 3.95 to 4.45 | the same pads | the rails |
| cml_latch_1 | also the VB via pad, x = 6.45 to 6.75, y = 3.95 to 4.45 | the same pads | the rails |
| cml_dff_1 | also two VB via pads, x = 6.45 to 6.75 and 20.85 to 21.15, y = 3.95 to 4.45 | the same pads | the rails |
| cml_bias | also the pads of its via stacks to Metal5 and TopMetal1 | the MIM bottom plates and the sheet that joins them (VB), x = 0.30 to 23.70, y = 2.00 to 19.80, and x = 0.30 to 12.42, y = 2.00 to 28.24; the Miller MIM's bottom plate, x = 14.76 to 20.56, y = 22.00 to 26.75 | the top plate of MIM C and its strap (VEE), x = 1.29 to 22.71, y = 2.00 to 10.315; the top plate of MIM CU and its strap (VCC), x = 1.32 to 11.40, y = 12.08 to 28.24; the Miller MIM's top plate and its strap, x = 13.32 to 19.55, y = 23.115 to 25.635 |

No horizontal Metal5 or TopMetal1 wire crosses cml_bias, so you place a bias slice at the end of a row. Its MIM plates keep half of M5.f (0.60 um) and of TM1.b (1.64 um) from both sides, so two bias slices abut in every flip. The kit's KLayout deck, which sign-off's `abutment` check runs, passed two abutting bias slices whose plates lay 0.22 um apart, where their VB tracks join the two plates into one shape, so the generator of cml_bias fails when a Metal5 plate lies less than 0.30 um from a side.

Each slice's LEF obstructions also hold a router at the kit's wide-metal spacing: a part of the slice's metal on Metal2 to Metal5 wider than 0.39 um that holds an obstruction gets a ring of 0.03 um, and one wider than 10 um a ring of 0.39 um, inside the slice's sides. The router keeps only 0.21 um from an obstruction, and without the rings it ran a wire 0.22 um under cml_bias's MIM plate, where the kit's DRC asks 0.60 um.

## Build and test

You need a machine with the IHP SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`), ngspice, Magic, Netgen, KLayout, OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME` (default `/opt/orfs/flow`, for its OpenRCX rules of the kit), the `signoff` command and Python 3.11. Two commands do all the set-up, including the Python environment in `.venv`. The times are those of `.ci/run` on commit 60f7c5e, which ran each in turn in a fresh clone of the repository on an 8-core machine.

| Command | What it does | Time |
|---|---|---|
| `make` | installs `.venv`, draws every slice, extracts it, characterises the library at each corner, writes the Verilog models and places and routes the block `cml_prbs7` (`make block`, 97 s of OpenROAD on 8 threads) | 644 s |
| `make check` | after `make`: runs the project's tests, one line a test, the pair-balance check and the level check, then re-measures every datasheet table and runs `signoff run signoff/cml.toml` | 597 s |

`make levels` runs the project's level check, `python -m cml_slices.levels block/cml_prbs7.v`, on the block netlist. It takes the level of each cell pin from the `LEVELS` of the cell's generator and its direction from the cell's committed LEF, and prints one line for each instance and each net. It fails where a net joins L1 and L2 pins, or a block port's `(* level = "..." *)` differs from the pins it meets; where a block port declares no level or an unknown one; where an instance names a cell or a pin that the library lacks; where VB joins anything but VB pins; and on a netlist that it cannot read.

Each GDS, LEF and extracted netlist is a make target of its own, so `make` redraws a slice only when its generator or a module of `cml_slices` changed, and extracts a slice only when its GDS changed. A GDS that you delete is drawn again.

| Path | What it holds |
|---|---|
| `build/gds/CELL.gds` | each slice's layout |
| `build/lef/CELL.lef`, `build/site/cml_site.lef` | the rebuilt LEF of each slice and of the site |
| `build/extracted/CELL.spice` | each slice's extracted netlist; `build/signoff/extract/CELL/` holds its extraction logs |
| `build/lib/CORNER/cml_slices_CORNER.lib` | the rebuilt Liberty of each corner; `build/characterise/CORNER/CELL/` holds one folder for each ngspice run, with its deck, log and CPU seconds |
| `build/verilog/CELL.v` | the rebuilt Verilog models |
| `build/block/` | the routed block: `final.def`, `final.odb`, `final.spef`, `final.gds`, the flow's log and `pair_lengths.txt`; `block/README.md` describes it |
| `build/signoff/cml/report.json` | the verdict, checks and figures of the last sign-off run; `spec/values.csv` beside it holds every figure at every corner |
| `cells/FAMILY/FAMILY.rst` | the datasheets, whose figure tables `make datasheets` fills from a sign-off run and whose cell tables it measures |
| `build/sheet/CORNER/CELL/` and `build/remeasure/CORNER/CELL/` | one folder for each ngspice run of the datasheet tables and of their second measurement |

`.ci/run` installs the system packages it uses and runs `make check` from an empty HOME.

Three more targets keep the committed generated files current. Each generated file says in its first lines which command made it.

| Command | When you run it |
|---|---|
| `make update-views` | after you change a generator, a schematic, the characteriser or the block: copies the rebuilt LEF, Liberty and Verilog files and the block's pair report over the committed ones |
| `make benches` | after you add a cell or change a fixture: writes `benches/vce.sp`, `benches/swing.sp`, `benches/delay.sp`, `benches/prbs.sp`, `benches/startup.sp` and `benches/tails63.inc` |
| `make datasheets` | after `make check` on a committed tree: measures each logic cell's table, and fills each datasheet's figure table from `build/signoff/cml`, or writes none |

`make datasheets` refuses a run that lacks `report.json`, a figure of a listed row, or a corner of the specification, and a run whose inputs differ from the commit you are on. It stamps each table with the signoff version and the commit of the run.

Each datasheet's port table, between `.. begin ports` and `.. end ports`, comes from the cell's committed LEF and its generator's `LEVELS`. `make datasheets` writes every port table first, and `python -m cml_slices.datasheet --ports` writes them alone; the tests fail while a committed table differs from the one it writes.

## Adding a cell

The Makefile, the bench generators, the datasheet tool and the tests all take the cell list from `[library].cells` in `signoff/cml.toml`. Adding a cell needs only these four things:

| What | Where |
|---|---|
| its folder | `cells/FAMILY/`: the generator `FAMILY.py`, which lists the cells it draws in `CELLS`, the logic of each in `LOGIC` and the level of each signal pair in `LEVELS`, and for each cell its schematic `CELL.spice` and the generated LEF `CELL.lef` and Verilog model `CELL.v`, with the datasheet `FAMILY.rst` |
| its `[[cell]]` block | `signoff/cml.toml`, with the cell's name added to `[library].cells` |
| its fixture | `benches/fixtures/CELL.sp`, for a cell with outputs |
| its instance in the block | `block/cml_prbs7.v`, with the block's core widened in `block/floorplan.tcl` if the rows are full; sign-off's `routed` check fails on a row cell with devices that the block does not use |

A family with several members is one generator that takes the member as a parameter, as `cells/cml_fill/cml_fill.py` takes the width. `LOGIC` gives a cell's kind from `cml_slices/logic.py` (Buffer, Latch, FlipFlop or Bias) with its pair names; the characteriser and the Verilog generator read it. A datasheet names the specification rows it shows in a comment line `.. figures: ROW ROW ...` just before its figure block. After you add the files, run `make update-views` to write the LEF, Liberty and Verilog, and `make benches` to put the fixture into the vce, swing and delay benches, and commit them.

## Modules

The package `cml_slices` holds the library's own code. Each module does one thing:

| Module | What it does |
|---|---|
| `balance` | the pair-balance check of the extracted slices |
| `characterise` | the Liberty tables, by ngspice runs on the extracted slices |
| `conditions` | the bench conditions that the characteriser and the datasheet tables share: netlist folder, bias slice and typical load |
| `datasheet` | the datasheets' port tables and figure tables |
| `devices` | the kit's npn13G2, cap_cmim, rppd and ptap1 from its PCells |
| `drawing` | shapes, vias and pins of a slice in klayout.db |
| `generate` | the command line that every cell generator shares |
| `latch` | the series-gated latch that cml_latch_1 and cml_dff_1 draw |
| `lef` | the block LEF of a slice |
| `levels` | the level check of a block netlist |
| `liberty_file` | the Liberty writer |
| `library` | the cell list of `signoff/cml.toml` and the make rules of each cell |
| `logic` | the kinds of cell logic: Buffer, Latch, FlipFlop and Bias |
| `pairs` | the routed block's pair report |
| `pattern` | the 2^7-1 pattern as bits and as a PWL source |
| `rules` | the process rules that the generators draw with |
| `sheet` | the datasheet tables of the logic cells |
| `site` | the site LEF |
| `spice` | ngspice runs with the kit's models, and the netlist reader |
| `template` | the slice template: rails, VB and the track pairs |
| `verilog` | the Verilog models from the typ Liberty |
| `waves` | raw files, crossings and charges of ngspice runs |

## Datasheet tables

Each logic cell's datasheet has a table of its own figures at typ and slow, between `.. begin table` and `.. end table`. `python -m cml_slices.sheet`, which `make datasheets` runs, measures it on the extracted slice and stamps it with the commit and the signoff version that extracted the netlists. It refuses a tree whose tracked files, other than datasheets, differ from HEAD, and it stops with one line and writes no table when a netlist is missing, empty, truncated or not a SPICE netlist of the cell. `make check` runs `python -m remeasure CELL ...` on every logic cell. That is a separate tool with its own benches, its own reader of ngspice's binary raw files and no measurement code of the kit's, and it fails where an entry differs from its table.

| Condition | Value |
|---|---|
| load | two inputs of the cell's own size and 10 fF on each output rail |
| drive | straight ramps of 15 ps from 0 to 100 %, L1 from VCC - 0.3 V to VCC, L2 from VCC - 1.15 V to VCC - 0.85 V |
| bias | one cml_bias on a supply of its own; the cell has its own supply too |
| crossings | of the differential voltage, X - X_N = 0 |

| Entry | How it is found |
|---|---|
| swing | a 5 GHz clock pattern for 8 cycles; each output rail read 5 ps before the input crossing that launches the last rising and the last falling output; the smaller rail's swing |
| tail_current | the current that the cell draws from its own supply at the operating point |
| delays | from the input crossing to the output crossing, on the last rising and the last falling output of the same run; a flip-flop's or latch's clock to Q runs from the rising clock, with D changing at each falling clock, or for the latch halfway through its opaque phase; the latch's D to Q holds CK high |
| mismatch | the rising less the falling delay |
| toggle | the highest clock, a sine of 300 mV peak to peak a rail, at which a divide-by-2 made of the cell still divides over 64 cycles after 8 of settling, with every half period's swing at least 250 mV on each rail; for the buffer, the highest at which its output still swings 250 mV in each of the 64 cycles. Bisection from 8 to 136 GHz in 8 steps finds it to 0.5 GHz; a latch's divider is two latches in an inverting ring, each output pair loaded by one more latch, which is clocked like the latch that drives the pair |
| jitter | the 2^7-1 pattern of x^7 + x^6 + 1 from the seed of all ones at 25 Gb/s: 32 bits of settling, two periods judged. The peak-to-peak spread of the output crossings about the input's bit grid, or about the clock's rising crossings for a latch (a quarter of a bit after each data change) and a flip-flop (half a bit after) |

`python -m remeasure` compares each delay within 5 % or 2 ps, whichever is larger, the mismatch and the jitter within 5 % or 0.2 ps and with the same sign, and the swing and tail current within 5 %. It also fails a table whose rise less fall differs from its own mismatch entry by more than that tolerance, or has the other sign. It does not bisect the toggle rate: the entry agrees when the cell passes at 0.95 times it and fails at 1.05 times it.

The `datasheet_half_delay` fault of `signoff/cml.toml` halves the typ clock-to-Q entries of cml_dff_1's table, and `python -m remeasure cml_dff_1 --corner typ` must say that they differ from the datasheet. After `make datasheets` changes that table, run `python tests/faults/datasheet_half_delay.py` to write the patch again; the tests fail while the committed patch is stale.

`cml_slices/pattern.py` gives the pattern as bits and as a differential PWL source at a bit rate, edge time and level that you choose. The `prbs` bench of sign-off runs it at 25 Gb/s through four cml_buf_1 for the `pattern_jitter` row; its post script, `benches/prbs_jitter.py`, reads the raw file that the deck writes.

## Liberty and Verilog

`make characterise` simulates every cell with logic on the netlist that `signoff extract` wrote, at each corner of the specification, and writes one Liberty file a corner. Each ngspice run has its own folder and one thread, and the runs share the machine's cores. The committed `lib/cml_slices_typ.lib`, `lib/cml_slices_slow.lib` and `lib/cml_slices_fast.lib` are what sign-off judges, and its `rebuilt` check holds them to the rebuilt ones within 1 %.

| Corner | Models (MOS, HBT, resistors, MIM) | VCC | Temperature |
|---|---|---|---|
| typ | tt, typical | 3.3 V | 25 C |
| slow | ss, wcs | 3.135 V | 125 C |
| fast | ff, bcs | 3.465 V | -40 C |

The fast corner has the most tail current, swing and forward Vbc, and the shortest delays and hold times. Every specification row also runs at the supply and temperature ends that its `at` key names, at each corner.

| Entry | How the characteriser finds it |
|---|---|
| units | ps, fF, fJ, uW; thresholds at 50 % of each pin's own swing, slews between its 20 % and 80 % points |
| input drive | a straight ramp between the `levels` of `signoff/cml.toml`: L1 inputs from VCC - 0.3 V to VCC, L2 inputs from VCC - 1.15 V to VCC - 0.85 V |
| delay and slew tables | on each output rail alone, at its own thresholds; 3 input slews (5, 15 and 40 ps) by 3 loads a rail (a quarter of, once and three times the typical load of two inputs of the cell's own size and 10 fF). One deck holds the nine points of an arc as nine copies of the cell, each with its own cml_bias |
| setup and hold | 2 by 2 tables over clock and data slews of 5 and 40 ps, by bisection of the gap between the data and clock edges from +-100 ps in 12 steps (0.05 ps), all points and both data edges at once in decks of four copies, with 10 fF on each output rail. Each race runs in two histories: from a state set at rest, and after one full clock cycle of 400 ps whose edge switched the output into the race's start state. A gap works when both rails end right, each switching rail's delay is at most 10 % over its own delay with a 100 ps gap in the same history, and each standing rail moves by no more than 10 % of the swing beyond what it moves with that gap. The entry keeps the larger gap of the two histories |
| pin capacitance | the charge that an input rail's source gives over one edge, over the rail's swing, at the 40 ps slew and the lightest load |
| energy | an output rail's rise_power and fall_power from each input: the supply energy of the edge beyond the standing current, less half of C VCC^2 for each switching rail's load, shared by the switching rails. A clock or data rail of a latch or flip-flop also has its own energy for edges that leave the outputs standing |
| leakage | the supply power of each input state, which for a CML cell is its tail current times VCC. The bias slice of each copy has a supply of its own, so that the figure is the cell's alone; cml_bias has a Liberty cell that gives its own supply power |
| functions | name both rails of each pair, as `(A & !A_N)`; the latch and flip-flop keep their state in a `latch` or `ff` group |

A CML cell's output energies come out negative: its loads swing 0.3 V, while Liberty's readers add back half of C VCC^2 for each switching rail, as the table takes out. The sum is the supply energy that the edge costs.

`make views` writes every Verilog model. A logic cell's model is zero-delay in function, and its `specify` block takes each delay from the middle point of the typ table and each `$setuphold` from the largest entries of its typ tables. A cell with no logic gets a model of its ports.

## Operating point

Every deck of the library, in characterisation, the datasheet tables, the benches and the re-measurement, sets `.option rshunt=1e9` and no `.nodeset` on VB. `studies/operating_point/run.py` ran one delay, one setup and one leakage deck of cml_dff_1 and the bias, vce and startup benches at typ, slow and fast with four starts, and every start converged:

| Start | CPU seconds over the 18 runs |
|---|---|
| `rshunt=1e9` alone, which the decks keep | 41.3 |
| neither | 42.0 |
| `rshunt=1e9` and a `.nodeset` of 1.45 V on VB | 60.4 |
| the `.nodeset` alone | 65.9 |

With the nodeset, ngspice's direct solve failed at typ and it went on to true gmin stepping. At slow and fast every start still needs true gmin stepping, which took up to 14 CPU seconds in a deck of nine cml_dff_1. Give your own decks the same start. `studies/operating_point/report.md` gives every run.

## Sign-off

The project needs the `signoff` command, which is installed on the build machines. The specification is `signoff/cml.limits.toml`, a locked copy; `signoff/cml.toml` configures the cells, benches and views. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` with exit status 0 means that every failing item stands on `signoff/pending` with its reason. While that list holds rows for the cells, benches and faults not built yet, `SIGNOFF OPEN` is the result you should expect from `make check`, and no release is cut.

## Tools inside the kit

The generators read every rule value they draw with from PDKMaster (`c4m.pdk.ihpsg13g2.tech`), in `cml_slices/rules.py`. PDKMaster's SG13G2 technology has no HBT or MIM primitive, so the npn13G2, cap_cmim, rppd and ptap1 devices come from the kit's SG13_dev PCells through klayout.db. Where the kit's DRC deck asks more than PDKMaster states, or states a rule that PDKMaster lacks, such as the via array spaces V1.b1 to V4.b1, `rules.py` takes the deck's value and names the rule. The slice outline is drawn on prBoundary 189/4, as the kit's own standard cells draw theirs. The generators take each device's terminals from the pin and metal shapes that its PCell draws, so if the kit's PCells change, the wires follow them or the build stops and names the device.
