# lock_typical: attempts

The row holds the whole loop on transistors at typical to lock from retained
codes with a 50 ps phase error, inside signoff's time limit. Figures are from
`measure/lock.py` on the schematic netlists.

| attempt | deck | command | result | CPU |
|---|---|---|---|---|
| 1 | 1184 transistors (kit code register and decoder on transistors), SPARSE solver, 48 cycles from a start-up run, wake-up gears | `python bringup/compose.py 5` | locked = 1 outside signoff, initial error 86.7 ps, final 7.6 ps; signoff stopped at 30 minutes | 5902 s |
| 2 | 671 transistors (register and decoder held by the cosim wrapper, a kit inverter on each of the 24 bank lines), KLU, tank started at its steady amplitude, filter on the first valid conversion, tracking gains, 32 cycles, boundary 12 ps | `signoff sim signoff/rodclk.toml lock --corner tt` | locked = 1, initial error 50.64 ps, final 4.33 ps, settled at cycle 14, flag at cycle 24, fitted step 9.36 ps, lock point 9.58 ps | 773 s with up to three other runs beside it |
| 3 | as attempt 2, first edge placed from the tdc bench's boundary_ps at tt (8.93 ps) | `signoff sim signoff/rodclk.toml lock --corner tt`, with seven copies of the same deck beside it | locked = 1, initial error 48.6 ps, final 4.95 ps, settled at cycle 14, flag at cycle 24, fitted step 10.21 ps, lock point 8.66 ps | 806 s; the seven copies 778 to 838 s |

## Attempt 3 in detail

The committed deck. The phase of DIV against REF at the TDC's ports (ps) over
the 32 conversions, and the TDC code of each (`doc/lock_typical.png`):

```
54.6 54.0 52.4 48.3 44.1 39.8 35.8 32.1 28.5 25.9 22.8 20.1 18.1 15.9 14.2 12.1
10.3  9.4  8.3  7.4  6.2  5.4  4.3  3.4  2.3  1.9  1.6  1.5  1.6  1.5  1.6  1.5
10 10 10 10 9 9 8 8 8 7 7 7 7 7 6 6 6 6 6 6 6 6 6 5 5 5 5 5 5 5 5 5
```

The lock point fitted in the run (8.66 ps) lies 0.27 ps from the tdc bench's
boundary_ps (8.93 ps), so the bench and the loop now agree. The run ends with
the phase 7 ps below the lock point, for the reason given under attempt 2.

## Attempt 2 in detail

The phase of DIV against REF (ports of the TDC, ps) over the 32 conversions,
and the TDC code of each:

```
57.5 56.9 54.9 50.0 44.8 39.8 35.9 32.2 28.6 25.7 22.6 20.2 18.2 16.0 14.1 11.9
10.4  9.1  8.2  7.0  6.1  5.1  3.9  3.0  2.2  2.4  2.3  2.4  2.3  2.4  2.3  2.4
11 11 11 10 9 9 8 8 8 7 7 7 7 7 6 6 6 6 6 6 6 6 5 5 5 5 5 5 5 5 5 5
```

At the tracking gains (α = 2 codes a step) the proportional path removes about
a tenth of the error a cycle, as the cycle model of `bringup/quantised_loop.py`
gives. Over the last ten cycles the TDC reads code 5 throughout and the phase
stands 7 ps below the lock point: the retained fine code 38 sits 0.46 code
above the lock code (the DCO runs at 4.00011 GHz at code 38 once its bias has
settled, in a 60 ns run of the same deck with the logic held in reset, and the
dco bench gives a step of 238 kHz), and the integrator removes that at about
0.003 code a cycle. The phase stays within one step of the lock point from
cycle 14, so the run has two cycles of margin on its 16-cycle window, and the
flag is set at cycle 24.

## Choice of the gains

The gear schedule of a relock from retained codes is the tracking gains from
the first conversion (`WAKE_GEARS=0`). The cycle model of the filter,
`python bringup/quantised_loop.py --schedules`, runs each schedule over 8
noise seeds with the retained code up to half a code off, at the gains that
normalisation gives for each TDC step (largest figure over the seeds):

| schedule | step | settled by cycle | largest error, last 16 of 40 cycles | relock after 12 codes of drift |
|---|---|---|---|---|
| tracking gains | 6.4 ps | 5 | 1.9 ps | 4.27 µs |
| tracking gains | 9.5 ps | 14 | 2.6 ps | 3.18 µs |
| tracking gains | 13.2 ps | 12 | 2.4 ps | 2.86 µs |
| α×2, ρ×4 for 16 cycles | 6.4 ps | 10 | 2.4 ps | 3.93 µs |
| α×2, ρ×4 for 16 cycles | 9.5 ps | 6 | 5.4 ps | 3.13 µs |
| α×2, ρ×4 for 16 cycles | 13.2 ps | 6 | 8.4 ps | 2.92 µs |
| wake-up gears | 6.4 ps | 10 | 5.1 ps | 1.86 µs |
| wake-up gears | 9.5 ps | 9 | 7.3 ps | 1.80 µs |
| wake-up gears | 13.2 ps | 9 | 9.3 ps | 1.81 µs |

The tracking gains leave the least error in lock, and the transistor run
settles at cycle 14 as the model does at the typical step. The wake-up gears
ring as they did on transistors (F5), but they are the only schedule here
that relocks 12 codes of drift within the 2 µs of relock_drift, so standby
exit needs them or frequency steering. The model bench, still to be built,
makes the final choice for both cases.
