# placeable-cml-slices

placeable-cml-slices is a kit of series-gated current-mode logic cells on the npn13G2 SiGe HBT of IHP SG13G2. Every cell is a full-custom slice 30.24 um high and a whole number of 2.40 um `CmlSite` sites wide, so you can abut slices by hand into stacks or place them in rows. Each cell comes with its SPICE schematic, layout generator, block LEF, Verilog model and datasheet.

## Cells

| Cell | Function | Ports | Width (sites) | Area (um2) |
|---|---|---|---|---|
| cml_fill_1, _2, _4 | rails, VB and a substrate tie, to keep rows continuous | VCC VEE VB | 1, 2, 4 | 72.6, 145.2, 290.3 |
| cml_bias | VB for up to 64 unit tails of 1 mA, held by a loop around a beta helper, with MIM decoupling | VCC VEE VB | 5 | 362.9 |
| cml_term50 | 50 ohm termination of each rail of a pair to VCC | P P_N VCC VEE VB | 3 | 217.7 |
| cml_buf_1 | CML buffer, L1 in, L1 out, one unit tail | A A_N Y Y_N VCC VEE VB | 6 | 435.5 |

Signals are differential pairs (`A` and `A_N`). You run the library from one supply, VCC = 3.3 V (3.135 to 3.465 V), with VEE at 0 V. An L1 pair swings from VCC down by 300 mV. Each cell's datasheet, `cells/CELL/CELL.rst`, gives its figures and the run they came from.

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
| cml_bias | also the pads of its VB via stacks | the MIM bottom plate (VB), x = 0.11 to 11.89, y = 2.12 to 27.14 | the MIM top plate (VEE), x = 0.96 to 11.04, y = 2.00 to 26.60 |

No horizontal Metal5 or TopMetal1 wire crosses cml_bias, so you place a bias slice at the end of a row.

## Build and test

You need a machine with the IHP SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`), ngspice, Magic, Netgen, KLayout and Python 3.11. Two commands do all the set-up, including the Python environment in `.venv`:

| Command | What it does |
|---|---|
| `make` | draws every slice (`build/gds`, `build/lef`) and extracts it (`build/extracted`) |
| `make check` | runs the project's tests and the pair-balance check, then `signoff run signoff/cml.toml` |

`.ci/run` installs the system packages it uses and runs `make check` from an empty HOME.

Three more targets keep the committed generated files current. Each generated file says in its first lines which command made it.

| Command | When you run it |
|---|---|
| `make update-views` | after you change a generator: copies the rebuilt LEF files over the committed ones |
| `make benches` | after you add a cell with HBTs or change a fixture: writes `benches/vce.sp` and `benches/tails63.inc` |
| `make datasheets` | after `make check`: fills each datasheet's figure table from the sign-off spec table |

## Sign-off

The project needs the `signoff` command, which is installed on the build machines. The specification is `signoff/cml.limits.toml`, a locked copy; `signoff/cml.toml` configures the cells, benches and views. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands on `signoff/pending` with its reason, and no release is cut while that list holds a row.

## Tools inside the kit

The generators read every rule value they draw with from PDKMaster (`c4m.pdk.ihpsg13g2.tech`), in `cml_slices/rules.py`. PDKMaster's SG13G2 technology has no HBT or MIM primitive, so the npn13G2, cap_cmim, rppd and ptap1 devices come from the kit's SG13_dev PCells through klayout.db. Where the kit's DRC deck asks more than PDKMaster states, `rules.py` takes the deck's value and names the rule.
