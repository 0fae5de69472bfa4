# loop bench, transistor part: runs

`model/transistor.py` builds the closed loop as `benches/lock.sp` does (every
analog block on transistors, the logic in d_cosim, kit inverters on the 24 bank
lines) from the corner's header and netlists, compiles the RTL into the run
folder with the corner's presets, and runs it at a 2.5 ps maximum step (100
points a DCO cycle) until the lock flag is set, the gear schedule has ended and
ten more reference cycles have passed, at most 40 conversions. `measure/loop.py`
reads the table. Every figure below is from the schematic netlists.

The presets come from the block extraction at the corner (`model/blocks.py`):
the band and the interpolated lock code of the dco decks, the TDC boundary, and
α and ρ from the gain normalisation at that corner's G (`TRANSISTOR_DESIGN` of
`model/bench.py`). The first conversion is placed 50 ps past the boundary.

## Centring the fine code

Trap integration raises the tank's frequency with the step, so a code from the
dco decks (5 ps step) does not hold 4.000 GHz in this deck. Short runs of the
deck at tt, coarse 34 and fine 38, over 4.3 to 8.3 ns:

| maximum step | points a DCO cycle | DCO frequency | time points of 10.5 ns | CPU of 10.5 ns |
|---|---|---|---|---|
| 5 ps | 50 | 4.01649 GHz | 2147 | 56 s |
| 2.5 ps | 100 | 4.02017 GHz | 4243 | 70 s |

`run()` therefore makes a short run at the preset codes, takes the frequency
there, moves the fine code by its error over the corner's fine gain, and runs
the loop from the new code, as calibration centres it on the chip.

The frequency must be taken once the tail bias has settled. A 40 ns run at ff
(coarse 23, fine 87, codes held, 242 s CPU, 16,031 points) shows the bias node
and the frequency settling with a time constant of about 3 ns after the tank
starts:

| window | 2.5-4.5 ns | 4.5-6.5 ns | 8.5-10.5 ns | 12.5-14.5 ns | 20.5-40 ns |
|---|---|---|---|---|---|
| DCO frequency (GHz) | 4.000365 | 4.001381 | 4.001886 | 4.002023 | 4.00205 to 4.00207 |
| tail node (V) | 0.59421 | 0.59348 | 0.59276 | 0.59255 | 0.59246 to 0.59249 |

The earlier probe measured over the 4 ns before the first DIV edge (8.2 ns),
about 0.45 MHz (1.5 codes) low at ff and 0.4 MHz low at tt, and left the loop
that far from its lock code. With ρ at 28 to 77 in 2^-12 code the integral path
removes a code in 50 to 150 cycles, so those runs ended off the lock point (the
ff run of 2026-12-22 08:27 UTC below, and run A, which drifted through it). The short run now lasts
to 18.5 ns and the frequency is taken over the 4 ns before the second DIV edge.
The first DIV edge at the new code is scaled from the short run by the ratio of
the frequencies, since the tank runs from the same start. Against a second
short run this placed the edge within 0.4 ps at ff and 0.7 ps at ss, and saves
about 85 s.

## Operating point at ss

At ss (1.14 V, 105 °C, wcs passives) the deck's operating point fails with KLU:
dynamic and true gmin stepping fail, source stepping ends in NaN at every node,
and so does the transient operating point. With SPARSE the same deck converges
by source stepping (5,172 iterations, 30 s). Tried before with KLU, each
failing: `rshunt=1e12`, `rshunt=1e9 gmin=1e-11`, `itl1=500 itl6=200`,
`gminsteps=50 itl1=500`, and `.nodeset` of 419 nodes from the tt operating point
scaled to 1.14 V. Tried now:

| KLU deck with | result |
|---|---|
| `.nodeset` of `xsupply.core` at the SPARSE value | fails as before |
| `.ic` of 405 nodes (every node but the sources' and thermal ones) | KLU cannot place an element for one of them |
| `.ic` of the 19 supply and `xbias` nodes | the same |
| `.ic` of `vdd` alone, or of `vdd` and `xsupply.core` | converges, 19 s, with `vdd`, `xsupply.core` and `xbias.vn` as SPARSE has them |

`run()` first runs each transient with KLU alone. Where its operating point
fails, it solves the operating point of the same deck with SPARSE (`supply_op`,
an `op` analysis only), and runs the transient with KLU again, with `.ic` of
`vdd` and `xsupply.core` at the SPARSE values (1.136264665 and 1.139822127 V at
ss). The `.ic` holds those nodes at their own operating point, so the solution
and the tolerances are unchanged. In these runs the fallback was taken only at
ss, and the run reports it (`operating_point = sparse` in `loop.json`).

## Runs

Runs A and E are `signoff sim signoff/rodclk.toml loop --corner tt --samples 0`
in a copy of the working tree, with the loop bench's entry given the cells it
uses (`cell = [...]` with the twelve cells of `[library]`, which the lock bench's
deck also instantiates). Without that entry the command's netlist holds no
cell and the block extraction stops at its first deck (`unknown subckt ...
bias_beta`). Runs B and F at ff call `transistor_figures()` of `model/bench.py`
by hand, with the signoff environment and the `blocks.json` of that corner's
signoff run, because the bench stops earlier at ff, in `model_figures()`
(`figures.drift_relock_us` raises "the trajectory ends outside the
tolerance"). Runs C and D at ss make the same call with the DCO figures of
`blocks.extract_dco()` and `extract_phase_noise()` at ss and the TDC figures of
the tdc bench at ss (step 13.192 ps, boundary −83.41 ps, `runs/retime.md`),
because the block extraction stops at ss in its first TDC conversion. Runs D,
E and F are the final code. A, B and C are earlier states of it, described
below the table.

The tree is the working tree of 2026-12-22 15:23 UTC (uncommitted
`spice/div32.sp`, `spice/rodclk.sp`, `spice/tdc.sp`, `xschem/dco_fine_unit.sch`,
`xschem/ref_retime.sch`, and the dco, divider, tdc and lock benches and
measurements) with the changes of this file to `model/transistor.py`,
`measure/loop.py` and `transistor_figures()`.

| run | corner | presets (coarse, fine given, fine used, α, ρ, boundary) | settled | count_ok | sign_ok | model_error_pct | dj_ps | power_mw | initial_error_ps | settling cycles | lock flag at | conversions | CPU (transistor part) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| A | tt | 32, 63, 53, 6, 49, −62.11 ps | 0 | 1 | 1 | not printed | 3.720 | 6.070 | 53.62 | never | 25 | 37 | 1797 s |
| B | ff | 23, 87, 80, 3, 28, −46.58 ps | 1 | 1 | 1 | 2.879 | 2.671 | 7.226 | 53.44 | 13 | 22 | 34 | 1789 s |
| C | ss | 40, 29, 14, 9, 77, −83.41 ps | 1 | 1 | 1 | 4.799 | 4.576 | 4.799 | 56.42 | 17 | 25 | 37 | 1846 s |
| D | ss | 40, 29, 14, 9, 77, −83.41 ps | 1 | 1 | 1 | 4.894 | 4.889 | 4.799 | 55.25 | 16 | 25 | 37 | 1654 s |
| E | tt | 32, 63, 52, 6, 49, −62.11 ps | 1 | 1 | 1 | 4.973 | 2.908 | 6.071 | 53.37 | 16 | 26 | 38 | 1625 s |
| F | ff | 23, 87, 80, 3, 28, −46.58 ps | 1 | 1 | 1 | 2.850 | 2.732 | 7.226 | 53.86 | 13 | 22 | 34 | 1719 s |

Run A used the first probe (frequency before the first DIV edge) and the
bench's earlier `transistor_figures()`, which raised on a run that never
settles, so signoff printed nothing; its figures are `measure/loop.py` on its
`loop.dat`. Runs B and C made a second short run at the new code instead of
scaling the edge (84 s each). Their figures are re-read from their `loop.dat`
with the final `measure/loop.py` and `transistor_figures()`: the ff run takes
its first conversion at the second DIV edge (the first comes within the reset
margin), and the earlier reading also counted the synchroniser's REF edge,
which lies beside the first DIV edge there, as a conversion. That shifted the
trajectory one cycle against the model and read model_error_pct 24.26 %,
initial_error_ps 53.67 and 14 settling cycles. `judge()` now takes the first
conversion's time from the placement. At ss the reading is unchanged.

CPU is the process CPU of the short runs and the loop run (ngspice's own
analysis time within a second), one thread, with six to eight other simulations
on the 8-core machine (load 5 to 8). Runs C and D include the failed KLU
attempt of the short run and the SPARSE operating point (27 s). The block
extraction before it took 351 s (A), 327 s (E) and 361 s (B), and the whole
signoff command of run E 1956 s.

Trajectories (DIV phase against the fitted lock point in ps, and the TDC code):

```
A tt  53.6 52.2 50.1 45.5 40.7 36.1 31.8 27.4 23.8 20.4 17.1 14.1 11.0 8.9 6.5 4.8 3.1 1.4 -0.3
      -1.9 -3.4 -4.1 -4.9 -5.6 -6.6 -7.4 -8.1 -8.9 -9.6 -10.4 -11.2 -12.0 -12.5 -13.0 -12.9 -13.2 -13.6
      11 11 11 10 10 9 9 8 8 8 7 7 7 6 6 6 6 6 5 5 5 5 5 5 5 5 5 5 5 5 4 4 4 4 4 4 4
B ff  53.4 52.9 48.7 37.2 25.5 16.7 14.4 12.6 11.1 9.7 8.8 7.8 6.9 5.9 5.0 4.2 3.8 3.4 2.9
      2.5 1.9 1.1 0.7 0.3 -0.1 -0.6 -1.2 -2.0 -2.4 -2.8 -3.2 -3.8 -4.6 -5.0
      12 12 12 11 9 8 8 7 7 7 7 7 6 6 6 6 6 6 6 6 6 6 6 6 6 5 5 5 5 5 5 5 5 5
C ss  56.4 57.0 55.7 52.0 48.4 44.7 41.0 37.2 33.5 30.5 27.4 24.4 21.6 19.7 18.0 16.0 14.1 12.4 10.5
      8.7 7.6 6.8 5.7 4.5 3.3 2.2 1.1 0.3 -0.9 -2.1 -3.2 -4.2 -4.5 -4.8 -5.0 -5.1 -5.4
      9 9 9 9 9 9 8 8 8 8 7 7 7 7 7 7 7 6 6 6 6 6 6 6 6 6 6 5 5 5 5 5 5 5 5 5 5
D ss  55.3 55.8 54.5 50.9 47.2 43.5 39.9 36.0 32.3 29.4 26.2 23.3 20.4 18.5 16.8 14.8 13.0 11.3 9.5
      8.4 7.3 6.5 5.3 4.2 3.0 1.9 1.1 -0.1 -1.2 -2.4 -3.6 -4.5 -4.7 -4.7 -5.1 -5.4 -5.7
      9 9 9 9 9 9 8 8 8 8 7 7 7 7 7 7 6 6 6 6 6 6 6 6 6 6 6 6 6 5 5 5 5 5 5 5 5
E tt  53.4 52.4 50.8 46.6 42.3 38.0 34.3 30.6 27.3 24.2 21.1 18.5 15.8 13.2 11.6 10.0 8.2 6.8 5.3
      3.9 2.8 1.5 0.4 -1.0 -2.4 -3.2 -3.7 -4.2 -4.4 -4.8 -5.0 -5.4 -5.9 -6.1 -6.5 -6.7 -7.1 -7.6
      11 11 11 10 10 9 9 9 8 8 8 7 7 7 7 6 6 6 6 6 6 6 6 5 5 5 5 5 5 5 5 5 5 5 5 5 5 5
F ff  53.9 53.3 49.1 37.6 25.9 17.1 14.8 13.0 11.5 10.1 9.2 8.2 7.3 6.3 5.2 4.0 3.6 3.2 2.8
      2.4 1.7 1.0 0.6 0.1 -0.3 -0.9 -1.7 -2.1 -2.5 -2.9 -3.4 -4.0 -4.8 -5.2
      12 12 12 11 9 8 8 7 7 7 7 7 7 6 6 6 6 6 6 6 6 6 6 6 5 5 5 5 5 5 5 5 5 5
```

Fitted TDC step and lock point: A 9.47 ps, −66.17 ps; B 6.67 ps, −50.60 ps;
C 14.39 ps, −89.97 ps; D 14.10 ps, −89.49 ps; E 9.67 ps, −66.43 ps; F 6.72 ps,
−50.71 ps. In the last ten reference periods the tank holds 32.0017
to 32.0030 periods in each at ff.

## Rows at each corner

From runs E (tt), D (ss) and F (ff), the final code. Each corner's transistor
part stays under 30 CPU minutes with other runs beside it, so the two-run form
of the review's F8 is not used at any corner.

| row | figure | tt | ss | ff |
|---|---|---|---|---|
| lock_corners | loop.settled ≥ 1 | 1 | 1 | 1 |
| lock_count | loop.count_ok | 1 | 1 | 1 |
| lock_sign | loop.sign_ok | 1 | 1 | 1 |
| model_match | loop.model_error_pct ≤ 20 % | 4.973 | 4.894 | 2.850 |
| det_jitter | loop.dj_ps ≤ 3 ps | 2.908 | 4.889 (missed) | 2.732 |
| power | loop.power_mw ≤ 90 mW at tt | 6.071 | 4.799 | 7.226 |

The ss and ff figures are from `transistor_figures()` called by hand, as
described above, not from `signoff sim`, and the ss presets take the TDC
figures of the tdc bench in place of the extraction's.

## Drift in the last window

Every run of the final code is still moving through its lock point when it
stops, at 0.3 to 0.6 ps a cycle (tt −4.4 to −7.6 ps over the last ten
conversions against a fitted step of 9.67 ps, ss −0.1 to −5.7 ps against
14.10 ps, ff −0.9 to −5.2 ps against 6.72 ps). The tank holds 32.0009 to
32.0021 periods in each reference period at tt, so about 0.005 % above
4.000 GHz, and the integral path, at ρ = 49 in 2^-12
code, takes tens of cycles to remove the last fine code. `settled` holds in
each run, with the largest error of the window at 79 % of a step at tt and
77 % at ff.

## dj_ps at ss

Over the last ten reference periods of run D the 160 rising edges of clk_out
split into a pattern that repeats every reference period (2.62 ps peak to
peak, +1.32, −1.20 and −1.30 ps on the second, third and sixth edges after
REF) and a slow wander of the loop (the mean of each period runs 0.96, 0.46, −0.04, −0.55,
−1.04, −0.88, −0.29, 0.14, 0.46, 0.77 ps). The tank's own edges lie within
2.39 ps of a fitted ideal clock there. In run B at ff the wander is 0.3 ps and
the tank's edges lie within 0.50 ps, so its dj_ps (2.67 ps) is the pattern
alone, and in run E at tt the pattern is 2.64 ps (+1.50 ps on the first edge
after REF, −1.14 ps on the second), the wander 0.28 ps and the tank's edges
within 0.43 ps. At ss the loop is still moving through the lock point in the
window, with α at 9 quarter codes, so the window holds the curvature of its frequency
steps on top of the reference-rate pattern, and dj_ps reads 4.89 ps against
the 3 ps row.

## 200 points a DCO cycle

Run G is run E's bench at a 1.25 ps maximum step (200 points a DCO cycle), by
hand outside signoff: `transistor_figures()` with `model.transistor.max_step`
set to 1.25e-12, the signoff environment at tt and the `blocks.json` of run A
(the same block figures as run E's). The short run at 200 points reads
4.00382 GHz at fine 63, so the centring picks fine 48 (52 at 100 points).

| run | maximum step | fine used | settled | count_ok | sign_ok | model_error_pct | dj_ps | power_mw | initial_error_ps | time points (loop) | CPU (transistor part) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| E | 2.5 ps | 52 | 1 | 1 | 1 | 4.973 | 2.908 | 6.071 | 53.37 | 124,107 | 1625 s |
| G | 1.25 ps | 48 | 1 | 1 | 1 | 5.163 | 2.931 | 6.073 | 52.92 | 247,635 | 3030 s |

dj_ps moves by 0.023 ps (0.8 %) from 100 to 200 points, inside the 10 % that
the bench's step must hold. The reference-rate pattern of clk_out reads 2.70 ps
at 200 points against 2.64 ps at 100.

## Earlier runs

Runs of 2026-12-22 07:24 UTC (tt) and 08:27 UTC (ff), before the TDC's stop
drivers were in the tdc bench's boundary, with the SIGNOFF_* variables set by
hand from a signoff run folder and the probe before the first DIV edge:

| corner | presets (coarse, fine given, fine used, α, ρ, boundary) | settled | count_ok | sign_ok | dj_ps | power_mw | lock flag at cycle | conversions | initial error | CPU |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 32, 52, 52, 8, 49, 8.93 ps | 1 | 1 | 1 | 2.594 | 6.070 | 21 | 33 | 129.2 ps | 1343 s (107,951 points) |
| tt, second run | 32, 52, 52, 8, 49, −70.57 ps | 1 | 1 | 1 | 2.906 | 6.071 | 23 | 35 | 45.2 ps | 1534 s (114,466 points) |
| ff | 24, 42, 32, 4, 24, −54 ps | 0 | 1 | 1 | 2.660 | 7.228 | not set | 41 | 59.0 ps | 1474 s (133,624 points) |

The ff presets of those runs were estimates scaled from tt, not calibration
results. The ff run corrected with the right sign and then stopped 15.5 ps
(2.4 steps) below the lock point at code 3, about 3 fine codes from the code
that holds 4.000 GHz once the bias has settled.

## Bench runs on the final tree

`signoff sim signoff/rodclk.toml loop --corner C --samples 0`, the three
corners side by side in three copies of the working tree of 2026-12-22
17:38 UTC (the circuits and presets of this revision, the model bench with
the logic's own gears), with three dco bench runs beside them for their first
five minutes. Every figure is printed by signoff, extraction and model
included, on the schematics.

| corner | settled | count_ok | sign_ok | model_error_pct | dj_ps | power_mw | initial_error_ps | settling cycles | CPU, whole command |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | 1 | 1 | 11.05 | 2.894 | 6.071 | 53.22 | 13 | 1568 s |
| ss | 1 | 1 | 1 | 5.03 | 4.651 (missed) | 4.799 | 49.67 | 12 | 1522 s |
| ff | 1 | 1 | 1 | 5.09 | 2.314 | 7.226 | 52.18 | 10 | 1512 s |

Every row of the bench is met at every corner except det_jitter at ss.
