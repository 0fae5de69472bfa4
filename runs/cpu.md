# Measured CPU of the benches

Every figure is ngspice's CPU on one thread at the typical corner unless a
corner is named, measured on this project's 8-core machine while other
simulations ran beside it (between two and seven at a time), so the times are
slower than on an idle machine by an amount that was not measured.

## Device evaluation

| deck | transistors | time points | iterations | CPU | per transistor and iteration |
|---|---|---|---|---|---|
| ring of 251 kit inverters, 5 ns | 502 | 1008 | 3308 | 15 to 17 s (28 s with seven runs beside it) | 9 to 10 µs |
| whole transistor loop, first 2 ns (`build/bringup/prof`) | 1184 | 468 | 1681 | 113 s, of which 80 s device evaluation | 40 µs |

The device budgets assumed about 3 µs a PSP evaluation. The kit's MOS subcircuits give
each instance its own model card, and the measured cost grows with the number
of runs sharing the machine.

## Signoff benches

| bench | simulated | CPU a corner | command |
|---|---|---|---|
| dco | 96.8 ns, 28 code segments | 499 s (tt), 488 s (ss), 515 s (ff) | `signoff sim signoff/rodclk.toml dco --corner C --samples 0` |
| tdc | 46 conversions | 107 s (tt), 103 s (ss), 111 s (ff); 818 s for tt with 5 mismatch samples | `signoff sim signoff/rodclk.toml tdc --corner C --samples 0` |
| divider | 3.4 to 4.6 GHz, ratio and enable sweeps | 438 s (tt), 378 s (ss), 417 s (ff) | `signoff sim signoff/rodclk.toml divider --corner C --samples 0` |
| bias | four supply and enable cases | 25 to 30 s (tt), 26 s (ss), 26 s (ff) | `signoff sim signoff/rodclk.toml bias --corner C --samples 0` |
| lock | 392 ns | more than its 30-minute limit: the same deck took 5902 s outside signoff (bring-up step 5) | `signoff sim signoff/rodclk.toml lock --corner tt` |

The dco bench was budgeted at 5 minutes a corner and the divider bench at 4;
both are over. The first 2 ns of the dco deck took 7.35 s.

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
| DCO with banks, code register and decoder | 97 own and 536 in 38 kit cells | 150 |
| TDC with its 12 logic-input loads | 350 | 400 |
| loop and output dividers | 153 | |
| output buffer, reference buffer, retiming flop, bias | 10, 4, 15, 19 | |
| whole transistor loop | 1184 | 1000 |

## Whole CI run

`.ci/run` on a fresh clone with an empty HOME (commit 8daa175) took 47 minutes
from start to `SIGNOFF OPEN`, with two bring-up runs on other cores: set-up and
netlists 1 minute, pytest 54 s (66 passed), then `signoff run` 2602 s for the
benches, of which the lock bench used its whole 30-minute limit alone at the end
(the dco, tdc, divider and bias benches run one bench at a time, each bench's
corners and samples side by side).
