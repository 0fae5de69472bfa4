# Block benches at the three corners

Figures of the `dco`, `tdc` and `divider` benches on the schematic netlists,
one bench at one corner at a time, each made by
`signoff sim signoff/rodclk.toml BENCH --corner C --samples 0`. CPU is
ngspice's total elapsed time on one thread from the run's log. Other
simulations shared the 8-core machine. Its load average, read between runs,
stood at 5 to 6.6, and at 5.3 over the 15 minutes before it was first read,
so every run below except the first dco run with the code register had five
or six others beside it. That first run had at most one.

## dco

The bench takes its tail current from `bias_beta` at the corner, keeps the
kit's code register and thermometer decoder on transistors on the DCO supply,
and adds a 6 ns run of the middle code with the supply moved by 30 mV (down
at ff, up elsewhere) for `pushing_mhz_v`. The runs below were made on
2026-12-22 from 17:54 UTC, the three corners side by side in three copies of
the working tree, with three loop bench runs beside them (load average about
6).

| figure | tt | ss | ff |
|---|---|---|---|
| f_low_ghz | 3.6449 | 3.5390 | 3.7520 |
| f_high_ghz | 4.4586 | 4.3744 | 4.5380 |
| cover_mhz | 14.312 | 8.6214 | 11.070 |
| overlap_pct | 47.349 | 35.026 | 58.378 |
| fine_step_khz | 355.96 | 271.11 | 438.01 |
| dnl_lsb | 1.1331 | 1.0382 | 1.1399 |
| swing_min_v (peak to peak of v(p)) | 0.93155 | 0.72577 | 1.0482 |
| pushing_mhz_v | -176.47 | -150.12 | -192.88 |
| slope_ppm_k | -35.627 | -32.230 | -40.321 |
| band_code, fine_code | 32, 61 | 39, 86 | 23, 87 |
| kdco_khz | 236.50 | 208.22 | 275.26 |
| idd_ma | 3.6252 | 3.0053 | 4.0524 |
| common_mode_v | 0.66503 | 0.67129 | 0.76922 |
| CPU | 228 s | 221 s | 226 s |

Every locked dco row is met at every corner. A variant of the deck with kit
inverters on the 24 bank lines in place of the register and decoder, as in
the closed-loop decks, ran in 57 to 69 s and moved no row by more than 1.5 %
at tt (fine_step_khz 350.97, cover_mhz 14.496, swing_min_v 0.92858). The
bench's run at each corner keeps the register and decoder switching on the
DCO's supply. Its mismatch samples now run a form of that variant
(`benches/dco_banks.sp`, `runs/cpu.md`). The figures of the first variant at
the three corners were f_low_ghz 3.6449, 3.5390, 3.7521,
f_high_ghz 4.4588, 4.3744, 4.5383, cover_mhz 14.496, 6.0562, 11.169,
overlap_pct 47.244, 35.596, 58.439, fine_step_khz 350.97, 271.82, 445.44 and
dnl_lsb 1.1117, 1.0399, 1.1564.

### dco with the dividers on the tank

The bench now loads the tank with the dividers themselves, as
`rodclk_analog` does: `div32` on p, `outdiv` with `out_buffer` and the 200 fF
spine on n, their wells on `vnw`, in place of 15 fF on each side and a row of
PMOS wells. It also prints `common_mode_slope`, the change of the mean of
v(p) over whole tank periods per volt of supply, from the pushed-supply run.
Runs of 2026-12-23 from 17:59 UTC,
`signoff sim signoff/rodclk.toml dco --corner C --samples 0`, each in its
own copy of the working tree with six other simulations beside it.

| figure | tt | ss | ff |
|---|---|---|---|
| f_low_ghz | 3.6416 | 3.5364 | 3.7477 |
| f_high_ghz | 4.4540 | 4.3716 | 4.5316 |
| cover_mhz | 11.910 | 6.0008 | 14.956 |
| overlap_pct | 47.847 | 35.310 | 58.971 |
| fine_step_khz | 343.97 | 280.13 | 455.21 |
| dnl_lsb | 1.0912 | 1.0689 | 1.1803 |
| swing_min_v | 0.92218 | 0.71078 | 1.0387 |
| pushing_mhz_v | -181.61 | -156.14 | -197.25 |
| slope_ppm_k | -37.608 | -33.991 | -42.736 |
| band_code, fine_code | 32, 77 | 39, 99 | 24, 54 |
| kdco_khz | 237.40 | 208.99 | 278.78 |
| idd_ma (the dividers included) | 5.0501 | 4.2910 | 5.8141 |
| common_mode_v | 0.66560 | 0.67174 | 0.77214 |
| common_mode_slope | 0.66806 | 0.64450 | 0.72150 |
| user time of signoff sim | 621 s | 584 s | 642 s |

Every locked dco row is met at every corner. The dividers switching on the
tank cost the bench about 2.5 times its CPU.

In the clean-clone CI run of commit 75fae0f, two of the five mismatch
samples at tt gave no figure: sample 1 stopped with `Transient op failed,
timestep too small` after gmin and source stepping failed, and sample 4 stayed
in the transient operating point for over 25 CPU minutes when it was run
again here. The dividers were enabled from the start, and their dynamic nodes
have no DC path. They are now enabled 0.2 ns after the operating point
through 1 kohm by a 50 ps ramp that follows the supply (`dividers` in
`benches/dco.sp`), as in the tank_load bench. Run of 2026-12-23 at 21:21 UTC,
`signoff sim signoff/rodclk.toml dco --corner tt --samples 5 -j 6`, with up to
three other simulations beside it:

| figure | tt before (enabled at the start) | tt | sample 1 | sample 2 | sample 3 | sample 4 | sample 5 |
|---|---|---|---|---|---|---|---|
| overlap_pct | 47.847 | 47.816 | 47.790 | 47.528 | 47.683 | 48.061 | 49.075 |
| cover_mhz | 11.910 | 11.920 | 11.967 | 10.522 | 9.9668 | 12.133 | 10.455 |
| fine_step_khz | 343.97 | 344.65 | 440.72 | 441.75 | 347.30 | 482.61 | 521.80 |
| swing_min_v | 0.92218 | 0.92204 | | | | | |
| common_mode_v | 0.66560 | 0.66561 | | | | | |
| common_mode_slope | 0.66806 | 0.66815 | | | | | |
| idd_ma | 5.0501 | 5.1268 | | | | | |
| ngspice analysis time | 351.6 s | 331.9 s | 127.5 s | 129.0 s | 129.5 s | 131.2 s | 123.2 s |

Every dco row is met at tt, and dco_overlap_mismatch reads 47.528 % at worst
(sample 2). The common mode, its slope and the least swing, which the divider
bench takes from this bench, moved by 0.01 mV, 0.01 % and 0.02 %. ss and ff
were not run again here; the CI run makes them.

## tdc

Start is driven through `ref_buffer` and stop through the last `tspc_div2`
of the ripple counter, and inside the `tdc` two `ref_buffer` in parallel
drive the stop line. boundary_ps is the offset of DIV after REF at the
TDC's ports where the code goes from 5 to 6.

| figure | tt | ss | ff |
|---|---|---|---|
| step_ps | 9.561 | 13.192 | 6.371 |
| range_ps | 114.73 | 158.30 | 76.45 |
| saturates | 1 | 1 | 1 |
| settle_ns | 0.837 | 1.325 | 0.638 |
| boundary_ps | -61.05 | -83.41 | -46.27 |
| power_uw | 104.49 | 92.359 | 118.71 |
| CPU, 47 conversions | 434.7 s | 467.2 s | 460.9 s |

These are from a sweep of 47 conversions from a divider source placed at
-210 ps, the same at every corner. The TDC's linear range and the two saturated
conversions needed beyond each end take conversions 16 to 43 of that sweep
at tt, 6 to 42 at ss and 25 to 44 at ff, so each corner now sweeps only its
own part of it:

| corner | conversions of the 47 | count | step_ps | range_ps | saturates | boundary_ps | CPU |
|---|---|---|---|---|---|---|---|
| tt | 14 to 45 | 32 | 9.561 | 114.73 | 1 | -61.03 | 290.7 s |
| ss | 5 to 43 | 39 | 13.192 | 158.30 | 1 | -83.34 | 356.2 s |
| ff | 23 to 46 | 24 | 6.371 | 76.45 | 1 | -46.26 | 215.0 s |

settle_ns is unchanged at every corner (0.837, 1.325 and 0.638 ns), and
power_uw, averaged over a different number of conversions, moves by under
0.2 %. Step, range and saturation are the same to the printed digit, and
boundary_ps moves by 0.02 to 0.07 ps, as the offsets at the ports fall on
slightly different time points. Before the shorter sweeps were run, the 47
conversions of each corner were cut to these windows in `measure/tdc.py`'s
own functions and gave the same step, range, saturation and boundary. The
ss sweep still takes over five CPU minutes, because its linear range alone
spans 32 conversions at a 5 ps increment.

### 6 ns sweep cycle

The sweep now runs a 6 ns cycle in place of the loop's 8 ns. REF and stop are
high for 2 ns and low for 4 ns. The low phase, which holds the lines' falling
edges and the precharge (about 3.2 ns at ss) and the last divider stage's
input before each stop edge, is that of the loop, so only quiet time after
each conversion is removed. power_uw is given at 125 MHz: each whole
conversion's current is spread over 8 ns, and the current read 1.6 to 1.9 ns
after the last REF edge fills the other 2 ns. Each run was made by
`signoff sim signoff/rodclk.toml tdc --corner C --samples 0`, with other
simulations beside it.

| figure | tt | ss | ff |
|---|---|---|---|
| step_ps | 9.561 | 13.192 | 6.370 |
| range_ps | 114.73 | 158.30 | 76.44 |
| saturates | 1 | 1 | 1 |
| settle_ns | 0.837 | 1.326 | 0.638 |
| boundary_ps | -61.01 | -83.31 | -46.25 |
| power_uw | 105.04 | 92.777 | 119.57 |
| time points, 8 ns cycle | 52531 | 63976 | 39451 |
| time points, 6 ns cycle | 39722 | 48367 | 29842 |
| CPU | 274.0 s (load 3.7 to 5.5) | 283.1 s (load 6.7 to 6.9) | 195.8 s (load 5.5 to 6.4) |

Every conversion gave the same code as the 8 ns sweep at every corner. The
boundary moved by 0.02 to 0.03 ps and ff's step by 0.001 ps. power_uw is 0.3
to 0.6 % higher than before because the old average included the first 1 ns,
before any conversion. Run back to back at a load of about 6.7, the ss sweep
took 283.1 s against 387.8 s for the 8 ns cycle. A second 6 ns ss run at a
load of 5.0 to 5.7 took 336.3 s, so the CPU time depends on the load beside
it, while the time-point count (0.756 of the 8 ns sweep's at every corner)
does not.

`signoff sim signoff/rodclk.toml tdc --corner tt --samples 5 -j 1` ran the
nominal run (203.6 s) and five samples one after another. Every sample gave
the same codes as on the 8 ns cycle.

| sample | step_ps | range_ps | saturates | boundary_ps | CPU |
|---|---|---|---|---|---|
| 1 | 9.559 | 114.71 | 1 | -56.64 | 227.1 s |
| 2 | 8.195 | 98.33 | 1 | -61.76 | 200.1 s |
| 3 | 9.102 | 109.22 | 1 | -59.79 | 196.8 s |
| 4 | 9.561 | 114.73 | 1 | -56.46 | 195.3 s |
| 5 | 10.009 | 120.11 | 1 | -58.12 | 189.4 s |

tdc_range_mismatch is met, 98.33 ps at worst (sample 2).

### Word arrival

`measure/tdc.py` prints `arrival_margin_ns`, the maximum input delay of `q`
in `flow/constraint.sdc` less `settle_ns`, judged by the own row
tdc_word_arrival (at least 0 ns). Runs of 2026-12-25, each
`signoff sim signoff/rodclk.toml tdc --corner C --samples 0 -j 1` with the
dco, logic and flow runs beside them. At ss the bench first ran with the
constraint at 0.6 ns, and `measure/tdc.py` was run again on the same
waveforms after the constraint was set to 1.55 ns.

| figure | tt | ss | ff |
|---|---|---|---|
| settle_ns | 0.837 | 1.326 | 0.638 |
| arrival_margin_ns, input delay 0.6 ns | | −0.726 | |
| arrival_margin_ns, input delay 1.55 ns | 0.713 | 0.224 | 0.912 |
| step_ps, range_ps, boundary_ps | 9.561, 114.73, −61.01 | 13.192, 158.30, −83.31 | 6.370, 76.44, −46.25 |
| ngspice analysis | 240.4 s | 271.7 s | 176.9 s |

Every other figure equals the 6 ns runs above.

A first attempt ran a 5 ns cycle at 50 % duty at ss: step_ps 13.651,
range_ps 163.81, saturates 1, boundary_ps -83.50, 216.8 s of CPU at a load of
0.4 to 3.6. Stop left the divider 0.16 ps early, and a 1.2 ns low phase on
the divider input took only half of that away. The falling edges and the
precharge had not ended before the next edge.

## divider

The bench runs twice, at the fixed drive of 0.45 V peak a side and at 20 %
below the dco bench's swing_min_v at the same corner (0.9316, 0.7258 and
1.0482 V peak to peak at tt, ss and ff, from the runs above), that is 0.37264,
0.29032 and 0.41928 V peak a side. Both runs drive the tank nodes about
VDD/2. errors and glitches, which the rows judge, add up both runs. CPU below
is the user time of `signoff sim` from `/usr/bin/time`, which matched
ngspice's own total elapsed time within 1.5 s wherever both were read.

The transient's step is capped at 8 ps. Run side by side at tt, the former
5 ps cap took 241.7 s for 6718 time points in each run and the 8 ps cap
169.8 s for 4352. Against 5 ps runs (the side-by-side run at tt, the earlier
table's at ff and the 5 ps run at ss below) the delays of the passing runs
moved by at most 0.5 ps, 0.6 ps in the fixed-drive run at ss, and the powers
by at most 0.1 %. At tt the 5 ps cap gave 154.67 and 159.03 ps,
682.91 and 687.43 ps, 0.17687 and 0.17495 mW, and 0.57292 and 0.55853 mW.

| figure | tt | ss | ff |
|---|---|---|---|
| errors (both runs) | 0 | 165 | 0 |
| glitches (both runs) | 0 | 2 | 0 |
| errors_low_swing | 0 | 165 | 0 |
| glitches_low_swing | 0 | 2 | 0 |
| delay_div2_ps, fixed drive and low swing | 154.9, 159.24 | 187.33, 166.96 | 122.1, 123.1 |
| delay_div_ps, fixed drive and low swing | 683.38, 687.89 | 941.77, 949.83 | 506.37, 507.36 |
| power_div32_mw, fixed drive and low swing | 0.17689, 0.17496 | 0.14213, 0.093696 | 0.21764, 0.21715 |
| power_outdiv_mw, fixed drive and low swing | 0.57296, 0.55856 | 0.44912, 0.2964 | 0.75319, 0.74849 |
| CPU, both runs | 169.8 s | 174.4 s | 216.4 s |

A first 8 ps run at tt, with more load on the machine, took 246.0 s. With the 5 ps cap the same cells gave 163 errors and 4 glitches at
ss (217.3 s), all in the low-swing run. The low-swing run at ss fails, so
which marginal edges fail depends on the step, and its delays and powers are
taken over failing edges and mean little.

divider_ratio and divider_glitch are missed at ss, by the low-swing run
alone. At 0.29 V peak a side the loop divider's full-rate stage gives 58
wrong or missing periods at 4.6 GHz, where 59 are expected, the output
divider misses most periods at 4.0 and 4.6 GHz, and four of the five standby
copies are not held low through standby (post.log of the 5 ps run).

A copy of the divider deck with one run only, at 0.29032 V peak a side about
0.6713 V (the dco bench's common_mode_v at ss) instead of VDD/2, run the same
way at ss and measured with `measure/divider.py`'s `analyse`, gave 322 errors
and no glitch: no divider toggled at all, and no standby copy was held low.
The tank's own common mode therefore makes the low-swing miss worse, not better.

### Attempts at the reduced swing at ss

Each attempt changed the cells in a copy of the tree and ran
`signoff sim signoff/rodclk.toml divider --corner ss --samples 0` with the
5 ps cap. None is kept.

| attempt | change | errors | glitches | misses | CPU |
|---|---|---|---|---|---|
| 1 | etspc_div2 only: MC2 1 µm, M1 0.8 µm, M2 and M3 1.2 µm, M8 and M9 0.8 µm | 149 | 4 | the fixed-drive run now fails at 4.6 GHz (v(div2c) 42, v(divc) 2) and v(divb) at 4.0 GHz (2); low swing 103 | 337.0 s |
| 2 | clock inverters' NMOS widened so that their threshold sits on VDD/2 at ss: MC2 1.2 µm in etspc_div2, 3 µm in etspc_div23, 1.8 µm in dco_retime | 51 | 32 | v(divc) at 4.6 GHz at both swings (2 each); v(outc) at 4.6 GHz at the low swing (47); short pulses on all five standby copies at the low swing | 318.7 s |
| 3 | every clock inverter AC-coupled through cap_cmim (7, 10 and 8 µm square) and self-biased by rppd 0.5 µm by 40 µm from its output to its gate, sizes kept | 298 | 1 | the fixed-drive run now fails at 4.6 GHz (v(outc) 48, v(divc) 2); at the low swing v(div2b), v(outb) and v(outc) at 4.0 and 4.6 GHz | 216.0 s |

A reduced deck (one `div32` and one `outdiv` on one tank side at 4.6 GHz, the
bench's tank model and loads, 7 to 10 ns at a 2 ps step, not kept in the
repository) was used at ss to look inside the cells. With today's cells the
clock of etspc_div2 swings from 0.25 to 1.15 V and is high for 67 % of the
period at 0.29 V a side, against 0.00 to 1.18 V and 56 % at the fixed drive.
Forward body bias makes the inverter's PMOS the stronger device, so its
threshold sits above the tank's middle. The precharge of x through the weak
M1 then does not finish in the short low phase, and the stage divides by 4.
Of 0.33, 0.36, 0.40 and 0.45 V a side, the loop divider's full-rate stage
divides correctly from 0.36 V up. The output divider does so at 0.45 V and,
apart from the periods just after the enable and the ratio change, at 0.40 V,
but not at 0.36 V, which is about the dco bench's least swing at ss (0.363 V
a side).

With the clock inverters' thresholds centred (MC2 1.2, 4 and 2.4 µm) the
reduced deck divides correctly at 4.0 GHz at both swings. At 4.6 GHz, with
attempt 2's sizes, the data of dco_retime arrive late in its low phase, x is
only precharged to 0.74 to 0.82 V, and the precharged node y falls to 0.75 V
only before the high phase ends. Wider M1 to M6 in
dco_retime and a wider second flop in etspc_div23 did not recover it. A
self-biased AC-coupled inverter gave less than unity gain at 4.6 GHz at ss
(0.44 V peak to peak out of 0.58 V in, 2 µm/1 µm into a 3.4 µm stage), and
with rppd of 10 to 100 kΩ as its feedback the clock of etspc_div2 swung
between about 0.3 and 0.87 V only. An ideal 100 kΩ resistor in its place
gave 0.1 to 1.04 V, so the resistor's own capacitance is what loads the
clock node.

The reduced deck also read the dividers' load on the tank node at ss and
4.6 GHz: about 21 to 23 fF. `spice/rodclk.sp` puts the loop divider and both
inputs of the output divider on p and nothing on n, while `benches/dco.sp` and
`benches/spur.sp` load each tank side with 15 fF for the dividers. That
difference is listed in `signoff/pending` (tank_load_balance).

### At the tank's common mode

The bench now drives the cells at the dco bench's `common_mode_v` at the same
corner and supply (0.6656, 0.67174 and 0.77214 V at tt, ss and ff, from the
runs above), with two more pairs at 4.6 GHz 30 mV above and below it, and
takes the reduced swing from the same runs' `swing_min_v`. The standby sweep
has ten copies 10 ps apart whose enable falls every 1.6 ns, so that the
entries and exits cover a whole output period in /2 (500 ps) and in /3
(750 ps) at 10 ps steps, and the ratio sweep gives 60 changes over a DCO
period. A margin pair at 4.6 GHz, with twice the estimated wire loads inside
the drawn block, runs on a supply that steps down by 25 mV every 5 ns from
6 ns with its common mode lowered by `common_mode_slope`;
`supply_margin_mv` is the last step before the first one with a wrong
period. The runs below are of the landed cells, with the output divider on n
and the dummy inverter of `etspc_div2` on p (see tank load below), made on
2026-12-23 from 17:59 UTC by
`signoff sim signoff/rodclk.toml divider --corner C --samples 0` in a copy of
the tree each, with six other simulations beside them. They used the
common mode and least swing of the dco runs with the redesigned cells of
attempt 9 (0.66812, 0.67161, 0.77277 V and 0.91367, 0.71103, 1.0223 V), which
the deck has since replaced by the figures above; the low swing was
therefore 0.36547, 0.28441 and 0.40892 V a side.

| figure | tt | ss | ff |
|---|---|---|---|
| errors (both runs) | 0 | 1119 | 0 |
| glitches (both runs) | 0 | 19 | 0 |
| errors_low_swing | 0 | 670 | 0 |
| glitches_low_swing | 0 | 0 | 0 |
| supply_margin_mv (reduced swing) | 100 | 0 | 125 (every step) |
| supply_margin_fixed_mv | 125 (every step) | 0 | 125 (every step) |
| power_div32_mw, fixed drive | 0.23867 | 0.16366 | 0.30438 |
| power_outdiv_mw, fixed drive | 0.59774 | 0.46771 | 0.83709 |
| user time of signoff sim | 682 s | 643 s | 706 s |
| analysis time of the second run | | 297 s | |

divider_ratio and divider_glitch are met at tt and ff, as before, and missed
at ss, now also at the fixed drive: at the tank's common mode the clock
inverters of the landed cells leave the clock low for most of the period at
ss (attempt 4 below). divider_supply_margin is met at tt and ff and missed
at ss. The deck holds about 1,780 transistors against 850 before, and takes
about three times the CPU.

### Attempts at the tank's common mode at ss

A reduced deck (one tank side, `div32` and `outdiv` with the bench's loads,
`sel3` high from 7 to 11 ns, 14 ns at a 4 ps step, about 15 s) was used to
look at the cells at ss, 4.6 GHz and the reduced swing, driven at the tank's
common mode. It is not kept in the repository. The attempts are at the
levers of the design review's G1 in order, except the tank's swing at ss,
which was not tried. None is kept.

| attempt | change | figures | cost |
|---|---|---|---|
| 4 | none, driven at 0.671 V in place of VDD/2 (reduced deck) | 41 wrong periods of 41 at 4.6 GHz at both 0.29 and 0.45 V a side; 0 at 0.45 V about VDD/2. The clock of `etspc_div2` swings from 0 to 0.75 V and is high 30 % of the period | 14 s a run |
| 5 | clock inputs coupled through cap_cmim (5, 8 and 7 µm square) and self-biased by a 0.15 µm by 1 µm NMOS (about 120 kohm at ss); then a second stage of the same ratio; then of 2.3 to 1 (reduced deck) | one stage: 41 wrong, clock 0.23 to 1.05 V, high 60 %. Two stages alike: 41 wrong, high 43 %. 2.3 to 1: 12 wrong at 1.14 V, 19 at 1.09 V, loop divider clean at 1.14 V | 14 s a run |
| 6 | as 5 with `z` of `etspc_div2` buffered, forward bias at two fifths of the supply (ladder of five units), the keeper of `dco_retime` removed and the enable out of the first stack of `etspc_div23` (reduced deck) | 0 wrong at 1.14 V and 0.29 V at 0.641, 0.671 and 0.701 V; 0 at 3.4 GHz at 1.09 V; at 4.6 GHz and 1.09 V 12 wrong at 0.29 V, 0 wrong and 1 glitch at 0.40 V. The wells drew 0.53, 0.55 and 0.57 µA at 105 °C and 1.26 V (ss, tt, ff models) against 14.7, 16.2 and 17.9 µA in the ladder | 14 s a run |
| 7 | as 6 on the whole bench, enable synchroniser of `dco_retime` on the opposite clock phase, hold devices on the synchronised enable, dummy clock input on p | ss: 18 errors, 6 glitches, margin 0 mV (75 mV at the fixed drive); tt: 0 errors, 24 glitches (150 ps start pulses); ff: 0 errors, 1 glitch | 12 to 13 min a corner |
| 8 | one shared clock input for `etspc_div23` and `dco_retime` | ss: 272 errors, 4 glitches, `etspc_div2` no longer divides at the reduced swing; tt and ff: 0 and 0 | 12 min a corner |
| 9 | separate inputs as in 7, enable synchroniser in phase with its inverter sized as the divider's output inverter, the stack under `z` of `dco_retime` at 0.7 µm and its first output inverter 0.6 over 0.3 µm | ss: 81 errors, 56 glitches at 0.284 V a side, margin 0 mV; tt: 0 errors, 2 glitches; ff: 0 and 0. The lock run at tt with these cells started 817.9 ps late (locked 0), because the first DIV edge follows the operating point that source stepping reaches | 11 to 12 min a corner, lock 25 min |

Attempts 7 to 9 trade glitches at typical against errors at ss through the
timing of the synchronised enable against the divider's data, which at ss
and 4.6 GHz arrive near half a period after the clock edge; no sizing found
held both. Attempt 9 also breaks the lock bench's start, and a change that
costs a met row is not kept, so the landed cells stay, and divider_ratio,
divider_glitch and divider_supply_margin stay pending at ss with the figures
of the table above. The next lever is the tank's swing at ss, where the DCO
draws about 3.4 mW of the 90 mW allowed. The reduced deck's run folders of
attempts 4 to 9 and the generator of their schematics were kept outside the
repository only.

The tank's swing at ss was not tried as a change. At the tank's common mode
the landed cells already miss at the bench's fixed drive of 0.45 V a side
(449 of the 1119 wrong periods and all 19 glitches), which is above the
0.411 V a side that the tank swings in the loop at ss, so a larger swing
alone would not meet divider_ratio or divider_glitch; the fixed-drive misses
need the clock inverters' threshold moved against the common mode, which
attempts 2 and 5 to 9 tried.

The slow-and-cold crossing of G1 was started for attempt 9 and stopped
unfinished when attempt 9 was dropped. That run was not valid in any case:
the deck tells the corner from its temperature, so at −40 °C it took ff's
common mode and swing. It has not been run on the landed cells.

## Drawn divider block

`layout/divider.tcl` draws `etspc_div2`, `etspc_div23` and `dco_retime` in
Magic with the kit's MOS procedures (`make layout`, into `build/layout/`),
and places them by abutment in `divider_block`, sharing one `vnw` n-well
(`etspc_div23`'s XMS1 has its body on `vdd` and sits in a well of its own).
`signoff/rodclk_divider.toml` signs the three cells off on their own; its
`divider` bench is `benches/divider.sp` on the extracted cells, with the
undrawn `tspc_div2` as its schematic. The hand-written level `spice/outdiv.sp`
still adds its estimated 1 fF on `state` and 2 fF on `in` on top of the
extraction there, since the loop's benches take the schematics until the
block goes back into the loop.

### Drawings

| drawing | cells (µm) | block | DRC, LVS, pex | wiring of the worst nodes (fF, extracted) |
|---|---|---|---|---|
| 1: rows 10.4 µm high with a 5.1 µm channel of eight full-width metal2 tracks | 16.2, 36.8 and 25.1 wide | 78.1 × 10.38 µm, 810.7 µm² | pass | div23 ck 14.6, z1 7.6, out 7.5; div2 z 7.3; dco_retime ck 8.1, z 6.5 |
| 2: one column a stage, PMOS over NMOS with a 0.66 µm gap, metal2 only for ck, en, ens, sel2s, in and out | 14.85, 37.41 and 25.17 wide, 7.44 high (110.5, 278.3 and 187.3 µm²) | 77.43 × 7.44 µm, 576 µm² | pass | div23 ck 9.1, z1 2.5, out 3.5 (3.8 with d); div2 z 1.8, ck 2.4; dco_retime ck 5.2, z 1.3; every other dynamic node 0.4 to 1.1 |

Command: `signoff run signoff/rodclk_divider.toml --only drc,lvs,pex --out
build/layout_check -j 2` (drc, lvs and pex 3 of 3). LVS matches 18, 47 and
30 devices: the clock, dummy and output inverters are drawn as parallel
fingers of the schematic's width.

A quick check outside signoff (outdiv at /2 and div32's full-rate /2 at
4.6 GHz from a sine of the reduced swing at the tank's common mode, 8 ns at
tt, ss and ff, 4 s of CPU each) divided on the schematic at tt and failed at
ss. Drawing 1 failed at tt and ff: the output of `etspc_div23` swung only
0.25 to 1.0 V and the retiming flop stopped, and div2's output did not reach
ground. Drawing 2 divides at tt and ff and fails at ss, as the schematic.

### divider_drawn

`signoff sim signoff/rodclk_divider.toml divider --corner C --samples 0 -j 1
--out build/d_C`, 2026-12-24, three corners side by side:

| run | tt | ss | ff |
|---|---|---|---|
| drawing 1 | 1056 errors, 44 glitches | 1208, 0 | 451, 146 |
| drawing 2 | no operating point | 1110 errors, 5 glitches (schematic in CI: 1119, 22) | 0 errors, 0 glitches, supply margin 125 mV |
| drawing 2, operating point from a 2 ns transient (`optran 0 0 0 10p 2n 0`) | 36 errors, 20 glitches, supply margin 75 mV | | |
| schematic, `benches/divider.sp` with the same `optran` (not kept) | 2 errors, 13 glitches, supply margin 100 mV | 1132 errors, 4 glitches, 0 mV | 0, 0, 125 mV |

The clean-clone CI run of commit 8ebe063, with the transient operating point
at every corner, gave 36 wrong periods and 20 glitches at tt, 1055 wrong
periods at ss and none at ff with 125 mV of supply margin.

At tt the extracted cells left ngspice's gmin and source stepping without an
operating point (a singular matrix at the tank node `pa`, and the transient
operating point at its default 100 ns steps stopped with too small a step),
while ss and ff found one. The extracted netlists hold the schematic's
devices exactly once fingers are merged, and the failure stayed with the
parasitic capacitors removed, with the diffusion areas removed and with
`pre_layout` at its default; with either `etspc_div23` or `dco_retime`
extracted and the other cells as schematics it stayed, with `etspc_div2`
alone it went. Starting the drive at its peak did not help. A 2 ns transient
at 10 ps steps with no stepping first finds one; with stepping first it
stopped after 5 minutes. `signoff/rodclk_divider.toml` sets that transient
for its runs through `[spice] init`, and `benches/divider.sp` keeps
ngspice's default for the schematics.

Every error and glitch at tt is in one pair, `outh`, which runs 30 mV above
the tank's common mode at the reduced swing (0.369 V). The same pair on the
schematic gives 2 wrong periods and 13 glitches when its operating point
comes from the transient, and none from gmin stepping, so at tt that pair
divides or not with the state that it starts from. This is the margin of
divider_ratio and divider_glitch at ss showing at tt, and it is the same
failure mechanism (the clock inverters' threshold against a high common mode
at a small swing).

CPU of the whole divider bench on drawing 2, both runs: 418 s at tt, 389 s at
ss and 432 s at ff, against 371, 346 and 384 s on the schematics in the CI
run of c72d0c9 (`runs/cpu.md`).

### Back in the loop (trial, not kept)

A copy of the tree with the three cells' `layout` keys in
`signoff/rodclk.toml` and the estimated loads inside the block removed from
`spice/outdiv.sp` (`signoff sim signoff/rodclk.toml loop --corner ss` and
`tank_load` at every corner, 2026-12-24):

| bench | tt | ss | ff |
|---|---|---|---|
| tank_load: load of p and n | 19.36 and 20.69 fF | 18.06 and 17.93 fF | 20.50 and 22.79 fF |
| tank_load: imbalance (own row, at most 10 %) | 6.65 % | 0.71 % | 10.61 % |
| loop | | the loop divider runs and the lock flag rises at 165 ns, but clk_out stops after 70 ns, so the run in lock has no clk_out edge | |

The drawn cells load each tank node with 3.5 to 5.8 fF less than the
schematics (21.4 to 27.5 fF, `TANK_LOAD` in `model/blocks.py`), since the extracted devices take the kit's post-layout
overlap capacitance and the hand-written 2 fF on `in` is gone. The dummy
input of `etspc_div2` no longer balances the two sides at ff. At ss the
drawn output divider stops in the loop, as the design review's G1 foresaw,
which would miss lock_count, det_jitter and power there. The block therefore
stays out of the loop's benches until its margin at ss is mended.

## Mismatch at tt

`signoff sim signoff/rodclk.toml dco --corner tt --samples 5 -j 1` ran the
nominal run and five samples one after another, 47 to 60 s each, on the
first variant of the dco deck with inverters on the bank lines (above). Its
samples do not follow the register form's sample by sample (cover_mhz 14.18
against 10.98 MHz in sample 3), so they drew other mismatch. The samples of the
bench as it runs now, on the register form and on `benches/dco_banks.sp`
with the same draws, are in `runs/cpu.md` (runs DA and DB).

| sample | overlap_pct | cover_mhz | fine_step_khz | dnl_lsb | swing_min_v |
|---|---|---|---|---|---|
| 1 | 47.811 | 14.135 | 483.33 | 1.5247 | 0.93298 |
| 2 | 46.627 | 14.177 | 521.39 | 1.6806 | 0.92963 |
| 3 | 46.913 | 14.184 | 446.76 | 1.4215 | 0.93161 |
| 4 | 47.407 | 13.685 | 409.58 | 1.2948 | 0.92529 |
| 5 | 46.858 | 14.524 | 398.03 | 1.2617 | 0.93398 |

dco_overlap_mismatch is met, 46.627 % at worst (sample 2). dco_fine_step is
judged without mismatch and is met at every corner, but with mismatch the
largest fine step reaches 521.39 kHz in sample 2, over the row's 500 kHz,
with a step of 1.68 times its band's mean.

`signoff sim signoff/rodclk.toml tdc --corner tt --samples 5 -j 1` ran the
nominal run (260.9 s) and five samples one after another on the 32-conversion
tt sweep. Every sample saturates at both ends inside the sweep.

| sample | step_ps | range_ps | saturates | boundary_ps | CPU |
|---|---|---|---|---|---|
| 1 | 9.559 | 114.71 | 1 | -56.67 | 258.8 s |
| 2 | 8.195 | 98.34 | 1 | -61.78 | 268.6 s |
| 3 | 9.102 | 109.23 | 1 | -59.81 | 273.7 s |
| 4 | 9.561 | 114.73 | 1 | -56.48 | 351.8 s |
| 5 | 10.009 | 120.11 | 1 | -58.14 | 333.4 s |

tdc_range_mismatch is met, 98.34 ps at worst (sample 2).

## Fault bias_startup_label

`tests/faults/bias_startup_label.patch` gives the drain of `bias_beta`'s
start-up device MN5 a mistyped label (vpp for vp). On a patched copy of the
working tree of 2026-12-22 22:45 UTC, after `make build`,
`signoff sim signoff/rodclk.toml bias --corner C --samples 0` printed:

| corner | started | CPU |
|---|---|---|
| tt | 0 (missed) | 24.3 s |
| ss | 1 | 17.9 s |
| ff | 0 (missed) | 18.7 s |

At ss (105 °C) leakage alone lifts the beta multiplier out of its
zero-current state, at tt and ff only the start-up device does. bias_start
is met at every corner without the patch, so the fault is caught at tt and
ff. It is the `[[fault]]` `bias_startup_label`.

## Fault divider_vnw (not kept)

A patch that ties the PMOS bodies of the three full-rate
cells (etspc_div2, etspc_div23 and dco_retime, 39 devices) to VDD instead of
vnw, so that the dividers lose their forward body bias, was tried as the
second circuit fault. It is not kept in `tests/faults/` until it can catch. On a patched copy, after
`make netlists`, `signoff sim signoff/rodclk.toml divider --corner ss
--samples 0` with the 8 ps cap printed errors 235 and glitches 2 (179.5 s).
The fixed-drive run, which passes unpatched, gave 50 errors and 2 glitches
there: v(divc) at 4.6 GHz (2) and v(outc) at 4.6 GHz (48). The low-swing run
gave 185 errors and no glitch. At tt the patched copy printed errors 0 and
glitches 0 at both swings (180.5 s), with delay_div2_ps 164.05 against 154.9.
ff was not run. divider_ratio fails at ss with or without the patch, so the
patch turns no passing item into a failing one yet. It is not a [[fault]]
entry until the low-swing miss at ss is mended.

An earlier form of the patch that tied only the loop divider's full-rate
stage (`xfull` in `spice/div32.sp`) to VDD gave, with the 5 ps cap, errors 165
and glitches 4 at ss in 279.3 s (2 errors in the fixed-drive run) and errors
0 and glitches 0 at tt (253 s).
