# Phase-domain model: runs and decisions

Every figure here comes from the model (`model/`), run on the block figures
typed into `model/corners.py` at tt, ss and ff. Those figures are schematic
figures from the tdc bench at each corner and from the dco deck of 2026-12-22,
which was run at ss and ff with `measure/dco.py` outside signoff and reproduces
the README's dco rows there (ss: f_low 3.522 GHz, f_high 4.351 GHz, cover 10.9
MHz, overlap 35.5 %, fine step 329.1 kHz; ff: 3.738, 4.520, 15.5, 58.2, 481.0).
The lock code is interpolated in the band table of that bench's tank fit.

| corner | TDC step | 5/6 boundary | lock band, fine code | fine gain | slope | G |
|---|---|---|---|---|---|---|
| tt | 8.646 ps | 8.93 ps | 34, 38.07 | 238.3 kHz | −5.11 ppm/K | 0.0551 |
| ss | 12.28 ps | 14.61 ps | 41, 51.92 | 212.2 kHz | −14.03 ppm/K | 0.0346 |
| ff | 5.93 ps | 2.32 ps | 25, 55.95 | 275.9 kHz | +2.66 ppm/K | 0.0931 |

G is the loop gain in TDC steps a reference cycle per fine code. The wake-up
delay has no bench yet, so the model takes 100 ps at every corner (the design
review's estimate) plus ±125 ps of DCO phase.

The sections up to "The chosen design at the typed-in corners" use these
typed-in figures. The `model` bench itself takes its figures from the block
extraction at each corner (`model.blocks.extract()`), and its runs are at the
end.

## Check against the transistor loop

The model with the lock bench's constants (ALPHA 8, RHO 49, tracking gains,
retained fine code 38) from the start of lock bench attempt 3 at tt
(`runs/lock.md`) follows the transistor trajectory within 2.2 ps (4.4 % of the
start error) over the 13 cycles that the transistor run takes to settle within
one step, and settles in the same cycle. After that the transistor phase
drifts 7 ps below the boundary while the model holds it within 1 ps; both lie
inside code 5, where the TDC cannot tell them apart. Over all 32 cycles the gap
is 17 %. The case is `tests/cases/lock_tt_attempt3.txt`, checked by
`tests/test_model_loop.py`.

With the same constants and the RTL's wake-up gears the model rings with a
ten-cycle peak to peak of 7.3 ps at tt in the first gear, as the transistor
loop did (F5).

## F9: the detector in lock

`python model/study.py detectors` (76 CPU s). Bandwidth and peaking come from
the quantised loop in lock, noiseless, with a sinusoidal reference phase of 1
or 2 ps at 17 frequencies from 0.2 to 15 MHz (at least 4096 cycles and 16
periods each, after 600 cycles of settling). The last column is the largest
peak to peak of the output time error over any ten reference cycles of a
noiseless run in lock (taken at each conversion and each code load), a model
estimate of det_jitter, whose row is judged on transistors. The gains are
normalised as the logic will normalise them.

| corner | detector | ALPHA, RHO | 1 ps | 2 ps | ten-cycle p-p in lock |
|---|---|---|---|---|---|
| tt | none (RTL today) | 6, 45 | above 15 MHz, 2.04 dB | 8.40 MHz, 0.89 dB | 2.69 ps |
| tt | none, alpha 1/16, unrounded | 22, 45 | 11.28 MHz, 1.40 dB | 5.85 MHz, 0.55 dB | 1.77 ps |
| tt | 4 rotating | 6, 45 | 4.05 MHz, 0.29 dB | 2.25 MHz, 0.18 dB | 1.29 ps |
| tt | 4 PRBS | 6, 45 | 3.61 MHz, 0.49 dB | 2.38 MHz, 0.31 dB | 2.24 ps |
| tt | 8 rotating | 6, 45 | 3.21 MHz, 0.13 dB | 2.99 MHz, 0.29 dB | 1.30 ps |
| tt | 8 PRBS | 6, 45 | 2.33 MHz, 0.52 dB | 2.59 MHz, 0.41 dB | 3.19 ps |
| tt | 8 rotating, alpha 1/16, unrounded | 22, 45 | 1.74 MHz, 0.56 dB | 2.10 MHz, 0.37 dB | 1.10 ps |
| tt | 8 PRBS, alpha 1/16, unrounded | 22, 45 | 1.68 MHz, 0.53 dB | 1.89 MHz, 0.53 dB | 2.72 ps |
| tt | 16 rotating, alpha 1/16, unrounded | 22, 45 | 2.14 MHz, 0.39 dB | 2.02 MHz, 0.48 dB | 1.13 ps |
| ss | none (RTL today) | 9, 71 | 14.26 MHz, 2.07 dB | 7.55 MHz, 0.70 dB | 2.38 ps |
| ss | none, alpha 1/16, unrounded | 35, 71 | above 15 MHz, 2.03 dB | 8.18 MHz, 1.29 dB | 2.26 ps |
| ss | 4 rotating | 9, 71 | 3.66 MHz, 0.39 dB | 1.89 MHz, 0.27 dB | 1.51 ps |
| ss | 4 PRBS | 9, 71 | 1.99 MHz, 0.80 dB | 1.92 MHz, 0.68 dB | 3.74 ps |
| ss | 8 rotating | 9, 71 | 1.80 MHz, 0.45 dB | 1.79 MHz, 0.60 dB | 1.45 ps |
| ss | 8 PRBS | 9, 71 | 1.51 MHz, 0.78 dB | 1.67 MHz, 0.65 dB | 3.74 ps |
| ss | 8 rotating, alpha 1/16, unrounded | 35, 71 | 1.99 MHz, 0.80 dB | 2.35 MHz, 0.35 dB | 1.19 ps |
| ss | 8 PRBS, alpha 1/16, unrounded | 35, 71 | 1.68 MHz, 0.73 dB | 1.73 MHz, 0.90 dB | 3.09 ps |
| ss | 16 rotating, alpha 1/16, unrounded | 35, 71 | 2.48 MHz, 0.91 dB | 2.13 MHz, 0.78 dB | 1.44 ps |
| ff | none (RTL today) | 3, 26 | 0.73 MHz, 11.08 dB | 0.75 MHz, 5.49 dB | 1.60 ps |
| ff | none, alpha 1/16, unrounded | 13, 26 | 7.92 MHz, 0.98 dB | 4.00 MHz, 0.41 dB | 1.24 ps |
| ff | 4 rotating | 3, 26 | 0.69 MHz, 2.36 dB | 0.91 MHz, 2.10 dB | 1.05 ps |
| ff | 4 PRBS | 3, 26 | 0.71 MHz, 3.00 dB | 1.19 MHz, 1.70 dB | 1.60 ps |
| ff | 8 rotating | 3, 26 | 0.74 MHz, 4.28 dB | 0.99 MHz, 1.72 dB | 1.08 ps |
| ff | 8 PRBS | 3, 26 | 0.76 MHz, 4.47 dB | 0.92 MHz, 1.86 dB | 1.38 ps |
| ff | 8 rotating, alpha 1/16, unrounded | 13, 26 | 2.13 MHz, 0.56 dB | 2.07 MHz, 0.64 dB | 0.91 ps |
| ff | 8 PRBS, alpha 1/16, unrounded | 13, 26 | 1.78 MHz, 1.02 dB | 1.83 MHz, 0.62 dB | 1.49 ps |
| ff | 16 rotating, alpha 1/16, unrounded | 13, 26 | 1.91 MHz, 0.68 dB | 2.01 MHz, 0.70 dB | 0.86 ps |

Without a dither the loop is a bang-bang loop at every corner: 7.6 to over 15
MHz at tt and ss. At ff it is slow instead (0.7 MHz, 5.5 to 11 dB), because
the normalised α there is 0.75 codes a step and α·e, rounded to whole codes,
is 0 for most dithered errors. Two changes are needed together: a dither, and
a proportional path that keeps its fraction. A rotating dither beats a PRBS
of the same levels (ten-cycle peak to peak 0.9 to 1.2 ps against 1.5 to 3.1 ps), since its error repeats every 8 cycles (15.6 MHz) and the
loop filters it, where a PRBS puts white noise into the loop.

Decision: an 8-level subtractive reference-delay dither in bit-reversed
rotating order, with α in 1/16 code passed unrounded to the delta-sigma. Its
figures at the three corners are in the design table below.

### Dither step against the TDC step

`python model/study.py ratios`. The dither delay's step against its nominal
s/8. With G normalised from the true TDC step (a first run, made before the normalisation below was modelled, 33 CPU s) a ratio
of 0.9 or 1.1 moves the bandwidth to 1.55 to 2.61 MHz, outside the row. The
normalisation must therefore measure G through the detector with the dither
running, which returns G/ratio. With that (second run, 30 CPU s):

| corner | ratio | 1 ps | 2 ps |
|---|---|---|---|
| tt | 0.8 | 2.00 MHz, 0.36 dB | 2.21 MHz, 0.39 dB |
| tt | 0.9 | 1.87 MHz, 0.32 dB | 2.16 MHz, 0.37 dB |
| tt | 1.1 | 1.67 MHz, 0.60 dB | 2.01 MHz, 0.44 dB |
| tt | 1.2 | 1.76 MHz, 0.56 dB | 2.10 MHz, 0.71 dB |
| ss | 0.8 | 1.73 MHz, 0.41 dB | 2.12 MHz, 0.63 dB |
| ss | 0.9 | 1.86 MHz, 0.87 dB | 2.35 MHz, 0.44 dB |
| ss | 1.1 | 2.25 MHz, 0.40 dB | 2.07 MHz, 0.48 dB |
| ss | 1.2 | 2.48 MHz, 0.64 dB | 1.77 MHz, 0.54 dB |
| ff | 0.8 | 1.94 MHz, 0.62 dB | 1.92 MHz, 0.61 dB |
| ff | 0.9 | 2.23 MHz, 0.87 dB | 2.09 MHz, 0.59 dB |
| ff | 1.1 | 1.95 MHz, 0.48 dB | 2.12 MHz, 0.57 dB |
| ff | 1.2 | 2.12 MHz, 0.54 dB | 2.23 MHz, 0.35 dB |

The dither step must lie within ±10 % of s/8 at every corner, with
mismatch. At a ratio of 1.2 the ss corner leaves the row.

## F5: gears after a start from retained codes

`python model/study.py schedules` (5 CPU s), with the dither design above.
Relock counts the first cycle from which the phase stays within one TDC step
of the lock point, worst over ±50 ps and a retained code 0.5 code either side
of the lock code. The wake-up error is 100 ps ± 125 ps in five steps; the
drift case adds the DCO's slope times 40 °C either way. The ten-cycle peak to
peak is taken in lock during each gear.

| gears | corner | relock from 50 ps | from the wake-up error | after 40 °C | p-p, first gear | p-p, second gear |
|---|---|---|---|---|---|---|
| tracking gains | tt | 19 | 17 | 1.26 µs | 1.0 ps | 0.9 ps |
| tracking gains | ss | 18 | 13 | 1.75 µs | 1.2 ps | 1.2 ps |
| tracking gains | ff | 20 | 23 | 1.07 µs | 1.4 ps | 0.8 ps |
| 40 ×4/×16, 60 ×2/×4 (RTL today) | tt | 11 | 15 | 0.17 µs | 3.5 ps | 1.6 ps |
| 40 ×4/×16, 60 ×2/×4 (RTL today) | ss | 9 | 15 | 0.40 µs | 3.7 ps | 2.0 ps |
| 40 ×4/×16, 60 ×2/×4 (RTL today) | ff | 11 | 21 | 0.21 µs | 2.3 ps | 1.1 ps |
| 16 ×2/×4 | tt | 8 | 15 | 1.27 µs | 1.5 ps | 1.1 ps |
| 16 ×2/×4 | ss | 9 | 11 | 1.71 µs | 1.5 ps | 1.2 ps |
| 16 ×2/×4 | ff | 9 | 22 | 1.09 µs | 1.1 ps | 0.8 ps |
| 40 ×2/×4, 40 ×1/×2 | tt | 8 | 15 | 0.85 µs | 1.5 ps | 0.8 ps |
| 40 ×2/×4, 40 ×1/×2 | ss | 9 | 11 | 1.25 µs | 1.5 ps | 0.9 ps |
| 40 ×2/×4, 40 ×1/×2 | ff | 9 | 22 | 0.79 µs | 1.1 ps | 0.8 ps |
| 40 ×2/×8, 60 ×1/×2 | tt | 8 | 15 | 0.66 µs | 1.7 ps | 0.9 ps |
| 40 ×2/×8, 60 ×1/×2 | ss | 8 | 11 | 0.78 µs | 1.8 ps | 0.9 ps |
| 40 ×2/×8, 60 ×1/×2 | ff | 8 | 22 | 0.67 µs | 1.4 ps | 0.9 ps |
| 40 ×2/×16, 60 ×1/×4 | tt | 23 | 24 | 0.26 µs | 2.2 ps | 0.9 ps |
| 40 ×2/×16, 60 ×1/×4 | ss | 23 | 11 | 0.28 µs | 2.0 ps | 1.0 ps |
| 40 ×2/×16, 60 ×1/×4 | ff | 8 | 21 | 0.32 µs | 1.4 ps | 0.8 ps |

Every schedule meets both rows once the detector is dithered, because the
worst drift is small: 10.6 codes at ss, 3.4 at tt and 1.5 at ff, where the
design review had assumed about 12. The saturated proportional path (α×4,
integrator held) corrects up to 4α·5.5 codes (48 at ss, 30 at tt, 18 at ff),
so frequency steering from the DIV count is not needed for these rows. The
RTL's gears relock fastest but ring twice as much in lock.

Decision at the typed-in corners: 40 cycles at α×2 and ρ×8, then 60 cycles
at α×1 and ρ×2, then tracking. The extracted corners overturn it (relock after
drift, at the end). It relocks in 8 cycles from 50 ps, in 11 to 22 cycles from the
wake-up error, and in 0.66 to 0.78 µs after 40 °C, with 2.5 times margin on
relock_drift and half the ringing of the RTL's gears.

## The chosen design at the typed-in corners

`python model/study.py design` (14 CPU s). The last column integrates the
output spectrum of the noiseless loop (TDC quantisation, dither and
delta-sigma alone) from 10 kHz to 20 MHz. It is deterministic jitter of the
model, not random jitter, and the jitter row adds the device noise to it.

| corner | ALPHA, RHO | 1 ps | 2 ps | relock | from wake-up | after 40 °C | drift | ten-cycle p-p | noiseless in-band |
|---|---|---|---|---|---|---|---|---|---|
| tt | 22, 45 | 1.74 MHz, 0.56 dB | 2.10 MHz, 0.37 dB | 8 | 15 | 0.66 µs | 3.4 codes | 1.10 ps | 0.217 ps |
| ss | 35, 71 | 1.99 MHz, 0.80 dB | 2.35 MHz, 0.35 dB | 8 | 11 | 0.78 µs | 10.6 codes | 1.19 ps | 0.293 ps |
| ff | 13, 26 | 2.13 MHz, 0.56 dB | 2.07 MHz, 0.64 dB | 8 | 22 | 0.67 µs | 1.5 codes | 0.91 ps | 0.149 ps |

The bandwidth's margins are thin at both ends (1.74 MHz at tt with 1 ps,
2.35 MHz at ss with 2 ps), because the effective quantiser of s/8 (1.1 ps at
tt, 1.5 ps at ss) is comparable with the modulation.

## CPU

Every run above is one Python process on one core, with the figures of the
typed-in corners. The model bench itself (block extraction excluded) needs
about 8 s a corner for its loop runs and 8 s for the noise runs.

## Model bench at tt, ss and ff

Every run is `PATH=$PWD/build/venv/bin:$PATH signoff sim signoff/rodclk.toml
model --corner C --samples 0`, one corner at a time on one core, on the
working tree of 2026-12-22 with the F2 stop drivers of the TDC, the fine
fingers of one width and the retiming on div4. The bench entry needs `cell`
to list the eight cells that the block decks instantiate (dco_core,
dco_coarse_unit, dco_fine_unit, bias_beta, ref_buffer, ref_retime, tdc_stage,
tspc_div2). Without it signoff writes an empty netlist and the first deck
stops on `unknown subckt: bias_beta`.

| run | corner | result | CPU (user + sys) |
|---|---|---|---|
| 1 | tt | jitter 0.613 ps, bandwidth 1.754 MHz, peaking 0.552 dB, relock 8, relock_drift 2.84 µs (missed), with the RTL's gears of the time and the TDC search of the time | 299 s |
| 2 | ss | no figures: the first TDC conversion, whose stop edge came 436 ps after start, had not settled 1.5 ns after start | 160 s |
| 3 | ss | the code is read from 1.5 ns after the later edge, and a first run placed for the path delays of every corner; a bisection that crept 1 ps a run left the code 3 to 4 bracket 141 ps wide, so the step read 32.9 ps and bandwidth 4.23 MHz | 332 s |
| 4 to 6 | ss | the rules for predictions near a bracket's end, in turn (below): a bracket still too wide after three or four runs, or over the CPU | 277 to 306 s |
| 7 | ss | step 16.0 ps, bandwidth 2.66 MHz (missed), other rows met | 247 s |
| 8 | ss | the step taken as (T7 − T5)/2: the code 6 to 7 bracket was 42 ps wide after three runs | 225 s |
| 9, 10 | tt | three runs: the code 3 to 4 bracket 15.1 ps, then the code 5 to 6 bracket 4.9 ps wide | 244 s each |
| final | tt | every row met: jitter 0.620 ps, bandwidth 2.248 MHz, peaking 0.496 dB, relock 12, relock_drift 0.264 µs | 270 s |
| final | ss | jitter 0.470 ps, bandwidth 2.568 MHz (missed), peaking 0.599 dB, relock 11, relock_drift 0.344 µs | 210 s |
| final | ff | every row met: jitter 0.856 ps, bandwidth 2.084 MHz, peaking 0.535 dB, relock 9, relock_drift 0.384 µs | 220 s |

The runs marked final used attempt 4 of the gears below (60 cycles at α×4
and ρ×32, then 60 cycles at α×1 and ρ×2, α×8 at a saturated conversion).
The logic could not take those constants (see "Relock after drift"), so the
bench was run again with the logic's own: the 8-level rotating dither, α in
1/16 code unrounded, frequency steering, 40 cycles at α×2 and ρ×8 then 60 at
α×1 and ρ×2 after a start, and α×4 at a saturated conversion. Those runs
(`signoff sim signoff/rodclk.toml model --corner C --samples 0`, the three
corners side by side in three copies of the working tree of 2026-12-22
17:14 UTC, with five other simulations beside them) were the bench's figures
until attempt 6 of "Relock after drift", whose runs are at the end of that
section:

| figure | tt | ss | ff |
|---|---|---|---|
| jitter_ps | 0.620 | 0.470 | 0.856 |
| bandwidth_mhz | 2.248 | 2.568 (missed) | 2.084 |
| peaking_db | 0.496 | 0.599 | 0.535 |
| relock_cycles | 8 | 7 | 6 |
| drift_relock_us | 1.880 | 1.048 | 7.008 (missed) |
| relock_wake_cycles | 14 | 9 | 18 |
| CPU (user + sys) | 327 s | 294 s | 315 s |

The table below is of the runs marked final, with attempt 4's gears; the
figures that do not depend on the gears are the same in both. Jitter figures are estimates from simulated
sensitivities and device noise, on the schematics.

| figure | tt | ss | ff |
|---|---|---|---|
| jitter_ps | 0.620 | 0.470 | 0.856 |
| quantisation_jitter_ps | 0.306 | 0.351 | 0.216 |
| bandwidth at 1 ps, 2 ps (MHz) | 1.866, 2.248 | 2.568, 1.786 | 1.961, 2.084 |
| peaking at 1 ps, 2 ps (dB) | 0.469, 0.496 | 0.382, 0.599 | 0.431, 0.535 |
| relock_cycles | 12 | 11 | 9 |
| relock_wake_cycles | 14 | 13 | 22 |
| drift_relock_us | 0.264 | 0.344 | 0.384 |
| model_dj_ps | 1.240 | 1.549 | 1.079 |
| ALPHA, RHO | 27, 55 | 44, 88 | 15, 31 |
| lock band, fine code | 32, 63 | 40, 29 | 23, 87 |
| fine gain (kHz a code) | 246.7 | 211.3 | 294.5 |
| temperature slope (ppm/K), drift over 40 °C | −34.5, 22.4 codes | −33.6, 25.5 codes | −40.1, 21.8 codes |
| L(1 MHz) at 4 GHz, estimate (dBc/Hz), 1/f³ corner (MHz) | −101.1, 80.4 | −106.3, 17.9 | −97.7, 216 |
| TDC step (T8 − T4)/4 (ps) | 11.08 ± 1.2 | 15.16 ± 1.7 | 7.36 ± 1.0 |
| TDC boundary (ps, DIV after REF at the ports) | −62.03 ± 0.57 | −89.08 ± 0.81 | −46.70 ± 0.45 |
| python_cpu_s | 9.8 | 9.1 | 9.8 |

The TDC brackets are 8 ps for T4 and T8, to keep the extraction within its
CPU, so the step is known to ±1 to ±2 ps. The bandwidth at 1 ps follows the
step closely: the same tt block figures with the step of run 1 (9.93 ps,
brackets under 1 ps) gave 1.754 MHz where 11.08 ps gives 1.866 MHz.

### Bandwidth at ss

At ss the loop's response to a 1 ps reference phase reaches 2.57 MHz. The
model's dither step is one eighth of the TDC step, 1.9 ps at ss, larger than
the modulation, and the quantised loop then answers 1 ps with more gain than
the linear loop. On the block figures of run 7 at ss the bandwidth at 1 ps is
2.11 MHz with the step set to 13.0 ps, 2.46 MHz with 14.5 ps and 2.66 MHz with
16.0 ps (`model.figures.bandwidth`, by hand). In the circuit the dither's step
is the delay step of `ref_dither`, not an eighth of the TDC step, and the gain
normalisation measures the gain through it. The model now takes that step
from the cell (below, "Dither step of the cell").

### Dither step of the cell

`model/corners.py` now holds the step of `ref_dither` at each corner from the
dither bench on the schematic (`runs/dither.md`: 1.0562, 1.4057 and 0.8155 ps
at tt, ss and ff), and the model delays REF by that step a level. Against the
extracted TDC steps (11.08, 15.16 and 7.36 ps) the ratio to s/8 is 0.763,
0.742 and 0.886, and the normalisation reads G divided by it, as the logic's
does. `model.figures.bandwidth` on the blocks.json of the model bench runs of
2026-12-22 21:11 to 21:26 UTC, by hand (about 4 s a corner and ratio):

| corner | dither step taken as | ratio | ALPHA, RHO | 1 ps | 2 ps |
|---|---|---|---|---|---|
| tt | the cell's step | 0.763 | 21, 42 | 1.76 MHz, 0.45 dB | 2.10 MHz, 0.34 dB |
| tt | the cell's ratio to the tdc bench's step | 0.977 | 27, 54 | 1.87 MHz, 0.41 dB | 2.25 MHz, 0.48 dB |
| ss | the cell's step | 0.742 | 32, 65 | 1.88 MHz, 0.29 dB | 2.29 MHz, 0.59 dB |
| ss | the cell's ratio to the tdc bench's step | 0.916 | 40, 81 | 2.33 MHz, 0.33 dB | 2.02 MHz, 0.41 dB |
| ff | the cell's step | 0.886 | 13, 27 | 2.02 MHz, 0.61 dB | 2.09 MHz, 0.67 dB |
| ff | the cell's ratio to the tdc bench's step | 1.100 | 17, 34 | 2.09 MHz, 0.49 dB | 2.18 MHz, 0.30 dB |

Both readings meet the row at every corner. The model takes the cell's step
in ps, the quantity that the 1 ps modulation is set against. The two readings
differ because the extraction's TDC step (11.08 ± 1.2 ps at tt) is well above
the tdc bench's (8.65 ps), so the gains that the logic will set in the
circuit lie between the two rows of each corner until the two TDC figures
agree.

### TDC search

The ss failure had two causes. The first conversion of the first run was
placed 250 ps above the range for the tt path delays, but the stop path is
190 ps slower than the start path at ss (128 ps at tt), so stop came 436 ps
after start and the last stages had not decided 1.5 ns after start. A stage
decides only once both edges have passed it, so the code is now read from
1.5 ns after the later edge, and the first run converts at −450, −300, −220
and −140 ps of source offset, which leaves a conversion inside the range or
one on each side of it at every corner. Second, the threshold line places
T4 about 3 ps high at ss and about 5 ps low at tt, and the bisection, which
trusted the line to 2 ps, crept a few ps a run toward the true transition.
A prediction within half the staircase's step of a bracket's end now steps
in by half a step, and a bracket under 8 ps is cut at least a quarter from
either end. The first conversion must read code 0, and a bracket still wider
than its limit after four runs fails the extraction instead of giving a
step from it (run 3 took a step from a 141 ps bracket).

A TDC conversion costs 8 to 10 s of CPU, most of it at the edges: a run at a
6 ns conversion period in place of 8 ns cost more CPU (57 s against 49 s for
the first run at ss), so the period stays.

## Temperature slope

The dco bench of the README figures (−5.11 ppm/K at tt) ran the tank from an
ideal 100 µA reference into a diode, with a 10 K step. The extraction runs it
from `bias_beta`, as the loop does, with a 40 K step. A check deck (the
`dco_codes.sp` circuit at band 32, fine code 63, 30 ns at each temperature,
frequency in 1.4 ns windows every 2 ns, both tails, tt) separates the two:

| tail | 27 °C | 37 °C | 67 °C | slope, 10 K | slope, 40 K | tail current |
|---|---|---|---|---|---|---|
| `bias_beta` | 4.000183 GHz | 3.998716 GHz | 3.994519 GHz | −36.7 ppm/K | −35.4 ppm/K | 3.614, 3.647, 3.748 mA |
| ideal 100 µA | 3.998301 GHz | 3.998095 GHz | 3.997163 GHz | −5.15 ppm/K | −7.1 ppm/K | 3.564 mA at each |

The tank alone moves by −5 to −7 ppm/K. The current of `bias_beta` rises by
0.09 %/K, the swing grows with it, and the frequency falls by about 30 ppm/K
more, since the tank's frequency falls as its swing grows. The extraction's
−34.5 ppm/K is therefore the right figure for the circuit as built; the
typed −5.11 ppm/K belongs to a tail reference that the design does not have.
The extraction reads about 2 % low, because it measures 4.55 to 5.95 ns after
the start while the bias is still settling (−34.8 ppm/K at 6 ns in the check
deck against −35.4 ppm/K settled). The dco bench of the working tree also runs
from `bias_beta` now; it was not rerun here.

## Relock after drift

`python model/study.py drift --blocks B_tt B_ss B_ff` (9 s of CPU), where B_C is `blocks.json` of the final model bench run at C. The drift
is the slope times 40 °C, 21.8 to 25.5 fine codes. The wake-up error is
100 ± 125 ps. The RTL's steering constants (creep after 32 saturated
conversions at 44ρ·2⁻¹³ code a cycle, slips timed from 4 cycles apart with
1079000ρ·2⁻¹³ code) are those of `rtl/frequency_steering.sv`.

| gears | corner | drift | relock from 50 ps | from the wake-up error | after 40 °C |
|---|---|---|---|---|---|
| 40 ×2/×8, 60 ×1/×2, no steering | tt | 22.4 codes | 8 | 14 | 1.88 µs |
| 40 ×2/×8, 60 ×1/×2, no steering | ss | 25.4 codes | 7 | 9 | 1.05 µs |
| 40 ×2/×8, 60 ×1/×2, no steering | ff | 21.8 codes | 6 | 18 | no relock |
| 40 ×2/×8, 60 ×1/×2 | tt | 22.4 codes | 8 | 14 | 1.88 µs |
| 40 ×2/×8, 60 ×1/×2 | ss | 25.4 codes | 7 | 9 | 1.05 µs |
| 40 ×2/×8, 60 ×1/×2 | ff | 21.8 codes | 6 | 18 | 7.01 µs |
| 40 ×4/×8, 60 ×1/×2 | tt | 22.4 codes | 10 | 16 | 2.37 µs |
| 40 ×4/×8, 60 ×1/×2 | ss | 25.4 codes | 5 | 11 | 1.64 µs |
| 40 ×4/×8, 60 ×1/×2 | ff | 21.8 codes | 10 | 22 | 7.34 µs |
| 40 ×2/×16, 60 ×1/×2 | tt | 22.4 codes | 25 | 14 | 0.74 µs |
| 40 ×2/×16, 60 ×1/×2 | ss | 25.4 codes | 19 | 9 | 0.76 µs |
| 40 ×2/×16, 60 ×1/×2 | ff | 21.8 codes | 6 | 25 | 7.38 µs |
| 40 ×4/×16, 60 ×1/×2 | tt | 22.4 codes | 11 | 18 | 1.69 µs |
| 40 ×4/×16, 60 ×1/×2 | ss | 25.4 codes | 9 | 13 | 1.11 µs |
| 40 ×4/×16, 60 ×1/×2 | ff | 21.8 codes | 10 | 23 | 7.53 µs |
| 40 ×4/×16, 60 ×2/×4 | tt | 22.4 codes | 11 | 18 | 1.69 µs |
| 40 ×4/×16, 60 ×2/×4 | ss | 25.4 codes | 9 | 13 | 1.05 µs |
| 40 ×4/×16, 60 ×2/×4 | ff | 21.8 codes | 10 | 23 | 6.43 µs |
| 60 ×4/×32, 60 ×1/×2 | tt | 22.4 codes | 12 | 18 | 0.29 µs |
| 60 ×4/×32, 60 ×1/×2 | ss | 25.4 codes | 11 | 13 | 0.33 µs |
| 60 ×4/×32, 60 ×1/×2 | ff | 21.8 codes | 11 | 22 | 7.06 µs |
| 60 ×4/×32, 60 ×1/×2, no steering | tt | 22.4 codes | 12 | 18 | 0.29 µs |
| 60 ×4/×32, 60 ×1/×2, no steering | ss | 25.4 codes | 11 | 13 | 0.33 µs |
| 60 ×4/×32, 60 ×1/×2, no steering | ff | 21.8 codes | 11 | 22 | no relock |
| 60 ×4/×32, 60 ×1/×2, integrator free when saturated | tt | 22.4 codes | 12 | 31 | 0.26 µs |
| 60 ×4/×32, 60 ×1/×2, integrator free when saturated | ss | 25.4 codes | 11 | 22 | 0.88 µs |
| 60 ×4/×32, 60 ×1/×2, integrator free when saturated | ff | 21.8 codes | 14 | 37 | 0.94 µs |
| 60 ×4/×32, 60 ×1/×2, saturated α×8 | tt | 22.4 codes | 12 | 14 | 0.26 µs |
| 60 ×4/×32, 60 ×1/×2, saturated α×8 | ss | 25.4 codes | 11 | 13 | 0.34 µs |
| 60 ×4/×32, 60 ×1/×2, saturated α×8 | ff | 21.8 codes | 9 | 22 | 0.38 µs |

Attempt 1, the RTL's gears and steering: tt 1.88 µs, ss 1.05 µs, ff 7.01 µs
(missed). At ff the drift, 21.8 codes, exceeds what α×4 corrects at a
saturated conversion (4 × 0.94 × 5.5 = 20.6 codes), so the phase sits at
saturation with the integrator held, and only the creep brings it back;
without the steering ff does not relock in 1000 cycles. At tt the figure
follows the TDC step: 2.84 µs with the 9.93 ps step of the first tt run.

Attempt 2, a stiffer first gear (60 cycles at α×4 and ρ×32): tt 0.29 µs, ss
0.33 µs, ff 7.06 µs (missed), since the limit at ff is the saturated gain.

Attempt 3, an integrator that is not held while saturated: 0.26 to 0.94 µs
after drift, but 22 to 37 cycles from the wake-up error alone, since the
integrator winds up during a saturated start with no frequency error.

Attempt 4, α×8 at a saturated conversion (41 codes at ff, 88 % over the
drift there) with the stiff first gear: every corner relocks within 0.39 µs
after drift in the model, in 9 to 12 cycles from 50 ps and in 13 to 22 cycles
from the wake-up error. With these constants in `rodclk_ctrl` (GEAR_FIRST 60,
GEAR_LAST 120, ALPHA_SHIFT_FIRST 2, RHO_SHIFT_FIRST 5, ALPHA_SHIFT_SATURATED 3
on its `pi_filter`) the logic bench (`signoff sim signoff/rodclk.toml logic`,
162 s) missed two of its 17 cases, both with calibration landing at fine code
52 of band 33: `band_end/lock_fine=2.0`, where gain normalisation set ρ = 42
against the model's 45 (outside its 6 %), and
`saturated_frequency_error/direction=up`, where the integrator moved 0.7 of
the 55 codes and the phase stood 11.9 steps from the boundary in the last 64
cycles. With α×8 the saturated proportional term alone nearly holds the
55-code error, so the steering has little to act on. The logic therefore keeps
its constants, the model bench models them, and relock_drift at ff stays
unmet at 7.01 µs.

A trace of the worst case of attempt 1 at ff (−40 °C, wake-up error −25 ps,
876 cycles) shows why the creep acts late. After the first 60 cycles the
phase hovers between codes 0 and 3, saturated in about half the conversions,
so the count of 32 saturated conversions in a row restarts again and again,
and the integrator moves only at the tracking ρ, 0.02 to 0.03 code a cycle.

Before attempt 5, other saturated gains were run by hand with
`model.figures` on the same blocks.json (about 1 s a design and corner).
With the dither step an eighth of the TDC step: α×8 when saturated in both
gentle gears gave 2.01, 1.00 and 7.89 µs after drift at tt, ss and ff, in
the first gentle gear only 1.88, 1.00 and 8.00 µs, and 40 cycles at α×2 and
ρ×16 then 60 at α×1 and ρ×4, both α×8 when saturated, 0.52, 0.65 and
5.53 µs. With the cell's dither step, the resume gears of attempt 6 with
α×16 when saturated in the first gear gave 0.30, 0.33 µs and no relock in
1000 cycles at ff, where the saturated term then overshoots. A saturated
gain alone does not reach the row at ff; it needs the stiff first gear,
whose ρ×32 moves the integrator while the phase is in range.

Attempt 5, attempt 4 with α×8 at a saturated conversion in the gears only
and α×4 in tracking, one schedule for every start of the loop. The logic's
saturated frequency-error case runs in tracking, so it keeps α×4 there. The
model's figures are those of attempt 4 (0.26 to 0.38 µs after drift with the
dither step an eighth of the TDC step). The logic bench
(`signoff sim signoff/rodclk.toml logic`, 170 s) passed
`saturated_frequency_error/direction=up` this time but again missed
`band_end/lock_fine=2.0` with ρ = 42 against the model's 45. Calibration runs
the gears too: the band search closes the loop after each band load and the
gain normalisation recentres the phase between its patterns in the first
gear. With the stiffer first gear the search took another path (three band
steps measured instead of one) and landed at fine code 52 instead of 51, and
the normalisation read a response of 7680 instead of 6832, 12 % apart for the
same fine gain. The gain measurement is sensitive to the loop's state during
calibration, so calibration keeps the gentle schedule.

Attempt 6, two schedules. A band load of calibration or a hop restarts the
gears of today (40 cycles at α×2 and ρ×8, then 60 at α×1 and ρ×2, α×4 when
saturated). A resume from retained codes (standby exit or the reference's
return), where the codes carry the drift of the pause, restarts the resume
gears: 60 cycles at α×4 and ρ×32, then 60 at α×1 and ρ×2, with α×8 at a
saturated conversion in both, and α×4 in tracking. Every start that the model
runs is a resume. The logic bench passed every case (17 of 17, 174 s), with
calibration cycle for cycle as before (the same bands, codes, gains and
responses in every case) and relock after the four wake-ups of
`standby_wake` in 47, 31, 41 and 23 cycles (48, 30, 44 and 24 before). The
drift table above was run again with the dither step of the cell
(`python model/study.py drift --blocks B_tt B_ss B_ff` on the blocks.json of
the model bench runs of 2026-12-22 21:11 to 21:26 UTC, 17 s CPU):

| gears | corner | drift | relock from 50 ps | from the wake-up error | after 40 °C |
|---|---|---|---|---|---|
| 40 ×2/×8, 60 ×1/×2 (the logic before attempt 6) | tt | 22.4 codes | 11 | 19 | 4.26 µs |
| 40 ×2/×8, 60 ×1/×2 (the logic before attempt 6) | ss | 25.4 codes | 9 | 15 | 2.03 µs |
| 40 ×2/×8, 60 ×1/×2 (the logic before attempt 6) | ff | 21.8 codes | 9 | 22 | 7.39 µs |
| 60 ×4/×32, 60 ×1/×2 | ff | 21.8 codes | 13 | 22 | 5.50 µs |
| 60 ×4/×32, 60 ×1/×2, integrator free when saturated | ff | 21.8 codes | 16 | 37 | 1.05 µs |
| resume gears (attempt 6) | tt | 22.4 codes | 15 | 14 | 0.29 µs |
| resume gears (attempt 6) | ss | 25.4 codes | 14 | 12 | 0.33 µs |
| resume gears (attempt 6) | ff | 21.8 codes | 10 | 17 | 0.82 µs |

With the cell's step the normalised gains fall (α 21, 32 and 13 in place of
27, 44 and 15), so the gentle gears now miss the row at tt and ss as well.
The resume gears meet it at every corner, and with each of the three readings
of the dither step (the cell's step in ps, the cell's ratio to the tdc
bench's step, and an eighth of the TDC step) they relock within 0.82 µs after
drift, in 9 to 15 cycles from 50 ps and in 12 to 22 cycles from the wake-up
error. The first gear at α×4 and ρ×32 rings more than the gentle one, but
it ends in lock within 15 cycles at every corner, and tracking, where the
jitter, bandwidth and peaking are taken, is unchanged.


### Runs of attempt 6

`PATH=$PWD/build/venv/bin:$PATH signoff sim signoff/rodclk.toml model --corner C
--samples 0` with the resume gears and the cell's dither step, each corner in
its own copy of the working tree of 2026-12-22 21:42 UTC. The tt run had the
end of a logic bench run, a drift study and then the ss run beside it, and the
ff run had the ss run beside it. Jitter figures
are estimates from simulated sensitivities and device noise, on the
schematics.

| figure | tt | ss | ff |
|---|---|---|---|
| jitter_ps | 0.722 | 0.484 | 0.953 |
| quantisation_jitter_ps | 0.235 | 0.271 | 0.206 |
| bandwidth at 1 ps, 2 ps (MHz) | 1.759, 2.107 | 1.880, 2.293 | 2.024, 2.085 |
| peaking at 1 ps, 2 ps (dB) | 0.454, 0.336 | 0.291, 0.591 | 0.607, 0.674 |
| bandwidth_mhz | 1.759 | 2.293 | 2.085 |
| peaking_db | 0.454 | 0.591 | 0.674 |
| relock_cycles | 15 | 14 | 10 |
| relock_wake_cycles | 14 | 12 | 17 |
| drift_relock_us | 0.288 | 0.328 | 0.816 |
| model_dj_ps | 1.216 | 1.311 | 0.695 |
| ALPHA, RHO | 21, 42 | 32, 65 | 13, 27 |
| python_cpu_s | 11.0 | 10.7 | 13.3 |
| CPU (user + sys) | 325 s | 273 s | 298 s |

Every row is met at every corner. The jitter rises at tt and ff (0.620 to
0.722 ps, 0.856 to 0.953 ps) because the lower normalised gains leave more of
the DCO's noise in band. The block extraction is the same decks as before;
its CPU grows with the load beside it (198 s of ngspice at tt with one model
run beside, 312 s with three or four runs beside), so the bench at tt stays
near 300 s under load, and its ngspice runs were not shortened.

### Extraction cost

The survey of the DCO's codes no longer runs its first segment again at the
second temperature (its slope was never read; the lock code's run keeps it),
the reference buffer's noise runs in a deck of its own (`ref_noise.sp`), and
the DCO's noise deck starts each held operating point from gmin stepping
(`option noopiter`). `signoff sim signoff/rodclk.toml model --corner tt
--samples 0` on the working tree of 2026-12-23 04:26 UTC, in its own copy,
beside a loop bench run and a pytest run (load 1.2 to 1.6):

| deck | before (the loop bench's extraction beside it, same time) | after |
|---|---|---|
| dco_survey | 13.4 s | 12.2 s |
| dco_noise, with the reference's noise | 20.0 s | 9.5 s, and 0.5 s for ref_noise |
| all block decks | 211.5 s | 201.2 s |
| whole command (user + sys) | | 213.6 s |

Every printed figure is the same to five digits (jitter_ps 0.72207,
bandwidth_mhz 1.7591, peaking_db 0.45424, relock 15, relock_drift 0.288 µs,
α 21, ρ 42). The phase noise in blocks.json moved by at most 0.0016 dB at any
offset and the white coefficient by 0.07 %. The TDC passes (about 127 s at
tt) are unchanged. At the load of attempt 6 the bench at tt would take about
310 s, an estimate scaled from the 325 s of that run, still over the 300 s
budget.

## Circuit fault caught by the model

Each patch was applied to a copy of the working tree, `make build` was run
there, and `signoff sim signoff/rodclk.toml model --corner C --samples 0`
gave the figures.

| patch | corner | result | CPU |
|---|---|---|---|
| `bias_beta`'s MP1 and MP2 drawn at 1.04 µm by 0.13 µm (same W/L) | tt | jitter 0.620 → 1.024 ps (1/f³ coefficient ×3.15), every row met | 243 s |
| `bias_beta`'s MP1, MP2, MN1 and MN2 at 0.13 µm length | ff | jitter 0.856 → 1.005 ps, every row met | |
| `tdc_stage`'s stop-line pull-down M5 at 2.2 µm instead of 1.5 µm | tt | α 27 → 32, bandwidth 2.131 MHz, every row met | 316 s |
| the same M5 at 1.2 µm | tt | no figures: the relock run ended outside one step, and the bench stopped on it | 204 s |
| `dco_core`'s tail M5 at 0.13 µm instead of 0.26 µm length, with the bench reading a relock run that ends outside one step as its own length | tt | drift over 40 °C 66.7 codes instead of 22.4, relock_drift 8 µs (the 1000-cycle run's length, missed), jitter 1.150 ps, other rows met | 264 s |

The bench used to stop when a relock run had not settled by its last cycle,
so a circuit that cannot relock gave no figure. `model/figures.py` now reads
such a run as its own length, a lower bound, and the row fails with that
figure. The last patch is the `[[fault]]` `dco_tail_length`
(`tests/faults/dco_tail_length.patch`, row relock_drift).

Two more runs of this kind, on copies of the working tree of 2026-12-22:

| tree | patch | corner | result | CPU |
|---|---|---|---|---|
| before the resume gears | `tdc_stage`'s stop-line M5 at 1.2 µm | tt | α 18, ρ 36, relock 6 cycles, relock_drift 8 µs (missed), other rows met | 201 s |
| with the resume gears (attempt 6) | `dco_tail_length.patch` | tt | drift 66.7 codes, relock_drift 8 µs (missed), jitter 1.390 ps, bandwidth 2.244 MHz, peaking 0.436 dB, relock 15, every other row met | 293 s, load about 6 |

Without the patch relock_drift is now met at every corner. In the CI run of
the sources that first held the resume gears, signoff counted the fault as
caught: relock_drift read 8 µs at every corner with the patch.

## Block decks on the loaded tank, and Gα

The block decks now load each tank side with the capacitance and conductance
that the tank_load bench measures (`runs/loop.md`, "Block decks on the loaded
tank"). Runs of `signoff sim signoff/rodclk.toml model --corner C --samples 0`
on the working tree of 2026-12-23 from 21:18 UTC (tt) and 22:12 UTC (ss, ff),
with one to four other simulations beside them, still with Gα = 0.076:

| figure | tt | ss | ff |
|---|---|---|---|
| lock band, fine code | 33, 46 | 40, 51 | 24, 65 |
| fine gain (kHz a code) | 244.6 | 208.4 | 291.8 |
| ALPHA, RHO | 21, 42 | 33, 66 | 14, 27 |
| bandwidth at 1 ps, 2 ps (MHz) | 1.759, 2.008 | 1.903, 2.405 | 2.188, 2.219 |
| peaking_db | 0.467 | 0.649 | 0.729 |
| jitter_ps | 0.688 | 0.461 | 0.854 |
| relock_cycles | 15 | 14 | 16 |
| drift_relock_us | 0.272 | 0.216 | 0.376 |

bandwidth missed its 2.4 MHz at ss. The fine gain at ss fell by 1.4 % with
the load, so α rounded up from 32 to 33, and the quantised loop's response to
a 2 ps modulation, which is not linear in α with a 15.2 ps TDC step, rose
from 2.293 to 2.405 MHz. The same corner's figure moves between 2.36 and
2.41 MHz with the fraction of the lock code alone. The model was run again
on these runs' block figures (`blocks.json`) with other targets:

| Gα, Gρ | tt: α, bandwidth, peaking | ss: α, bandwidth at 1 ps, 2 ps, peaking | ff: α, bandwidth, peaking | relock_cycles | drift_relock_us |
|---|---|---|---|---|---|
| 0.076, 0.0006 | 21, 1.759, 0.467 | 33, 1.903, 2.405 (missed), 0.649 | 14, 2.219, 0.729 | 15, 14, 16 | 0.272, 0.216, 0.376 |
| 0.074, 0.00058 | 20, 1.717, 0.526 | 32, 1.856, 2.262, 0.559 | 13, 2.072, 0.626 | 17, 14, 10 | 0.296, 0.216, 0.376 |
| 0.073, 0.00055 | 20, 1.725, 0.454 | 32, 1.859, 2.269, 0.496 | 13, 2.060, 0.523 | 16, 14, 10 | 0.296, 0.224, 0.864 |
| 0.072, 0.00054 | 20, 1.722, 0.513 | 31, 1.805, 2.094, 0.663 | 13, 2.060, 0.523 | 16, 15, 10 | 0.304, 0.224, 0.864 |
| 0.072, 0.0006 | 20, 1.727, 0.518 | 31, 1.788, 2.139, 0.584 | 13, 2.072, 0.626 | 16, 15, 10 | 0.272, 0.208, 0.376 |

Gα = 0.072 with Gρ kept at 0.0006 puts every corner's bandwidth between
1.73 and 2.14 MHz, and with the fine gain moved by ±1.5 and ±3 % the figures
stay between 1.72 and 2.18 MHz (α 19 to 21, 30 to 32 and 13). The logic's
`ALPHA_GAIN` is now 72, the model's `G_ALPHA` 0.072, and the lock deck's α
21 (`spur.gains` at tt).

Runs of the bench with Gα = 0.072, `signoff sim signoff/rodclk.toml model
--corner C --samples 0` on the working tree of 2026-12-23 22:23 UTC, the
three corners side by side with the loop, lock and logic benches beside
them. Jitter figures are estimates from simulated sensitivities and device
noise, on the schematics.

| figure | tt | ss | ff |
|---|---|---|---|
| ALPHA, RHO | 20, 42 | 31, 66 | 13, 27 |
| jitter_ps | 0.706 | 0.465 | 0.895 |
| bandwidth at 1 ps, 2 ps (MHz) | 1.727, 1.911 | 1.788, 2.139 | 2.014, 2.072 |
| bandwidth_mhz | 1.727 | 1.788 | 2.072 |
| peaking_db | 0.518 | 0.584 | 0.626 |
| relock_cycles | 16 | 15 | 10 |
| relock_wake_cycles | 15 | 11 | 17 |
| drift_relock_us | 0.272 | 0.208 | 0.376 |
| quantisation_jitter_ps | 0.207 | 0.267 | 0.148 |

Every row is met at every corner.
