# Block figures for the phase-domain model

`model/blocks.py` measures, at the corner that signoff sets, the block figures
that the phase-domain model takes. `extract()` is called by the `model` bench
(`model/bench.py`). Its decks, under `model/decks/`, include the corner's
`$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` and the hand-written levels under
`spice/`. Every figure here comes from the schematics (no layout is drawn).
The phase-noise and jitter figures are estimates from simulated sensitivities
and device noise, since ngspice has no periodic noise analysis and its devices
are silent in a transient.

## Decks

| Deck | Circuit | Gives |
|---|---|---|
| `dco_codes.sp` | `dco_tank` with its tail bias from `bias_beta` (enable and forward bias on, as in the loop), one kit inverter on each of the 24 bank lines, 15 fF on p and n | frequency, swing and current at a list of codes (2.5 ns segments, the last 1.4 ns measured), and the first code again 40 K away |
| `dco_isf.sp` | a kicked and an unkicked copy of the same circuit, each with its own bias block and drivers | 24 charge kicks of 20 fC into p, of alternating sign, each 6 cycles and 1/24 cycle after the one before |
| `dco_noise.sp` | the same tank with p and n held by sources at 16 points of the cycle, and `ref_buffer` at its trip point loaded by `ref_retime` and one `tdc_stage` | `.noise` of the currents into p, into n and into both, at 100 kHz and at the carrier, with every device's flicker generators; input noise of the reference buffer |
| `tdc_conversions.sp` | the 12-stage TDC, start from `ref_buffer`, stop from two `tspc_div2` stages, as `benches/tdc.sp`, 5 ps step cap | codes and the start and stop edges at every tapped stage for conversions at chosen offsets, 8 ns apart |

Every transient deck sets `.options klu`. The noise deck keeps SPARSE.

## Method

**Band and code.** A survey run measures the middle code, each coarse bit
flipped from it, the fine ends and coarse code 0. A linear fit of 1/f² against
the coarse bits and the fine code predicts the band whose fine range puts
4.000 GHz nearest mid-scale, as band search and fine centring do. A second run
measures that band at fine codes 0, 64, 127 and 8 either side of the predicted
code, and both neighbouring bands at 0, 64 and 127. The band and code are then
chosen from the measured points; if another band wins, the second run is
repeated around it. The fine gain is taken over the 16 codes around the lock
code, the band step at fine code 64.

**Temperature slope.** The first segment of the second run (the predicted lock
code) is run again at the corner's temperature plus 40 K, or minus 40 K where
that would pass 105 °C.

**Impulse sensitivity.** The phase shift of each kick is read from the lag of
the kicked tank's zero crossings behind the unkicked one's. A kick's phase keeps
creeping for several cycles while the amplitude settles, so the lag is
extrapolated (Aitken) from the last three cycles before the next kick. A
Fourier series to the 6th harmonic is fitted to the 24 shifts. The sensitivity
to charge into n is that into p half a cycle later.

**Phase noise.** At each of the 16 points the short-circuit noise currents
into p and n give the white part at the carrier, weighted by the sensitivity
(with the p-n correlation from the third output), and each device's flicker
power at 100 kHz. L(f) = a₂/f² + a₃/f³ with a₂ = ⟨S_w⟩/(8π²) over the cycle and
a₃ = Σ_devices ⟨g_p·α_p + g_n·α_n⟩²/(8π²), where α is the square root of the
device's flicker power times frequency and its sign at n follows the p-n
correlation. The reference buffer's input noise from 10 kHz to 5 GHz (the
bandwidth of the bench's 100 ps REF edge) over the slope of that edge gives
`ref_jitter_fs`.

**TDC.** A first run converts 300 ps beyond the top of the range, at three
offsets 30 ps apart and 300 ps below. Later runs bisect the transitions to codes
2, 4, 6, 8 and 12 until their brackets are at most 10, 2, 1, 2 and 10 ps wide.
Each conversion is placed from the lags at the stages' inputs and a threshold
line fitted over the stage number. Each later run starts with a warm-up
conversion 5 ps below its first target, which is not counted. The boundary is
the middle of the code 5 to 6 bracket, the step (T8 − T4)/4, the mean step
(T12 − T2)/10 and the range 12 times the mean step, as the tdc bench defines it
for a staircase within one step.

## Results

At ss the run failed in the TDC's first run: the first conversion (300 ps above the range, taken without a warm-up) did not hold its code from 1.5 to 3.5 ns after REF, so `extract()` raised and the bench exited non-zero. ff was not run.

`PATH=$PWD/build/venv/bin:$PATH signoff sim signoff/rodclk.toml model --corner C --samples 0`
at tt on 2026-12-22, with the netlists of that day (the fine-bank unit and
`spice/tdc.sp` as they stood at the run, both then being changed).

| Figure | tt |
|---|---|
| lock band, fine code | 32, 63 |
| frequency at the lock code (GHz) | 4.00011 |
| fine gain at the lock code (kHz a code) | 246.7 |
| mean fine gain, band −1, band, band +1 (kHz a code) | 128.3, 238.7, 158.1 |
| band step below, above (MHz) | 15.49, 10.95 |
| temperature slope (ppm/K) | −34.5 |
| swing (V, differential peak), DCO current (mA) | 0.986, 3.62 |
| ISF rms, mean (rad/fC into p) | 2.56e-4, 5.3e-5 |
| L(1 MHz), estimate (dBc/Hz) | −101.1 |
| a₂ (1/f² part), estimate | 0.962 |
| 1/f³ corner, estimate (MHz) | 80.4 |
| reference buffer jitter, estimate (fs rms) | 60.5 |
| TDC boundary, code 5 to 6 (ps, DIV after REF) | −62.11 ± 0.41 |
| TDC step (T8 − T4)/4 (ps) | 9.93 |
| TDC mean step, range (ps) | 9.25, 111.1 |
| TDC saturates | 1 |
| conversions counted, runs | 19, 5 |
| CPU of the extraction (s) | 246 |

At tt the five largest flicker sources are all in `bias_beta`: XMP2 56 %, XMN3
16 %, XMP1 11 %, XMN1 10 %, XMP3 5 %. The tank's own devices give under 1 %.

## Against the dco and tdc benches

The README's dco figures (band 34, fine code 38, fine step 238 kHz at tt) come
from the dco bench with an ideal 100 µA tail reference and the earlier fine
unit. With the tail bias from `bias_beta` the tank runs at 3.6 mA, and 4.000 GHz
lies in band 32 at code 63 with 247 kHz a code. The README's tdc figures (step
8.65 ps, boundary 8.93 ps at tt) are from the TDC before the stop line's driver
was added to `spice/tdc.sp`; with it the boundary moves to −62.1 ps at the
ports, since stop now passes two reference buffers before the first stage. On
the earlier TDC this search bracketed T5 in −4.88 to −0.57 ps, T6 in 6.42 to
7.23 ps and T7 in 18.79 to 21.52 ps, inside the tdc bench's own brackets of
−3.8 to 1.2, 6.3 to 11.6 and 17.0 to 22.5 ps (its 5 ps sweep). Neither bench
has been rerun on today's netlists here.

## Findings

- The tank's 1/f³ corner, about 80 MHz at tt, is set by the flicker noise of
  `bias_beta`, which reaches the tail unfiltered through the 72.5 to 1 mirror
  (XMN3 to XM5). A low-pass filter on `vtail` (a large rppd in series before
  the tail gate's capacitance) or a smaller mirror ratio would lower it.
- The first conversion after the dividers start reads up to two codes high
  (code 6 where a conversion preceded by another reads 4, at tt). Each search
  run therefore starts with a warm-up conversion. In the loop the same holds
  for the first conversion after standby exit.
- The stages' sense-amplifier thresholds grow by about 2 ps a stage along the
  line, so the transitions near the lock point are about 11 ps apart at tt
  while the lines' delays differ by 9.2 ps a stage. The staircase is not
  uniform (T5 − T4 about 8 ps, T6 − T5 about 11 ps), and the boundary moves by
  up to 1 ps with the codes of the conversions before it.
- The mean fine gain of the neighbouring bands (128 and 158 kHz a code at tt,
  against 239 kHz in the lock band) shows a fine bank whose gain changes along
  its range in those bands; the measured points are in `blocks.json` of each
  run.

## CPU

CPU of every deck at tt, with one to four other runs on the machine:

| Deck | CPU (s) |
|---|---|
| survey codes | 13.3 |
| lock codes and temperature | 16.7 |
| ISF, 24 kicks, 2 tanks, 40 ns | 34.9 |
| noise, 16 points and the reference buffer | 19.0 |
| TDC, 5 runs, 19 counted and 4 warm-up conversions | 162.1 |
| total | 246 |

The extraction's budget is 4 CPU minutes a corner; tt is 6 s over it, and the
TDC search takes two thirds of it at about 8 s a conversion.
