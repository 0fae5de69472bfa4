# Reference dither cell: runs

`ref_dither` delays the REF edge at the TDC's start by one unit load a level.
The node between its two inverters is pulled down by a long NMOS (1 µm by
0.26 µm), and seven NMOS unit loads (0.15 µm by 0.29 µm, gate on the node) hang
on it in groups of 1, 2 and 4. The channel of each group is tied to a line that
a small inverter drives from d0, d1 or d2, so a unit adds its channel charge
only while its bit is high. The output inverter (2 µm over 1 µm) drives the
TDC's first stage. Every figure below is from the schematic.

## Bench `dither`

`benches/dither.sp` drives REF from 50 Ω with 100 ps edges through
`ref_buffer`, with the retiming flop's input and 1.5 fF of wiring on `ref`. The
cell drives a `tdc_stage` with its wiring and the next stage's gates. The level
lines come from kit buffers (sg13g2_buf_1) and change 300 ps after REF starts
to fall. Seventeen conversions run: one at level 7 to settle, the loop's order
0 4 2 6 1 5 3 7, then 7 down to 0, so every level follows two different
levels. `measure/dither.py` prints the figures. The TDC step in `ratio` is the
tdc bench's step_ps on the schematic (8.65, 12.28 and 5.93 ps at tt, ss and
ff), and ratio is the step over one eighth of it.

The bench is not yet listed in `signoff/rodclk.toml`. These runs were made with
ngspice directly, in a folder outside the repository, from a deck made of the
same header as a signoff run's `run.sp` at that corner (the kit's corner
libraries, `.temp`, `.param vdd`, seed 1), the netlists of `build/xschem/`
written by `make build`, and `benches/dither.sp` with `$PDK_ROOT` set to
`/opt/pdk`. `measure/dither.py` was then run in that folder.

| corner | step_ps | dnl_max | dnl_min | ratio | repeat_ps | delay_ps | rise_ps | ref_rise_ps | power_uw | CPU |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.0562 | 1.0196 | 0.9856 | 0.9768 | 0.0001 | 54.659 | 21.492 | 30.649 | 3.63 | 60.9 s |
| ss | 1.4057 | 1.0088 | 0.9876 | 0.9157 | 0.0001 | 79.381 | 29.906 | 42.442 | 3.17 | 49.1 s |
| ff | 0.8155 | 1.0308 | 0.9732 | 1.1002 | 0.0001 | 38.608 | 15.856 | 22.550 | 4.15 | 47.8 s |

Each run took 68,553 time points with KLU. delay_ps is the delay at level 0,
which moves the lock point of the loop by that much. rise_ps is the slowest
20 to 80 % rise at the cell's output over all conversions. `ref_buffer` driving
the TDC's start directly, as before the cell, rises in 22.35, 30.90 and
16.86 ps at tt, ss and ff (a 3 ns deck of `ref_buffer`, the retiming flop and
one `tdc_stage`, run the same way), so the cell's edge is the sharper one at
every corner. `ref` itself now rises more slowly (ref_rise_ps), since it drives
the cell's long pull-down.

### Mismatch at tt

Three runs of the same deck with the kit's `_mismatch` libraries at tt, seeds 1,
2 and 3. Every run is monotonic.

| seed | step_ps | dnl_max | dnl_min | ratio | CPU |
|---|---|---|---|---|---|
| 1 | 1.0497 | 1.0460 | 0.9633 | 0.9708 | 50.0 s |
| 2 | 1.0527 | 1.0543 | 0.9252 | 0.9736 | 53.6 s |
| 3 | 1.0689 | 1.0415 | 0.9252 | 0.9886 | 45.8 s |

## Choice of the cell

The candidates were run by a script outside the repository at tt, ss and ff.
Each run held separate copies of `ref_buffer`, the retiming flop's input, the
candidate and a `tdc_stage` load, one copy a level with the level lines held by
sources, over one 3 ns REF edge, and measured the delay from `ref` to the
start input at half the supply. Most runs took levels 0 and 7 only, so the
step is a seventh of their difference. ratio is against the same TDC steps as
above. A short TDC line of five `tdc_stage`s in the same run gave a stage delay
difference of 8.80, 12.31 and 6.24 ps, and stage delays of 52.1 and 43.3 ps at
tt, which spread by the same factors (1.40 at ss and 0.72 at ff) as the
difference.

| candidate | pull-down (W/L, µm) | unit loads | step at tt | ratio tt, ss, ff | ss, ff over tt |
|---|---|---|---|---|---|
| a | 1/0.13 | NMOS 0.3/0.2 | 0.984 ps | 0.910, 0.834, 1.067 | 0.917, 1.173 |
| b | 2/0.26 | NMOS 0.3/0.2 | 0.615 ps | 0.569, 0.524, 0.655 | 0.921, 1.151 |
| c | 3/0.39 | NMOS 0.3/0.2 | 0.559 ps | 0.517, 0.477, 0.588 | 0.923, 1.137 |
| np | 1/0.13 | NMOS and PMOS 0.3/0.2 | 1.42 ps | 1.313, 1.226, 1.537 | 0.934, 1.171 |
| p | 1/0.13 | PMOS 0.6/0.2 | 0.710 ps | 0.657, 0.648, 0.789 | 0.986, 1.201 |
| a, control inverters 10 times wider | 1/0.13 | NMOS 0.3/0.2 | 0.970 ps | 0.897, 0.817, 1.071 | 0.911, 1.194 |
| long units | 1/0.13 | NMOS 0.3/0.5 | 3.26 ps | 3.016, 2.845, 3.447 | 0.943, 1.143 |
| four inverters, loads on the rising node | PMOS 1/0.13 | NMOS 0.3/0.2 | 1.61 ps | 1.488, 1.308, 1.677 | 0.879, 1.127 |
| four inverters, loads on the rising node | PMOS 1/0.13 | PMOS 0.3/0.2 | 1.70 ps | 1.567, 1.405, 1.740 | 0.897, 1.110 |
| l1 | 1/0.13 | NMOS 0.15/1 | 3.62 ps | 3.352, 3.239, 3.655 | 0.966, 1.090 |
| l2 | 2/0.26 | NMOS 0.15/1 | 2.25 ps | 2.081, 2.018, 2.222 | 0.970, 1.068 |
| l3 | 3/0.13 | NMOS 0.15/1 | 1.30 ps | 1.200, 1.108, 1.360 | 0.923, 1.133 |
| l4 | 3/0.13 | NMOS 0.15/2 | 2.36 ps | 2.183, 2.115, 2.346 | 0.969, 1.075 |
| p1, two buffering inverters ahead | 3/0.13 | NMOS 0.15/1 | 1.28 ps | 1.184, 1.097, 1.340 | 0.927, 1.132 |
| p2, two buffering inverters ahead | 1/0.13 | NMOS 0.15/1 | 3.59 ps | 3.317, 3.208, 3.618 | 0.967, 1.091 |
| q1 | 4/0.26 | NMOS 0.15/1 | 1.36 ps | 1.258, 1.187, 1.372 | 0.944, 1.091 |
| q2 | 2/0.26 | NMOS 0.15/0.5 | 1.094 ps | 1.012, 0.950, 1.140 | 0.939, 1.127 |
| q3 | 1/0.26 | NMOS 0.15/0.3 | 1.095 ps | 1.012, 0.952, 1.142 | 0.941, 1.128 |
| chosen | 1/0.26 | NMOS 0.15/0.29 | 1.047 ps | 0.969, 0.909, 1.097 | 0.938, 1.132 |

An ideal 4 fF capacitor switched onto the node in place of the units, as a
reference and not a design, gave 1.451, 1.513 and 1.500 (1.043 and 1.034 over
tt): a fixed capacitance tracks the TDC step within 4 %, and every MOS load
tried spreads less than the TDC step, 1 to 12 % low at ss and 7 to 20 %
high at ff. Long unit loads on a weak pull-down track best, but give a step
two to three times too large. The chosen cell takes q3's sizes, whose input
load is the smallest of the sizes that give about s/8, with the units 0.29 µm
long so that the ratio sits between its ss and ff values. The full eight levels
of the chosen cell in this form gave dnl 0.987 to 1.011 at tt, 0.989 to 1.009
at ss and 0.982 to 1.017 at ff.

A kit MIM capacitor behind a switch was not tried. Its ±10 % corners run
against the MOS loads' spread, so a mix of the two might track within about
5 %, but a cap_cmim of 1.15 µm a side holds about 2 fF, five times the unit
that this step needs (the kit's smallest size was not checked).

## In the closed loop

`ref_dither` sits between `ref_buffer` and the TDC's start inside
`rodclk_analog` (`spice/rodclk.sp`), and the retiming flop still takes `ref`
undelayed. The three level lines are ports of the top. In
`benches/loop_harness.sp` the logic's dither outputs (outputs 25 to 27 of
`loop_cosim`) drive them through the same dac_bridge as the bank lines, with
40 ps edges. The lines reach only the cell's own control inverters and change
on the falling edge of REF, 4 ns before the next conversion, so they need no
kit buffer. The closed-loop deck holds 698 transistors against its budget of
700 (`tests/test_device_budget.py`): 650 in `rodclk_analog`, the cell's 17
among them, and 48 in the bank inverters.

Both closed-loop decks build the logic with `LEVELS=8 ALPHA_BITS=4
PROPORTIONAL_FRACTION=1` and run it at tracking gains from the first
conversion. α and ρ are those of the gain normalisation (`DESIGN.constants`
in `model/bench.py`), which measures G through the dithered detector and so
takes the cell's own step at the corner. The lock deck's (Makefile
`rtl_presets`) are taken at the figures behind its undithered presets (fine
gain 236.5 kHz, TDC step 9.561 ps) and the cell's step at tt (1.0562 ps):
α is 22 in 1/16 code (1.375 codes a step, against 1.5 codes before) and ρ is
44. Before the cell's step entered the normalisation the same figures gave
α 25 and ρ 50, which trials 1 and 2 below ran. The loop bench takes α and ρ
at each corner's extracted figures (`runs/loop.md`).

### Lock point

The dithered loop holds the mean of e = tdc − 6 + level/8 at zero, which puts
its lock point after the undithered one by the cell's delay at level 0 and
about half a TDC step. Trial 1 placed its start from those figures (51.4 ps,
read in the deck on the first edge, plus half of the 9.31 ps step fitted in
the undithered run), and its fitted lock point came 52.3 ps after the
undithered run's (−63.91 ps), 3.8 ps short of the sum. The difference is
larger than the 1.1 ps spread of the sweep in `runs/lock.md` and is not
explained. The lock deck therefore moves its start by the measured 52.3 ps
(`dither_shift` in `benches/lock.sp`), and trials 2 to 5 started 52.1 to
52.3 ps from their fitted lock points.

The loop bench adds the same 52.3 ps to the extracted boundary at tt, and at
ss and ff that shift scaled by the cell's delay at level 0 there (75.96 and
36.94 ps, `DITHER_SHIFT_PS` in `model/bench.py`). Its runs started 48.3 to
52.9 ps from their fitted lock points.

`measure/lock.py` and `measure/loop.py` fit the step and the lock point from
the codes alone. A dithered code depends on the level as well as on the
phase, so the fit returns the code 5 to 6 boundary at the mean level, 7/16 of
a step after the level-0 boundary, while the mean error is zero half a step
after it. The fitted point therefore lies about a sixteenth of a step (0.6 ps
at tt) before the point that the loop holds.

### Lock deck at tt

Every trial is `signoff sim signoff/rodclk.toml lock --corner tt --samples 0`
on the schematics. CPU is user and system time of the whole command.

| trial | deck | tree | result | CPU |
|---|---|---|---|---|
| 1 | a kit buffer (sg13g2_buf_1) on each level line, 710 transistors, α 25, ρ 50, start moved by 56.06 ps, 38 conversions | working tree of 2026-12-22 16:42 UTC | locked = 1, initial error 56.72 ps (lock_start missed, at most 55), final 4.15 ps, settled at cycle 11, flag at cycle 20, fitted step 8.648 ps, lock point −11.63 ps | 961 s, 62,453 time points, load average 5.4 to 7.4 on 8 cores |
| 2 | level lines from the bridge, 698 transistors, α 25, ρ 50, start moved by 52.3 ps, 38 conversions | working tree of 2026-12-22 21:10 UTC | locked = 1, initial error 52.14 ps, final 6.76 ps, settled at cycle 19, flag at cycle 28, fitted step 9.278 ps, lock point −10.83 ps | 1060 s, 62,462 time points, load 4 to 7 |
| 3 | as 2, α 22, ρ 44 | as 2 | locked = 0: the phase is within one step from cycle 23, and cycle 22 (code 7, 9.30 ps against a fitted step of 9.044 ps) lies inside the last 16 of 38 conversions; initial error 52.10 ps, flag at cycle 28, lock point −10.79 ps | 1015 s, 62,472 time points, load 2.5 to 5.5 |
| 4 | as 3, 41 conversions | as 2 | locked = 1, initial error 52.30 ps, final 6.29 ps, settled at cycle 23, flag at cycle 28, fitted step 9.077 ps, lock point −11.00 ps | 1261 s, 67,321 time points, load 4 to 7 |
| 5 | as 4 | `/work/main` of 23:04 UTC (rtl/ and model/ of the relock-after-drift change; no divider cell changed) with these decks | waveforms identical to trial 4, so every figure repeats: locked = 1, lock_start 52.30 ps | 987 s, 67,321 time points, load 3.5 to 4 |

Trial 1's first conversion read code 12, so its first two conversions took
α×4, which is why it settled 8 cycles before trial 2, whose first conversion
read code 11. At the lower α of trial 3 the loop settles four cycles later
than in trial 2, one cycle too late for 38 conversions, so the deck now runs
41, which leaves two cycles of margin.

The phase of DIV against the fitted lock point (ps) at each conversion, and
the TDC code of each:

```
trial 1
56.7 56.5 50.9 33.1 18.2 15.1 12.8 11.7 10.6  9.8  9.1  8.3  7.6  6.8  6.2  6.2  6.0  5.5  4.9
 4.9  4.8  4.4  4.1  3.8  3.5  3.0  2.5  2.5  2.3  2.0  1.7  1.3  1.1  0.7  1.0  0.8  0.3  0.6
12 12 11 9 8 7 7 6 7 7 7 6 6 6 6 6 6 6 6 6 6 6 6 6 6 6 6 6 6 6 6 5 6 6 6 5 6 6
trial 2
52.1 52.0 51.1 47.7 43.7 40.1 36.6 33.4 30.0 26.7 24.1 21.9 19.5 17.7 15.6 14.2 13.0 11.8 10.5
 9.2  8.1  7.4  6.8  6.2  5.7  5.1  4.5  4.0  3.5  3.0  2.4  2.1  1.6  0.8  0.2 -0.1 -0.4 -0.8
11 11 11 10 10 10 10 9 9 8 8 8 8 7 7 7 7 7 7 6 6 6 6 6 6 6 6 6 6 6 6 6 6 6 6 5 6 5
trial 3
52.1 51.9 51.2 48.3 44.8 41.3 37.4 34.3 31.2 28.5 25.9 23.9 21.6 20.1 18.1 17.0 15.9 14.8 13.4
12.7 11.7 10.5  9.3  8.4  7.3  6.1  5.6  5.4  4.9  4.4  3.8  3.5  3.2  2.7  2.1  1.6  1.0  0.5
11 11 11 11 11 10 10 9 9 9 8 8 8 7 7 7 7 7 7 7 7 7 7 6 6 6 6 6 6 6 6 6 6 6 6 6 6 6
trial 4
52.3 52.1 51.4 48.5 45.1 41.5 37.7 34.5 31.4 28.7 26.1 24.1 21.8 20.3 18.3 17.2 16.1 15.0 13.6 12.9
11.9 10.7  9.5  8.6  7.5  6.3  5.8  5.6  5.1  4.6  4.0  3.7  3.4  2.9  2.3  1.8  1.2  0.7  0.1 -0.2 -0.7
11 11 11 11 11 10 10 9 9 9 8 8 8 7 7 7 7 7 7 7 7 7 7 6 6 6 6 6 6 6 6 6 6 6 6 6 6 6 6 5 6
```

### Ten cycles in lock

Trial 1 and the undithered run (attempt 7 of `runs/lock.md`) read the same
way, with `measure/lock.py`'s cycles over conversions 28 to 37:

| run | peak-to-peak | drift over the ten | peak-to-peak about the drift | largest cycle-to-cycle step |
|---|---|---|---|---|
| without dither (α 6 in 1/4 code, rounded) | 6.07 ps | −0.68 ps a cycle | 0.36 ps | 0.76 ps |
| with dither (α 25 in 1/16 code, unrounded) | 1.97 ps | −0.20 ps a cycle | 0.67 ps | 0.46 ps |

Neither run reaches a steady limit cycle within 38 conversions. In both, the
ten-cycle peak-to-peak is set by the tail of the settling, because the
integrator is still removing the retained code's offset from the lock code.
The ratio of 3 between the two runs therefore reflects their different tails
and not yet the dither's effect on the bang-bang cycle. The phase-domain
model (`model/loop.py`, no noise, step 9.31 ps, fine gain 239 kHz, retained
code 0.36 code below the lock code, the same α and ρ) gives 3.75 and 2.75 ps
over conversions 28 to 37, and 1.23 and 0.34 ps over conversions 190 to 199,
without and with the dither. Those figures come from the model, not from
these runs. Trials 2 and 4, whose first conversions read code 11, read 4.21 and 4.39 ps
over their last ten conversions, still in the tail of their settling.
