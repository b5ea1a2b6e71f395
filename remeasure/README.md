# remeasure

remeasure re-measures every entry of a logic cell's datasheet table and tells you where one differs. It shares no measurement code with the datasheet generator: it imports nothing from `cml_slices`, and its benches, model lines, ngspice runs, 2^7-1 generator and binary raw reader are its own. A fault in the generator therefore shows as a difference here rather than hiding in a shared routine.

## Running it

You run it from the repository's top folder, after `make extract` has written `build/extracted`:

    .venv/bin/python -m remeasure cml_buf_1 cml_latch_1 cml_dff_1 --corner typ --jobs 8

| Option | Meaning |
|---|---|
| `CELL ...` | the logic cells to re-measure; each must have a row in `KINDS` of `remeasure/cells.py` |
| `--corner NAME` | a corner to re-measure, once for each; without it, every corner column of the table |
| `--jobs N` | ngspice runs at once, each on one thread; the CPU count by default |
| `--sheet PATH` | read the table from PATH instead of `cells/CELL/CELL.rst`; `{cell}` in PATH stands for the cell's name |
| `--netlists DIR` | folder of the extracted netlists, `build/extracted` by default |
| `--runs DIR` | folder of the run folders, `build/remeasure` by default |

Each run has its own folder `build/remeasure/CORNER/CELL/BENCH` with its deck `run.sp`, its `.spiceinit`, its log, its binary `run.raw` and its CPU seconds in `run.cpu`. The tool prints each run as it starts and ends, then one line for each entry and corner, then the count of entries, the run count and the CPU minutes.

| Exit | When |
|---|---|
| 0 | every entry agrees |
| 1 | an entry differs; its line and the last line say "differs from the datasheet" |
| 2 | the tool cannot run: a missing datasheet, table or netlist, a garbled table, an ngspice error, a missing or garbled raw file, or a crossing that is not there |

## Runs

A cell has these runs at each corner. The conditions are those stated for the datasheet tables.

| Run | Stimulus | Entries |
|---|---|---|
| delay | a 5 GHz square wave on the data pair of a buffer, or on the clock pair of a clocked cell with data that change at each falling clock, or halfway through a latch's opaque phase | delays, mismatch, swing, tail current |
| delay_data (latch only) | the buffer's square wave on D, with CK held high | d_q delays and mismatch |
| jitter | 288 bits of 2^7-1 at 25 Gb/s, 32 of settling, with a 25 GHz clock on a clocked cell | jitter |
| toggle_below, toggle_above | a sine clock just below and just above the table's toggle value (see Agreement) | toggle |

## Agreement

An entry agrees when the measured figure lies within 5 % of the table's value, with these allowances:

| Entries | Allowance |
|---|---|
| delays in ps | 2 ps, where that is more than the 5 % |
| mismatch, jitter | 0.2 ps, where that is more than the 5 %, and only with the table's sign (both above zero, both below, or both zero) |
| toggle | no tolerance band: the cell must pass at 0.95 times the table's value and fail at 1.05 times |

The tool does not search for the toggle rate; a toggle line says which of its two runs disagreed. A latch's toggle runs are a ring of two latches, each output pair loaded by one more latch that is clocked like the latch that drives the pair.

Before it compares, the tool checks each table against itself: an arc's rise less fall must agree with its mismatch entry within the mismatch allowance and must not have the other sign. A table that fails prints "differs from its own mismatch entry" and counts as an entry that differs.

## Adding a cell

A new logic cell of a known kind needs one row in `KINDS` of `remeasure/cells.py`. Its entries follow from its kind.
