# ref_spur: attempts

The row holds the reference spur of the DCO in lock at or below -40 dBc at
every corner, with -45 dBc as the stretch row. Figures come from
`python3 measure/spur.py`, which signoff runs as the command bench `spur`, on
the schematic netlists. The phase sidebands are from noiseless transients,
so they are deterministic spurs, not noise.

## With the reference dither

The bench holds `ref_dither` between the reference buffer and the TDC's
start, as `rodclk_analog` (`spice/rodclk.sp`) has it, and runs the dithered
lock pattern. The supply, the DCO and its register, the sources, the window,
the chord between loads, the correction of the trapezoidal slowing and the
still rule are those of the undithered bench described under "Without the
dither" below.

### Bench

| block | form | drive |
|---|---|---|
| reference dither (`ref_dither`) | transistors | input from `ref`, output to the TDC's start |
| level lines d0 to d2 of the cell | sources through 1 kΩ with 50 ps edges | the pattern's level, 0.3 ns after each fall of the REF source |
| TDC (`tdc`) | transistors | start from the cell, stop from 100 Ω with 100 ps edges at the lock point plus the loop's phase of that cycle |

The retiming flop still takes `ref` undelayed. The cell's lines d0, d1 and
d2 carry bits 0 to 2 of the level (1, 2 and 4 unit loads). The still bench
holds them at the pattern's first level. The script includes
`build/xschem/ref_dither.spice` with the other seven cells and fails on a
netlist that lacks it, so the bench's `cell` list in `signoff/rodclk.toml`
must name `ref_dither`.

The middle of each stop edge is placed at the REF source's rise plus
`buffer_ps`, `dither_ps`, the tdc bench's boundary and the loop's phase. The
phase is the DIV phase against the level-0 boundary, and the level's own
delay is left to the cell, so the TDC sees the phase less the level times
the cell's step, as the logic's model does. `buffer_ps` (source to `ref`)
and `dither_ps` (`ref` to start at level 0) were read in this deck, from
2.6 ns runs with one REF rise at level 7 (attempt 14), with seven of the
cell's steps taken off the cell's delay:

| corner | buffer_ps | before the cell | dither_ps | dither bench's delay at level 0 |
|---|---|---|---|---|
| tt | 137.52 | 135.5 | 51.06 | 54.659 ps |
| ss | 164.62 | 162.0 | 73.85 | 79.381 ps |
| ff | 120.51 | 118.9 | 36.12 | 38.608 ps |

The cell's load on `ref` slows the buffer by 1.6 to 2.6 ps. The cell itself
is 2.5 to 5.5 ps faster here than in the dither bench (`runs/dither.md`), so
stop placed from the dither bench's figure would land 3.6 ps late at tt, 0.38
of a TDC step. The difference was not traced. `measure/spur.py` types the
figures read here, the buffer delay rounded to 0.1 ps.

### Lock pattern

`rtl/cosim/spur_lock.sv` builds `loop_control` with LEVELS 8, ALPHA_BITS 4
and PROPORTIONAL_FRACTION 1 (`TRANSISTOR_PARAMETERS` in `model/bench.py`,
passed in by the script) and takes the level of each conversion from its
`dither` output, the bit-reversed count that moves on REF's falling edge.
Its TDC converts the DIV phase less the level times the cell's step, the
dither bench's 1.0562, 1.4057 and 0.8155 ps at tt, ss and ff
(`DITHER_STEP_PS` in `model/corners.py`). α and ρ are
`TRANSISTOR_DESIGN.constants()` at the TDC and fine steps typed in
`measure/spur.py` with the cell's step, the way the loop bench takes them at
the extracted figures:

| corner | α (1/16 code) | ρ (2⁻¹² code) | loop bench, runs K, L, M |
|---|---|---|---|
| tt | 22 | 44 | 21, 42 |
| ss | 33 | 67 | 32, 65 |
| ff | 14 | 29 | 13, 27 |

With the cell's step in the normalisation the TDC step cancels from G, so α
and ρ follow the fine step alone. They differ from the loop bench's by one or
two counts because that bench takes the fine step from the extracted block
figures and this one the fine steps typed here. At tt they equal the lock
deck's 22 and 44.

As before, the script takes the pattern from cycle 2000 and requires the lock
flag over it. It now also requires a level from 0 to 7 on every line and all
eight levels in the pattern. The fine codes loaded over the run (the first is
the code held before the first REF rise), then the level, the model's TDC
code and the DIV phase at each REF rise:

| corner | fine codes | levels | TDC codes | phase |
|---|---|---|---|---|
| tt | 56 57 57 56 56 57 56 57 55 58 56 56 | 7 0 4 2 6 1 5 3 7 0 4 | 5 6 5 6 5 6 5 6 5 6 5 | 3.78 to 4.29 ps |
| ss | 25 25 25 25 26 25 25 25 24 26 24 25 | 7 0 4 2 6 1 5 3 7 0 4 | 5 6 6 6 5 6 5 6 5 6 5 | 5.01 to 5.71 ps |
| ff | 79 81 79 80 80 80 80 80 80 80 80 80 | 7 0 4 2 6 1 5 3 7 0 4 | 5 6 5 6 5 6 5 6 5 6 6 | 3.04 to 3.33 ps |

The loop holds the phase 0.40, 0.40 and 0.50 of a TDC step after the level-0
boundary, where the mean of the dithered error is zero.

### Tests

`tests/test_spur_measure.py` keeps the cases listed under "Without the
dither", on records that now carry `v(start)`, and adds: the parse of a
pattern with its levels (codes, phases and levels of a known text), a
pattern that fails for a missing or non-numeric level, a level of 8, one level
held throughout, a pattern not in lock and one too short; the level lines
moving after each fall and held in the still stimulus; stop placed after the
cell's delay; the offset check with the level's delay subtracted and, with
it added, reading twice the delay; α and ρ at the three corners; and a run
of the logic at tt whose levels follow the rotation 0 4 2 6 1 5 3 7 and whose
TDC code is the phase less the level times the cell's step on every line.

### Attempts

Every run is in a copy of the tree of 2026-12-23 02:27 UTC with this bench,
whose `signoff/rodclk.toml` names `ref_dither` in the bench's cells. Attempts
13, 14 and 18 set the bench's command to `python3 measure/spur.py --length L`
in that copy's toml, which runs both decks and prints their CPU only. CPU is
user and system time of ngspice as the script prints it. The machine's
load average was 6 to 8.5 on 8 cores during attempts 15 to 18.

| attempt | bench | command | result | CPU |
|---|---|---|---|---|
| 13 | the dithered deck over 2 ns at tt | `signoff sim signoff/rodclk.toml spur --corner tt --samples 0` with `--length 2e-9` | ran | 17.4 s and 18.4 s |
| 14 | over 2.6 ns, one REF rise at level 7 | same with `--length 2.6e-9`, `--corner tt`, `ss`, `ff` | the delays above | 23.1 and 22.6 s (tt), 24.1 and 25.2 s (ss), 23.0 and 29.9 s (ff) |
| 15 | the dithered bench | `signoff sim signoff/rodclk.toml spur --corner tt --samples 0 --out build/signoff/spur_tt` | spur_dbc -84.00, spur_still_dbc -104.14, ripple_mv 0.1238 (still 0.0005), 4.000211 GHz, offset error 0.58 ps | 570.4 s and 503.2 s, 17,275 and 16,031 points |
| 16 | as 15 | `... --corner ss ... --out build/signoff/spur_ss` | spur_dbc -84.15, spur_still_dbc -103.25, ripple_mv 0.1342 (still 0.0013), 4.000316 GHz, offset error 0.40 ps | 546.5 s and 475.6 s, 17,286 and 16,032 points |
| 17 | as 15 | `... --corner ff ... --out build/signoff/spur_ff` | spur_dbc -81.34, spur_still_dbc -113.45, ripple_mv 0.1161 (still 0.0018), 4.000074 GHz, offset error 0.72 ps | 553.6 s and 482.7 s, 17,275 and 16,033 points |
| 18 | over 6 ns at tt, the dithered deck and the undithered one (`measure/spur.py`, `benches/spur.sp` and `rtl/cosim/spur_lock.sv` as before this change, in a second copy) at the same time | attempt 13's command with `--length 6e-9` in each copy | the cell adds 10 % to a point of the switching run and nothing to the still run | switching 51.1 s (1,315 points) against 46.6 s (1,319), still 45.8 s (1,258) against 46.2 s (1,259) |

Attempts 15 to 17 ran at the same time, each with its own `--out`, since
signoff refuses a second run in a folder that is in use.

### Results

From attempts 15 to 17, on the schematic netlists:

| corner | spur_dbc | spur_still_dbc | ripple_mv | frequency_ghz | offset_error_ps | row | stretch |
|---|---|---|---|---|---|---|---|
| tt | -84.00 | -104.14 | 0.124 | 4.000211 | 0.58 | met | met |
| ss | -84.15 | -103.25 | 0.134 | 4.000316 | 0.40 | met | met |
| ff | -81.34 | -113.45 | 0.116 | 4.000074 | 0.72 | met | met |

The still bench reads 20.1, 19.1 and 32.1 dB below the switching one. Over
the window the register holds mean codes of 56.5, 25.125 and 79.875, so the
code of 4.000 GHz lies at 55.6, 23.6 and 79.6, 0.3 to 1.3 codes below the
typed lock codes, as in attempts 6 to 8. Stop follows start at the TDC's
ports within 0.72 ps of the lock point less the level's delay, an error that
holds the cell's steps against their nominal value as well as the typed
delays. Against the undithered bench (attempts 10 to 12) the spur is 0.6 dB
lower at tt, 2.7 dB higher at ss and 3.7 dB lower at ff, at a ripple within
2 % of its earlier value. The shares of the new pattern and of the cell in
these changes were not separated.

### CPU

The bench costs 1073.6 CPU s at tt, 1022.1 s at ss and 1036.3 s at ff for
both runs, one thread each (1079.6, 1028.4 and 1042.5 s of user and system
time for the whole command, and 1099.8, 1049.7 and 1063.3 s of wall time),
with the other two corners and about five other simulations on the 8-core
machine (load average 6 to 8.5). That misses the budget of 900 s a corner by
14 to 19 %. The run costs 33 ms a point in the switching deck
against 20.5 ms in attempt 6 (352.7 s for 17,245 points). At the same time
and load the cell adds 10 % to the switching deck and nothing to the still
deck (attempt 18), so most of the rise is the machine's load. At the cost a
point of attempt 10 the dithered bench would take about 700 s a corner; that
is an estimate, not a run. The worst corner took 18.3 minutes of wall time,
so a `minutes` setting of 37 gives it twice that.

## Without the dither

The sections below describe the bench before the reference dither, with the
undithered pattern and no dither cell, and its attempts 1 to 12. They are
kept as history.

### Bench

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

### Lock pattern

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

### Measurement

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

### Attempts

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

### Results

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

### CPU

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
