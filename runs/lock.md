# lock_typical: attempts

The row holds the whole loop on transistors at typical to lock from retained
codes with a 50 ps phase error, inside signoff's time limit. Figures are from
`measure/lock.py` on the schematic netlists.

| attempt | deck | command | result | CPU |
|---|---|---|---|---|
| 1 | 1184 transistors (kit code register and decoder on transistors), SPARSE solver, 48 cycles from a start-up run, wake-up gears | `python bringup/compose.py 5` | locked = 1 outside signoff, initial error 86.7 ps, final 7.6 ps; signoff stopped at 30 minutes | 5902 s |
| 2 | 671 transistors (register and decoder held by the cosim wrapper, a kit inverter on each of the 24 bank lines), KLU, tank started at its steady amplitude, filter on the first valid conversion, tracking gains, 32 cycles, boundary 12 ps | `signoff sim signoff/rodclk.toml lock --corner tt` | locked = 1, initial error 50.64 ps, final 4.33 ps, settled at cycle 14, flag at cycle 24, fitted step 9.36 ps, lock point 9.58 ps | 773 s with up to three other runs beside it |
| 3 | as attempt 2, first edge placed from the tdc bench's boundary_ps at tt (8.93 ps) | `signoff sim signoff/rodclk.toml lock --corner tt`, with seven copies of the same deck beside it | locked = 1, initial error 48.6 ps, final 4.95 ps, settled at cycle 14, flag at cycle 24, fitted step 10.21 ps, lock point 8.66 ps | 806 s; the seven copies 778 to 838 s |
| 4 | the circuits below (fine segments of equal fingers, two stop drivers, retiming on div4) with the presets of attempt 3 (34, 38, α 8, ρ 49), boundary −61.05 ps, first edge 8.3078 ns | `signoff sim signoff/rodclk.toml lock --corner tt` (`runs/retime.md`) | locked = 0: the DCO runs 0.19 % fast at the retained codes and the TDC saturates at code 0 from the fourth conversion | 692 s |
| 5 | presets from short runs of this deck at its own step (coarse 32, fine 67), normalised gains (α 6, ρ 50), 40 cycles, first DIV edge 8.3353 ns and buffer delay 135.9 ps read at 0.6 V | `signoff sim signoff/rodclk.toml lock --corner tt` | locked = 1, initial error 53.35 ps, final 5.88 ps, settled at cycle 21, flag at cycle 28, fitted step 9.13 ps, lock point −63.11 ps | 1161 s, with the sweep deck below and three or four other simulations beside it |
| 6 | as attempt 5, both edges read at half of REF's peak (0.629 V) as `measure/lock.py` reads them (8.3376 ns, 137.0 ps), 38 cycles | `signoff sim signoff/rodclk.toml lock --corner tt` | locked = 1, initial error 52.98 ps, final 7.57 ps, settled at cycle 21, flag at cycle 28, fitted step 9.31 ps, lock point −63.91 ps | 1010 s, with four to six other simulations beside it (load average 5.7 to 6.3 on 8 cores) |
| 7 | the deck as committed (comments changed since attempt 6) | `signoff sim signoff/rodclk.toml lock --corner tt` | waveforms identical to attempt 6, so every figure repeats | 1015 s, with about five other simulations beside it (load average 5.0 to 6.7) |
| 8 | ref_dither ahead of the TDC's start and the 8-level dither in the logic (`runs/dither.md`, trial 2): 698 transistors, α 25 and ρ 50 in 1/16 code, start moved by the dither's measured 52.3 ps, 38 cycles | `signoff sim signoff/rodclk.toml lock --corner tt --samples 0` | locked = 1, initial error 52.14 ps, final 6.76 ps, settled at cycle 19, flag at cycle 28, fitted step 9.278 ps, lock point −10.83 ps | 1060 s, load 4 to 7 |
| 9 | as 8 with α 22 and ρ 44, the normalisation with the dither cell's own step (trial 3) | as 8 | locked = 0: settled at cycle 23, one cycle too late for 38 | 1015 s |
| 10 | as 9, 41 cycles (trial 4) | as 8 | locked = 1, initial error 52.30 ps, final 6.29 ps, settled at cycle 23, flag at cycle 28, fitted step 9.077 ps, lock point −11.00 ps | 1261 s, load 4 to 7 |
| 11 | as 10 on the tree with the rtl/ and model/ of the relock-after-drift change (trial 5) | as 8 | waveforms identical to attempt 10 | 987 s, load 3.5 to 4 |
| 12 | as 11 with the logic's resume gears (`RESUME_GEARS=1`: the restart at the first conversion, 60 cycles at α×4 and ρ×32, then 60 at ρ×2), as the logic resumes from retained codes, and out_buffer on its own supply branch, with the supply nodes held at SPARSE's operating point at tt (v(vdd) 1.1942 V, v(xsupply.core) 1.19972 V) because KLU finds none | as 8 | locked = 1, initial error 52.27 ps, final 4.715 ps, settled at cycle 14, fitted step 8.958 ps, lock point −11.82 ps | 920 s of ngspice analysis (15 min 23 s wall), with the three loop benches and three to four other simulations beside it (load 4 to 6.2) |

From attempt 12 the deck runs the gear schedule that the logic takes to resume
from retained codes. That schedule lasts 121 conversions, so it cannot end
within the bench's limit of 40 reference cycles; the run holds 41 conversions,
the lock flag and 16 cycles in lock, all in the first resume gear. Lock at the
tracking gains after the gears is shown by the loop bench's run started in
lock (`runs/loop.md`).

## Attempt 6 in detail

The last deck without the dither. The dithered deck of attempts 10 and 11
is described in `runs/dither.md`. The working tree of 2026-12-22 15:24 UTC held uncommitted
changes to `spice/div32.sp`, `spice/rodclk.sp`, `spice/tdc.sp`,
`xschem/dco_fine_unit.sch` and `xschem/ref_retime.sch`: every fine segment is
made of equal 0.7 um fingers, two `ref_buffer` in parallel drive the TDC's
stop line, and the reference flop is clocked by div4 (`runs/retime.md`). The
phase of DIV against the lock point (ps) over the 38 conversions, and the TDC
code of each (`doc/lock_typical.png`, made by `python bringup/plot_lock.py
RUN_FOLDER doc/lock_typical.png TITLE` from this run's folder):

```
53.0 52.8 51.9 48.4 44.8 41.2 37.7 34.4 31.0 27.9 25.5 23.3 20.9 19.2 17.1 15.1 14.3 13.2 12.0
11.1  9.9  8.7  7.6  6.9  6.1  5.4  4.6  4.0  3.5  2.8  2.1  1.3  0.6 -0.2 -0.8 -1.2 -1.9 -2.5
11 11 11 11 10 10 10 9 9 8 8 8 8 7 7 7 7 7 7 7 7 6 6 6 6 6 6 6 6 6 6 6 6 6 6 5 5 5
```

The phase lies within one step of the lock point from cycle 21, so the 16
cycles in lock end at cycle 36 and the run has one cycle of margin. The flag
is set at cycle 28. The first conversion sits 10.93 ps before REF, within
0.12 ps of where the deck places it. The fitted lock point (−63.91 ps) lies
2.9 ps below the tdc bench's boundary, which puts the start at 52.98 ps
rather than 50 ps. The phase-domain model with α 6, ρ 50, the run's fitted
step, a fine gain of 239 kHz and the retained code 0.36 code below the lock
code follows this trajectory within 2.1 ps and settles one cycle earlier.

Attempt 5 ran the same presets over 40 cycles and settled at the same cycle.
Its first edge and buffer delay were read at 0.6 V, where DIV's 71 ps edge
crosses 2.4 ps earlier than at half the 1.259 V peak of REF that
`measure/lock.py` uses, so the run started 1.3 ps later than placed.

## Presets at the deck's step

Short runs of the lock deck with plain ngspice, the logic held in reset so
that the retained codes stay loaded, the tank's zero crossings counted over
4 ns windows. The frequency settles about 14 ns after the start.

| coarse, fine | DCO frequency, 18 to 30 ns | length | CPU |
|---|---|---|---|
| 32, 40 | 3.99356 GHz | 50 ns | 179 s |
| 32, 63 | 3.99895 GHz | 197 ns | 711 s |
| 32, 64 | 3.99924 GHz | 50 ns | 185 s |
| 32, 67 | 3.99992 GHz | 30 ns | 135 s |
| 32, 70 | 4.00063 GHz | 30 ns | 130 s |

4.000 GHz lies at fine 67.36 in band 32, with 239 kHz a code between 67 and
70, so the retained code is 67. Band 32 puts it near the middle of the fine
range. At this deck's 5 ps step the tank runs about 3.7 MHz slower than at
2.5 ps, which is why the code lies 15 codes above the 52 found by the
2.5 ps runs of `runs/loop.md`. The deck's first DIV edge (8.3376 ns) and
buffer delay (137.0 ps) are read at half of REF's peak from the run of
attempt 5, before its first code load. The 30 ns run at 67 gives 8.3378 ns
and 137.1 ps read the same way.

The run at fine 63 is a TDC sweep inside the deck: DIV drifts 2.1 ps a cycle
against REF, and the code read at each of 24 conversions gives the
boundaries through the loop's own drivers:

| boundary | DIV against REF |
|---|---|
| 3 to 4 | −83.1 ± 1.1 ps |
| 4 to 5 | −72.7 ± 1.1 ps |
| 5 to 6 | −62.2 ± 1.1 ps |
| 6 to 7 | −51.7 ± 1.1 ps |

The 5 to 6 boundary lies within 1.2 ps of the tdc bench's −61.05 ps, so the
deck keeps the bench's figure. The lock points fitted in attempts 5 and 6
(−63.11 and −63.91 ps) lie within 1.8 ps of the sweep's.

## Attempt 3 in detail

The deck committed at 1a020e9. The phase of DIV against REF at the TDC's
ports (ps) over the 32 conversions, and the TDC code of each:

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

Up to attempt 11 the gear schedule of a relock from retained codes was the
tracking gains from the first conversion (`WAKE_GEARS=0`). The cycle model of the filter,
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

Attempts 5 and 6 take α and ρ from gain normalisation at the new figures, as
`model/bench.py` does for the transistor loop (`TRANSISTOR_DESIGN`): a fine
gain of 236.5 kHz (fine 40 to 64 in band 32 of this deck) and the tdc bench's
step of 9.561 ps give G = 0.0495, so α = 6 (1.5 codes a step) and ρ = 50.
Attempts 2 and 3 ran α 8, which predates the normalisation.

## Presets after the tank's balance

With the output divider moved to tank node n and the dummy inverter on p,
the tank carries about 25 fF a side where it had about 27 fF on p alone, and
the DCO at the old presets (32, 67) runs 6.4 MHz slow. The presets were found
again as above, with the logic held in reset, in copies of the lock deck as
`signoff sim` writes it (2026-12-23), the frequency counted from 18 to 30 ns:

| coarse, fine | DCO frequency, 18 to 30 ns | first DIV edge | length |
|---|---|---|---|
| 32, 67 | 3.99359 GHz | 8.34912 ns | 30 ns |
| 32, 75 | 3.99548 GHz | 8.34538 ns | 30 ns |

The step is 237 kHz a code, so 4.000 GHz lies at fine 94 in band 32, at the
edge of the 32 to 95 window within which the logic keeps a band. Runs of 10 ns
with the logic running put coarse 33, fine 50 at 3.99962 GHz and fine 52 at
4.00009 GHz between 3 and 10 ns, where the frequency still reads about
0.5 MHz low (32, 67 read 3.99307 GHz there), so the retained codes are now
coarse 33, fine 50, and the deck's first DIV edge at those codes is 8.3390 ns,
read at half of REF's peak. A lock run at the old presets and first edge
(8.3376 ns) with the balanced tank started 60.81 ps late and did not lock
(locked 0, flag 1, final error 11.88 ps, settled at cycle 31, about 25 minutes with six other simulations beside it).

With those presets, α 22 and ρ 44, a run of the tree of commit 75fae0f
(`signoff sim`, before that commit's CI run) read locked 1 with the first
error at 53.53 ps and the last ten within 5.265 ps, settled
at cycle 13. With Gα lowered to 0.072 (`runs/model.md`) the normalisation
gives α 21 at tt, and the run of 2026-12-23 from 22:23 UTC,
`signoff sim signoff/rodclk.toml lock --corner tt --samples 0` with seven
other simulations beside it, read locked 1, lock flag 1, initial error
53.39 ps, final error 5.184 ps, settled at cycle 15, fitted step 8.877 ps and
lock point −11.76 ps, in 1062 s of ngspice analysis.
