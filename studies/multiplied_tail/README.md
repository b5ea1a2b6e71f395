# Multiplied tail

This study shows that `tails63` of `benches/tails63.inc` loads VB like 63 real unit tails, so that the bias, start-up and vce benches can judge a cml_bias with 64 tails without 63 more buffers in the deck. Each deck holds one cml_bias, one cml_buf_1 of its own and the 63 further tails, all with A high at L1 (A on VCC, A_N 0.3 V below it). The 63 further tails draw their VB current through a 0 V source, so each deck also reports it.

| Deck | The 63 further tails |
|---|---|
| `real_tails.sp` | 63 real cml_buf_1, the `real63` subcircuit of `real63.inc` |
| `multiplied_tail.sp` | `tails63`: one cml_buf_1 whose VB current a current-controlled source draws 62 times more |

## Running it

You run it from the repository's root after the extracted netlists exist:

    .venv/bin/python studies/multiplied_tail/run.py [RUNS]

It writes `real63.inc`, runs both decks at typ, slow and fast, each at its own VCC, at -40 C and 125 C, operating point only, on `build/extracted/cml_bias.spice` and `build/extracted/cml_buf_1.spice`, three ngspice runs at once. Each run has its own folder under RUNS, `build/studies/multiplied_tail/` unless you name one. It then writes `report.md`.

| Output | What it holds |
|---|---|
| `real63.inc` | the 63-buffer subcircuit `real63`, written by the study |
| `report.md` | VB of each deck, their difference in mV and the current of the 63 further tails, at each corner and temperature |

The study exits with 1 if VB of the two decks differs by more than 1 mV at any point, or if a run fails or prints no VB.

## What it found

See `report.md` for the figures. On the extracted netlists VB of the two decks agrees to 0.01 mV at every corner and temperature, and the VB currents within 0.1 uA.

An instance of cml_buf_1 with `m=63` does not serve. ngspice-45 passes the multiplier to the buffer's resistors and wiring capacitors, but the kit's npn13G2 subcircuit sets `m=1` on its inner device and declares no `m` parameter, so the multiplied buffer is one set of HBTs on resistors 63 times smaller. Its tail HBT then runs at 7 to 14 mA and heats itself, it draws 6.7 to 14.5 mA where 63 tails draw 56 to 68 mA, and the vce deck's transient stopped with "Timestep too small" at every corner tried. A tail of npn13G2 with Nx=63 in place of the buffer also stopped a start-up transient from 0 V with "Timestep too small", in the schematic runs tried. `tails63` therefore draws its copy's VB current 62 more times through an F source, and the copy's nodes sit where a real tail's do.
