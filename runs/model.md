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

The jitter row is not given here: it needs the DCO phase noise from the block
extraction (`model.blocks.extract()`), which had not landed when these runs
were made. No figure of the `model` or `loop` bench has been made yet.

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

Decision: 40 cycles at α×2 and ρ×8, then 60 cycles at α×1 and ρ×2, then
tracking. It relocks in 8 cycles from 50 ps, in 11 to 22 cycles from the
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

## Model bench at tt

| attempt | command | result | CPU |
|---|---|---|---|
| 1 | `PATH=$PWD/build/venv/bin:$PATH signoff sim signoff/rodclk.toml model --corner tt --samples 0` | no figures: the block extraction stopped in its TDC pass ("no conversion inside the range on both sides of the stages' threshold"), and the bench exited 1 | not recorded |
| 2 | the same, with the block extraction of 07:57 | jitter_ps 0.613, bandwidth_mhz 1.754 (2.071 at 2 ps), peaking_db 0.552, relock_cycles 8, relock_wake_cycles 14, drift_relock_us 2.84 (missed, max 2), quantisation_jitter_ps 0.284, model_dj_ps 1.22, ALPHA 24, RHO 49 | extraction 246 s of ngspice, model 8.4 s of Python |

The extraction gives a temperature slope of −34.5 ppm/K at tt (from 27 °C
and 67 °C) where the dco bench gives −5.11 ppm/K (a 10 K step), so the 40 °C
drift is 22.4 fine codes, not 3.4, and the gears chosen above miss
relock_drift. Its DCO phase noise is −101.1 dBc/Hz at 1 MHz with a 1/f³
corner of 80 MHz. The jitter figure is an estimate from simulated
sensitivities and device noise.

With the slope set to −35 ppm/K at every corner (a sensitivity run of
`model/study.py`'s loop, not a block figure) no schedule run so far meets
relock_drift at all three corners: the chosen gears give 4.50 µs at tt and no
relock at ff (20 codes of drift against the 18 codes that the saturated
proportional path corrects there), the RTL's gears 2.50 µs and no relock at
ff, and an integrator that is not held while saturated relocks the drift
(1.87 to 2.43 µs with the RTL's gears, 0.54 to 2.20 µs with 40 cycles of α×2,
ρ×16) but takes 41 to 212 cycles from the wake-up error. Steering the
integrator by 1/8 to 1/2 code a cycle after 8 or 16 saturated cycles in a row
gave 1.90 to 7.5 µs. The gear schedule and frequency steering are therefore
open again; the slope that the model must meet has to be settled between the
dco bench and the block extraction first.
