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
at tt (fine_step_khz 350.97, cover_mhz 14.496, swing_min_v 0.92858), but it
is not kept: this bench must show the register and decoder switching on the
DCO's supply, and with them it fits its 5-minute budget. The figures of that
variant at the three corners were f_low_ghz 3.6449, 3.5390, 3.7521,
f_high_ghz 4.4588, 4.3744, 4.5383, cover_mhz 14.496, 6.0562, 11.169,
overlap_pct 47.244, 35.596, 58.439, fine_step_khz 350.97, 271.82, 445.44 and
dnl_lsb 1.1117, 1.0399, 1.1564.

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

## divider

The bench runs twice, at the fixed drive of 0.45 V peak a side and at 20 %
below the dco bench's swing_min_v at the same corner (0.9286, 0.7258 and
1.0464 V peak to peak at tt, ss and ff, from the runs above), that is 0.37144,
0.29032 and 0.41856 V peak a side. Both runs drive the tank nodes about
VDD/2. errors and glitches, which the rows judge, add up both runs. These
runs took the low swings from the dco deck's inverter variant (0.9286 V at tt
and 1.0464 V at ff); the deck now holds the swings of the runs above (0.9316 V
and 1.0482 V, 0.3 % and 0.2 % more), and ss is unchanged.

| figure | tt | ss | ff |
|---|---|---|---|
| errors (both runs) | 0 | 163 | 0 |
| glitches (both runs) | 0 | 4 | 0 |
| errors_low_swing | 0 | 163 | 0 |
| glitches_low_swing | 0 | 4 | 0 |
| delay_div2_ps, fixed drive and low swing | 154.67, 159.11 | 187.00, 174.92 | 121.93, 122.95 |
| delay_div_ps, fixed drive and low swing | 682.91, 687.51 | 941.26, 922.22 | 505.97, 506.99 |
| power_div32_mw, fixed drive and low swing | 0.17687, 0.17491 | 0.14211, 0.10238 | 0.21753, 0.21703 |
| power_outdiv_mw, fixed drive and low swing | 0.57292, 0.55825 | 0.44905, 0.30294 | 0.7531, 0.74827 |
| CPU, both runs | 324.2 s | 254.2 s | 298.6 s |

divider_ratio and divider_glitch are missed at ss, by the low-swing run
alone. At 0.29 V peak a side the loop divider's full-rate stage gives 58
wrong or missing periods at 4.6 GHz where 59 are expected, the output
divider misses most periods at 4.0 and 4.6 GHz, and four of the five standby
copies are not held low through standby (post.log of the run). The delays and powers of that run
are taken over the failing edges and mean little.

A copy of the divider deck with one run only, at 0.29032 V peak a side about
0.6713 V (the dco bench's common_mode_v at ss) instead of VDD/2, run the same
way at ss and measured with `measure/divider.py`'s `analyse`, gave 322 errors
and no glitch: no divider toggled at all, and no standby copy was held low.
The tank's own common mode therefore makes the low-swing miss worse, not better.

## Mismatch at tt

`signoff sim signoff/rodclk.toml dco --corner tt --samples 5 -j 1` ran the
nominal run and five samples one after another, 47 to 60 s each, on the
variant of the dco deck with inverters on the bank lines (above).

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

## Fault divider_vnw (not kept)

A patch that ties the n-wells of the loop divider's full-rate stage (`xfull`
in `spice/div32.sp`) to VDD, so that stage loses the forward body bias, was
tried as the second circuit fault. On a patched copy, after `make netlists`,
`signoff sim signoff/rodclk.toml divider --corner ss --samples 0` printed
errors 165 and glitches 4 in 279.3 s: 2 errors in the fixed-drive run (v(divc)
at 4.6 GHz, one period seen and two wrong or missing, where the unpatched run
has none) and the low-swing run's 163 errors and 4 glitches, the same as
unpatched. At tt the patched copy printed errors 0 and glitches 0 at both
swings (253 s); ff was not run. divider_ratio fails at ss with or without the
patch and passes at tt with it, so the patch turned no passing item that it
was run on into a failing one. It is not a [[fault]] entry until the
low-swing miss at ss is mended.
