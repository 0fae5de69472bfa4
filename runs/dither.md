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
