# ref_spur: attempts

The row holds the reference spur of the DCO in lock at or below -40 dBc at
every corner, with -45 dBc as the stretch row. Figures come from
`python3 measure/spur.py`, which signoff runs as the command bench `spur`, on
the schematic netlists. The phase sidebands are from noiseless transients,
so they are deterministic spurs, not noise.

## Bench

`benches/spur.sp` holds on one supply, through the package, decoupling and
grid of `benches/supply.sp`:

| block | form | drive |
|---|---|---|
| DCO with its code register and thermometer decoder (`dco`) | transistors and kit cells | tail from `bias_beta`, divider inputs as 15 fF a side |
| bias (`bias_beta`) | transistors | |
| reference buffer (`ref_buffer`) | transistors | 125 MHz from 50 Ω with 100 ps edges |
| TDC (`tdc`, with its two stop drivers and logic-input loads) | transistors | start from the reference buffer, stop from 100 Ω with 100 ps edges into the stop drivers, at the lock point plus the loop's phase of that cycle |
| retiming flop (`ref_retime`) | transistors | 1 GHz clock (div4) from 100 Ω with 30 ps edges, rising 200 ps before REF at the flop |
| code lines d0 to d12 | sources through 1 kΩ with 50 ps edges | the lock pattern, 0.5 ns after each REF rise |

The register loads on the falling edge of CKR from the retiming flop, as in the
loop. The stop source is placed from the corner's reference buffer delay (from
the start of the source's edge to REF at the TDC), so that stop follows REF at
the TDC's ports by the tdc bench's boundary plus the loop's phase.

signoff gives a command bench without a `cell` an empty netlist, and with one
only that cell, so the script includes the schematic netlists
(`build/xschem/CELL.spice`) of the seven cells that the netlist lacks
(`bias_beta`, `dco_core`, `dco_coarse_unit`, `dco_fine_unit`, `ref_buffer`,
`ref_retime`, `tdc_stage`) and names them in its log. Every figure here is
from the schematic netlists. The clock and stop sources stand for the loop divider, whose own supply
current is not on the network in this bench. The tank starts near its
amplitude from half a cycle of current. A reset gives the register the middle
code, and one fall of REF at 1.2 ns loads the first code of the pattern.

The still bench is the same deck with REF, the flop's clock, stop and the code
lines held after that first load (the clock stops at 2.5 ns), so the register
holds one code and the TDC and flop do not switch in the window.

## Lock pattern

The pattern is the landed logic's own. `rtl/cosim/spur_lock.sv` closes
`loop_control` (the filter at tracking gains from the corner's preset) around
a cycle model of the DIV phase: a TDC of the corner's step, and a DCO whose
code moves DIV by its fine step over one reference cycle, loaded 12.3 ns after
the conversion. The script compiles it with Icarus at each run, takes the
codes of the nine cycles from cycle 2000, when the filter is in lock, and
requires the lock flag over them. The corner's figures are typed into
`measure/spur.py`:

| corner | TDC step | 5 to 6 boundary | REF buffer delay | band | fine code of 4.000 GHz | fine step | α, ρ |
|---|---|---|---|---|---|---|---|
| tt | 9.561 ps | −61.05 ps | 135.5 ps | 32 | 56.5 | 236.2 kHz | 8, 49 |
| ss | 13.192 ps | −83.41 ps | 162.0 ps | 40 | 24.9 | 205.5 kHz | 13, 78 |
| ff | 6.371 ps | −46.27 ps | 118.9 ps | 23 | 80.0 | 277.8 kHz | 5, 28 |

The TDC step and boundary are the tdc bench's on this tree's TDC, with its two
stop drivers. The band and fine code are where the DCO holds 4.000 GHz in this
bench, on its own supply, because the supply network drops the DCO's supply by
8 mV at tt (6 mV at ss, 9 mV at ff), which moves the code of 4.000 GHz 4.5
codes below the dco bench's at tt and 7 codes below at ff, whose supply is
ideal. They come from short runs of this deck with the code held, in
6 ns segments from a reset to the middle code: band B at fine 64, 32 and 96 and
bands B − 2 and B + 2 at fine 64 (B = 32, 39 and 24), then one run at the band
chosen and a fine code near the lock point (40 and 37 at ss, 23 and 70 at ff).
The frequencies are the mean over each segment's last 4.5 ns (7 ns in the
single-code runs), with the trapezoidal slowing at 2.5 ps taken out as the
dco bench does. The runs were made outside signoff, with the SIGNOFF_*
variables set by hand (the corner's header and the schematic netlists), from a
short script that writes such a stimulus and is not kept in the project. They
took 345.5, 381.9 and 384.1 CPU s (tt, ss, ff) and 122.6 and 135.6 s (the
single-code runs at ss and ff):

| corner | code | frequency | read over |
|---|---|---|---|
| tt | 32, 64 | 4.001765 GHz | 13.6 to 18.1 ns |
| tt | 32, 32 and 32, 96 | 3.994270 and 4.009433 GHz | 19.6 to 24.1 and 25.6 to 30.1 ns |
| tt | 30, 64 and 34, 64 | 3.979377 and 4.028181 GHz | 31.6 to 36.1 and 37.6 to 42.1 ns |
| ss | 39, 64 | 3.991183 GHz | 13.6 to 18.1 ns |
| ss | 39, 32 and 39, 96 | 3.984643 and 3.997834 GHz | 19.6 to 24.1 and 25.6 to 30.1 ns |
| ss | 37, 64 and 41, 64 | 3.966192 and 4.021215 GHz | 31.6 to 36.1 and 37.6 to 42.1 ns |
| ss | 40, 37 | 4.002495 GHz | 8 to 15 ns |
| ff | 24, 64 | 4.009632 GHz | 13.5 to 18.0 ns |
| ff | 24, 32 and 24, 96 | 4.000772 and 4.018548 GHz | 19.5 to 24.0 and 25.5 to 30.0 ns |
| ff | 22, 64 and 26, 64 | 3.986587 and 4.031150 GHz | 31.5 to 36.0 and 37.5 to 42.0 ns |
| ff | 23, 70 | 3.997225 GHz | 8 to 15 ns |

The band is the one whose fine code of 4.000 GHz lies furthest inside the
fine range, as the dco bench picks it: at ss band 39 would need code 107 and
band 40 needs 24.9, and at ff band 24 would need 29.3 and band 23 needs 80.0.
The tt fine step is the dco bench's local step at the lock code
(`signoff sim signoff/rodclk.toml dco --corner tt --samples 0` on this tree,
band 32, fine code 61 on its ideal 1.2 V supply, 236.177 kHz), which the
segments above confirm (235 kHz). The ss and ff fine steps are the segments'
own, (f(96) − f(32)) / 64 in bands 39 and 24, since the dco bench had not
reached those corners. The reference buffer delay is read from the same runs.
α and ρ at ss and ff are the typical gains scaled by the TDC step over the
fine step, as gain normalisation scales them. The dco bench at ff
(`... dco --corner ff --samples 0` on this tree) gives band 23 as well, fine
code 87 on its ideal 1.26 V supply and a local step of 276.702 kHz. In lock
the code spans 55 to 58 at tt, 22 to 27 at ss and 79 to 81 at ff, the
proportional path's swing around the integrator with the delta-sigma on its
fraction:

| corner | pattern loaded over the run |
|---|---|
| tt | 57 58 57 58 58 55 56 55 55 56 57 58 |
| ss | 23 22 27 27 27 27 27 23 23 23 23 22 |
| ff | 79 81 81 81 81 79 79 79 79 81 81 81 |

The runs check the lock over the window: the DCO's mean frequency
(`frequency_ghz`, slowing at the run's step taken out) and the largest
difference between stop after REF at the TDC's ports and the boundary plus
the loop's phase (`offset_error_ps`). Over the window the runs of attempts 6
to 8 hold 4.000151, 4.000383 and 4.000075 GHz at mean codes of 56.25, 25.5 and
80.0, so the code of 4.000 GHz lies at 55.6, 23.6 and 79.7. That is 0.3 to 1.3
codes below the typed figures, because the bias is still settling and the
frequency rises by about 20 kHz a nanosecond at 15 ns. Stop follows REF at
the ports within 0.6 ps of its lock point at every corner.

## Measurement

Edge times are the rising zero crossings of v(p) − v(n). The window is the
eight reference cycles from the second register load after the first, about
13 ns of settling. The phase is taken against its chord between consecutive
loads (CKR falling plus 0.3 ns for the bank lines): a held code gives a
constant frequency between loads, so the code pattern and the mean frequency
leave nothing, and a tone that ends where it starts over the window keeps its
whole coefficient. spur_dbc is 20 log10(β/2) for the phase tone β at 125 MHz.
The script fails if the still bench is not at least 10 dB lower, and prints
the supply's 125 MHz amplitude at the IP (`ripple_mv`) beside it.

The transient's largest step is 5 ps, 50 points a DCO cycle. A trapezoidal
step h slows an LC tank at ω by (ωh)²/12 of its frequency, 0.33 % at 5 ps.
In the switching run the simulator shortens its steps around every edge of the
TDC, the flop and the code lines (12 % of the steps at tt), so the slowing
varies at the reference rate, and from the record's own steps it alone gives a
phase tone of −85.8 dBc at tt, −101.9 dBc at ss and −95.7 dBc at ff at 5 ps,
and about 12 dB less at 2.5 ps. The still run keeps its steps and is not
affected. The script therefore adds back, at each edge, the phase that the
slowing has taken from the start, from the record's own steps. At tt the
switching run at 2.5 ps (attempt 9) reads −84.20 dBc without that
correction and −84.47 dBc with it, against −78.81 and −83.36 dBc from the same
pattern at 5 ps (attempt 6), so with the correction the 5 ps figure lies 1.1 dB
above the 2.5 ps one, for 0.62 times its CPU.

`tests/test_spur_measure.py` checks a phase tone of 4, 10 and 20 mrad, a single
sideband on either side, tones at 62.5, 140.625 and 250 MHz, a frequency
offset, a code pattern with and without a tone, loads off their schedule, a
tank slowed on a grid of 5 ps steps with 1 ps steps after every REF edge with
and without a tone, the still rule in both orders, the stimulus bits, the stop
edges at the lock point, the step written into the stimulus, the frequency
with the slowing taken out, the offset check with stop on either side of its
lock point and without stop, the cells taken from the schematic netlists, and
missing, empty, garbled, short and dead records.

## Attempts

| attempt | bench | command | result | CPU |
|---|---|---|---|---|
| 1 | window from 6.2 ns, a line removed over the whole window, retiming clock at 2 GHz (DIV2) rising 40 ps before REF | `signoff sim signoff/rodclk.toml spur --corner tt --samples 0` | spur -84.42 dBc, still -84.78 dBc: the script failed, the still bench is not 10 dB lower | 533 s and about 480 s |
| 2 | window from the second load (15.28 to 79.28 ns), chord between loads, retiming clock at 1 GHz | same | spur_dbc -82.80, spur_still_dbc -105.30, ripple_mv 0.1229 (still 0.0007) | 526.8 s and 415.6 s |
| 3 | as attempt 2 | `... --corner ss` | spur_dbc -86.10, spur_still_dbc -104.47, ripple_mv 0.1314 | 508.4 s and 468.5 s |
| 4 | as attempt 2 | `... --corner ff` | the script stopped: it took CKR's fall times at the sample after the crossing, 2.5 ps apart, and held the loads to 1 ps of one period. With crossings interpolated (0.23 ps spread) and 2 ps, the same records read spur_dbc -82.65, spur_still_dbc -113.36, ripple_mv 0.1177 | 683.8 s and 590.3 s |
| 5 | this tree (fine bank of identical 0.7 µm fingers, two stop drivers in the TDC, retiming flop on div4), lock codes refreshed, stop placed from each corner's buffer delay, largest step 5 ps | `signoff sim signoff/rodclk.toml spur --corner tt --samples 0` | the deck stopped at `unknown subckt: xbias ... bias_beta`: signoff's netlist for the command bench held no cell. The script now includes the schematic netlists of the cells that the netlist lacks | none |
| 6 | as attempt 5 | same | spur_dbc -78.81, spur_still_dbc -103.04, ripple_mv 0.1227 (still 0.0005), 4.000151 GHz, offset error 0.43 ps | 352.7 s and 317.6 s |
| 7 | as attempt 6 | `... --corner ss` | spur_dbc -85.24, spur_still_dbc -104.09, ripple_mv 0.1321 (still 0.0013), 4.000383 GHz, offset error 0.49 ps | 328.0 s and 353.1 s |
| 8 | as attempt 6 | `... --corner ff` | spur_dbc -76.36, spur_still_dbc -107.88, ripple_mv 0.1168 (still 0.0019), 4.000075 GHz, offset error 0.60 ps | 354.6 s and 293.7 s |
| 9 | the switching run of attempt 6 at a largest step of 2.5 ps, outside signoff with the SIGNOFF_* variables set by hand (the same header, the seven cells' schematic netlists) | `python3` with `measure/spur.py`'s `run` pieces and `MAX_STEP = 2.5e-12` | spur_dbc -84.20 without the correction of the slowing, -84.47 with it (the same record read again), ripple_mv 0.1226, 3.999980 GHz, offset error 0.44 ps, 33,229 points | 571.4 s (switching run only) |
| 10 | as attempt 6, with the slowing taken out in the script | `signoff sim signoff/rodclk.toml spur --corner tt --samples 0` | spur_dbc -83.36, spur_still_dbc -102.88, ripple_mv 0.1227 (still 0.0005), 4.000151 GHz, offset error 0.43 ps | 338.0 s and 309.4 s |
| 11 | as attempt 10 | `... --corner ss` | spur_dbc -86.83, spur_still_dbc -104.27, ripple_mv 0.1321 (still 0.0013), 4.000383 GHz, offset error 0.49 ps | 308.6 s and 357.8 s |
| 12 | as attempt 10 | `... --corner ff` | spur_dbc -77.61, spur_still_dbc -107.59, ripple_mv 0.1168 (still 0.0019), 4.000075 GHz, offset error 0.60 ps | 400.4 s and 376.3 s |

In attempt 1 the still bench read as high as the switching one. Its phase
fell by 7 mrad over the first 8 ns and then ran straight: the amplitude settles
with a time constant of about 4 ns after the start and the first code jump, and
a line fitted over the whole window leaves that curve to leak into the bin.
In the switching bench the lock pattern's phase wander (±25 mrad, -40 dBc at
15.6 MHz) leaked the same way, and the 125 MHz reading moved from -68 to
-87 dBc with the window's position. Read again from that run, the chord
between loads gave -81 to -86 dBc for every window position, and the still
floor fell from -88 dBc (window from the first periodic load) to -106 dBc
(from the second).

In attempts 6 to 8 the switching runs read 1.3 to 4.6 dB higher than their
records read once the trapezoidal slowing is taken out (−83.36, −86.83 and
−77.61 dBc at tt, ss and ff, still −102.88, −104.27 and −107.59 dBc). The
slowing varies at the reference rate where the steps shorten around the
edges, and at 5 ps it is large enough to show (see Measurement). Attempts 10
to 12 rerun the three corners with the correction in the script.

## Results

From attempts 10 to 12, on the schematic netlists of this tree:

| corner | spur_dbc | spur_still_dbc | ripple_mv | row | stretch |
|---|---|---|---|---|---|
| tt | -83.36 | -102.88 | 0.123 | met | met |
| ss | -86.83 | -104.27 | 0.132 | met | met |
| ff | -77.61 | -107.59 | 0.117 | met | met |

At tt the 125 MHz ripple at the IP is 0.12 mV. With the DCO's pushing of about
−170 MHz/V (measured at typical on the committed tree) that gives about 21 kHz
of frequency deviation and a sideband near −82 dBc, close to the measured
figure, so the ripple through the DCO's pushing accounts for most of the spur.
The switching and the still bench were not run with the TDC and the register
apart, so their shares of that ripple are not separated. The ff figure is
about 5 dB above the committed tree's −82.65 dBc at nearly the same ripple,
and its cause was not traced.

## CPU

The bench costs 647.4 CPU s at tt, 666.4 s at ss and 776.7 s at ff for
both runs, one thread each, with five to seven other simulations on the
8-core machine (load average 4 to 7), against the budget of 900 s a corner.
It cost 942 to 1274 s at a largest step of 2.5 ps. Most of the saving is the
step: ngspice spends over 90 % of the run loading the devices, at three to
four Newton iterations a point, and the switching run at tt takes 17,245
points at 5 ps against 33,229 at 2.5 ps (352.7 s against 571.4 s). The
settling before the window was kept, because the still bench's floor falls by
about 2 dB for each nanosecond of it. Running the two decks as one was not
tried: both sit at the largest step through the window, so one deck holding
both copies would take as many points at twice the load each. Each corner's
run took 11 to 13 minutes of loaded wall time, so `minutes` could come down
from 45 to about 25.
