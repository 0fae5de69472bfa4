# Measured CPU of the benches

Every figure is ngspice's CPU on one thread at the typical corner unless a
corner is named, measured on this project's 8-core machine while other
simulations ran beside it (between two and seven at a time), so the times are
slower than on an idle machine by an amount that was not measured.

## Device evaluation

| deck | transistors | time points | iterations | CPU | per transistor and iteration |
|---|---|---|---|---|---|
| ring of 251 kit inverters, 5 ns | 502 | 1008 | 3308 | 15 to 17 s (28 s with seven runs beside it) | 9 to 10 µs |
| whole transistor loop, first 2 ns (`build/bringup/prof`), SPARSE | 1184 | 468 | 1681 | 113 s, of which 80 s device evaluation | 40 µs |
| closed-loop deck with the register in the cosim wrapper, 20 ns, KLU | 671 | 4061 | 15610 | 77 s, of which 56 s device evaluation in the transient | 5.3 µs |
| lock bench, 262 ns, KLU, alone but for up to three other runs | 671 | 52921 | 203810 | 773 s, of which 692 s device evaluation | 5.1 µs |

The device budgets assumed about 3 µs a PSP evaluation. The kit's MOS subcircuits give
each instance its own model card, and the measured cost grows with the number
of runs sharing the machine.

## Signoff benches

| bench | simulated | CPU a corner | command |
|---|---|---|---|
| dco | 96.8 ns, 28 code segments | 499 s (tt), 488 s (ss), 515 s (ff) | `signoff sim signoff/rodclk.toml dco --corner C --samples 0` |
| tdc | 55 conversions through the loop's drivers, 5 ps maximum step | about 480 s a corner (1447 s user for tt, ss and ff side by side); 463 s (tt) and 467 to 476 s (5 mismatch samples, three at a time) | `signoff sim signoff/rodclk.toml tdc --samples 0`, then `--corner tt --samples 5` |
| divider | 3.4 to 4.6 GHz, ratio and enable sweeps | 438 s (tt), 378 s (ss), 417 s (ff) | `signoff sim signoff/rodclk.toml divider --corner C --samples 0` |
| bias | four supply and enable cases | 25 to 30 s (tt), 26 s (ss), 26 s (ff) | `signoff sim signoff/rodclk.toml bias --corner C --samples 0` |
| lock | 262 ns, 32 reference cycles | 806 s with seven copies of the same deck beside it (the copies 778 to 838 s), 773 s with up to three other runs beside it; `minutes = 30` | `signoff sim signoff/rodclk.toml lock --corner tt` |

The dco, divider and bias figures above were taken with the SPARSE solver.
With KLU the dco bench at tt ran in about 180 s of wall time beside three other
runs, and gave the same figures. The dco bench was budgeted at 5 minutes a
corner, the divider bench at 4 and the tdc bench at 3: the tdc bench is over
since it drives the TDC through the loop's own drivers at a 5 ps step. The
first 2 ns of the dco deck took 7.35 s and of the tdc deck 3.5 to 4.1 s.

Seven copies of the lock deck ran beside the signoff run on the 8-core
machine, and every one took within 9 % of the lock bench's time alone, so
eight such runs side by side slow each other far less than the 1.65 to 1.87
measured on the first loop.

## Loop bring-up

| step | transistor blocks | transistors | CPU of the 392 ns run |
|---|---|---|---|
| 0 | none | 0 | 14 s |
| 1 | bias | 19 | 57 s |
| 2 | bias, reference | 38 | 124 s |
| 3 | bias, reference, TDC | 388 | 1162 s |
| 5 | every block | 1184 | 5902 s (wake-up gears), 5889 s (tracking gains) |

Steps 1 to 2 ran with an ideal supply, steps 3 and 5 through the supply
network of `benches/supply.sp`.

## Device counts against their budgets

| block | transistors | budget |
|---|---|---|
| DCO with banks (`dco_tank`) | 72 transistors and 25 kit capacitors and resistors | 150 |
| code register and decoder (dco bench only) | 536 in 38 kit cells | |
| TDC with its 12 logic-input loads | 350 | 400 |
| loop and output dividers | 153 | |
| output buffer, reference buffer, retiming flop, bias | 10, 4, 15, 19 | |
| bank drivers of the closed-loop decks | 48 in 24 kit inverters | |
| closed-loop deck | 671 transistors, and 37 kit capacitors and resistors with the supply network | 700 |

`tests/test_device_budget.py` counts them from the netlists and holds the
budgets.

## Whole CI run

`.ci/run` on a fresh clone with an empty HOME (commit 5995d31) took 23 minutes
from start to `SIGNOFF OPEN`: set-up, netlists and the logic about 1 minute,
pytest 33 s (75 passed), then `signoff run` 1327 s for the benches. signoff
ran the lock bench beside the dco bench (three corners and five samples), then
beside the tdc bench, then the divider and bias benches, up to eight runs at a
time. The ngspice analysis time of the lock run there was 868 s, and the run
folders give about 200 to 210 s a run for dco, 600 s for tdc, 170 to 180 s for
divider and 14 s for bias, from the deck's start to the end of its log.

The earlier run (commit 8daa175, before the register moved into the cosim
wrapper) took 47 minutes, of which the lock bench used its whole 30-minute
limit alone at the end.
