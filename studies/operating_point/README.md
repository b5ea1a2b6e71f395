# Operating-point starts

Every characterisation deck and most benches hold one or more cml_bias, and the feedback loop of the bias makes ngspice's operating point hard to find. A deck can help ngspice in two ways: a shunt resistor from every node to ground (`.option rshunt`), and a `.nodeset` that starts each VB net near its value. This study runs real decks from each of the four combinations at each corner and tells you which start finds the operating point for the least CPU.

## Starts

| Start | `.option rshunt=1e9` | `.nodeset v(VB net)=1.45` on every VB net |
|---|---|---|
| (a) rshunt and nodeset | yes | yes |
| (b) rshunt alone | yes | no |
| (c) nodeset alone | no | yes |
| (d) neither | no | no |

The study finds the VB nets from the deck's top-level cml_bias instances and the VB port of `build/extracted/cml_bias.spice`. It takes every rshunt entry out of the deck's `.option` lines and every VB entry out of its `.nodeset` lines, then puts the start's own lines in after the title. Every other line of the deck stays as its maker wrote it, including the `.nodeset` and `.ic` of held outputs. The report marks the start that each deck makes as written.

## Decks

| Deck | Written by | How the study cuts it to its operating point |
|---|---|---|
| delay | `characterise.delay_decks` and `characterise.transient`: the last timing deck of the cell, nine copies (for cml_dff_1, the clock deck) | its transient stops after 10 of its own time steps, so that its `.ic` still set the start |
| setup and hold | `characterise.race_deck` and `characterise.transient`: the first deck of the setup bracket, four copies | the same |
| leakage | `characterise.leakage`: one copy a legal input state | none: its one analysis is `op` |
| `benches/bias.sp`, `benches/vce.sp`, `benches/startup.sp` | `cml_slices.spice.compose` with every netlist in `build/extracted/` | its control block ends at its first analysis, which runs as `op`; where that analysis is a transient with no `.ic`, as in the vce bench, `op` finds the transient's start |

The study takes each characterisation deck from characterise.py's own functions, with `cml_slices.spice.simulate` held for the moment so that the deck is written but not run. The delay deck's loads only size capacitors, which the operating point does not see, so the study gives it the loads of a cell with no input capacitance rather than measuring the cell first. After its analysis, each deck prints VB at the operating point, so you can tell whether every converged start found the same one.

## Running it

You run the study from the repository's root after `make` has extracted the slices:

```
.venv/bin/python studies/operating_point/run.py
```

| Option | Default | What it sets |
|---|---|---|
| `--cell` | cml_dff_1 | the logic cell whose characterisation decks are run; a buffer has no setup-and-hold deck |
| `--corners` | every corner of the specification | the corners |
| `--benches` | bias vce startup | the benches `benches/NAME.sp` to run too; give none to run only the cell's decks |
| `--jobs` | 3 | ngspice runs at once, from 1 to 3 |
| `--report` | `studies/operating_point/report.md` | where the report goes |

The study prints a line for each run as it ends. Each run has its own folder, `build/operating_point/DECK/CORNER/START/`, with its deck `run.sp`, its log `run.log` and its CPU seconds `run.cpu`. The study exits with status 1 when a run's log cannot be read, naming the run, and when a netlist in `build/extracted/` changes while it runs; the report then says so in its first lines.

## Reading a log

ngspice tries Newton's method on the circuit first and prints nothing when it converges. When it fails, ngspice climbs a ladder of methods and prints a line as it starts each one and a line for its verdict. The study keys on these lines and on no others:

| Method | Start | Success | Failure |
|---|---|---|---|
| dynamic gmin stepping | `Note: Starting dynamic gmin stepping` | `Note: Dynamic gmin stepping completed` | `Warning: Dynamic gmin stepping failed` |
| true gmin stepping | `Note: Starting true gmin stepping` | `Note: True gmin stepping completed` | `Warning: True gmin stepping failed` |
| source stepping | `Note: Starting source stepping` | `Note: Source stepping completed` | `Warning: source stepping failed` |
| transient op | `Note: Transient op started` | `Note: Transient op finished successfully` | `Error: Transient op failed, timestep too small` or `Error: Transient op failed, cause unrecorded` |

After the last method fails, ngspice prints `Error: The operating point could not be simulated successfully.` A log with none of the ladder's lines converged by direct Newton. The method of a run is the last one that started, and the run converged when that method succeeded.

ngspice writes these lines to stderr at once and its other output to stdout in blocks, so in one log file a ladder line can begin in the middle of another line. In many characterisation logs, `Warning: Dynamic gmin stepping failed` follows part of a line of the models' own warnings, so the study looks for each ladder line anywhere in a line, and takes it out before it reads the rest. It fails on a log that is empty, that names no circuit or analysis, that ends before `ngspice-NN done`, that holds a method started and never judged, a verdict of a method that never started, a method started twice, or another line of the kind (such as `Starting spice3 gmin stepping`); on a converged run that printed no VB or an error after the operating point; and on a missing or unreadable `run.cpu`.

## Results

The report, `studies/operating_point/report.md`, has a table for each deck: its method and CPU seconds from each start at each corner, with their total. A start wins a deck when it converges at every corner for the least total CPU; a start that fails at one corner cannot win. The report then picks a start over the characterisation decks, over the benches and over all of them, by the same rule over every deck and corner. It also gives the largest spread of VB between the converged starts.

`run.cpu` holds the user and system CPU seconds of the whole ngspice process, so it includes reading the deck and the kit's models and, for a transient deck, its 10 steps. The figures depend on what else the machine runs: on a shared machine, two runs of one deck from one start differed by up to a third. Where the second cheapest start reached the operating point by the same method at every corner, the report says so; weigh a small difference between the two against that spread.

The report's first lines give the command that wrote it, the commit, and the start of the SHA-256 of the extracted cml_bias it ran on. When you change cml_bias or a start and `make` has extracted the slices again, you run the same command.
