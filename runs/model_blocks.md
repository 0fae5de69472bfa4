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

**TDC.** A first run converts at four offsets: one over 100 ps below the
range, then three 80 ps apart, so that the path delays of every corner leave
at least one inside the range or one on each side of it. Later runs bisect
the transitions to codes 4, 6 and 8 until their brackets are at most 8, 2.5
and 8 ps wide, in at most four runs. Each conversion is placed from the lags
at the stages' inputs and a threshold line fitted over the stage number. The line
places a transition a few ps to one side at some corners (low at tt, high at
ss), so a prediction within half the staircase's mean step of a bracket's end,
or outside it, steps in by half a step instead, and a bracket up to 8 ps wide
is cut at least a quarter from either end. Each later run starts with a
warm-up conversion 5 ps below its first target, which is not counted. A code
is read from 1.5 ns after the later of the start and stop edges, since a
stage decides only once both have passed it. The boundary is the middle of the
code 5 to 6 bracket and the step (T8 − T4)/4, as the tdc bench defines it,
known to within ±2 ps at worst. The tdc bench gives the range and the
saturation.

## Results

`PATH=$PWD/build/venv/bin:$PATH signoff sim signoff/rodclk.toml model --corner C --samples 0`
on 2026-12-22, one corner at a time, with the netlists of the working tree of
that day (F2 stop drivers in `spice/tdc.sp`, the fine fingers of one width,
the retiming on div4). Every figure is from the schematics.

| Figure | tt | ss | ff |
|---|---|---|---|
| lock band, fine code | 32, 63 | 40, 29 | 23, 87 |
| frequency at the lock code (GHz) | 4.00011 | 3.99996 | 4.00001 |
| fine gain at the lock code (kHz a code) | 246.7 | 211.3 | 294.5 |
| mean fine gain, band −1, band, band +1 (kHz a code) | 128.3, 238.7, 158.1 | 158.1, 210.3, 168.6 | 275.8, 278.2, 271.5 |
| band step below, above (MHz) | 15.49, 10.95 | 16.77, 12.11 | 9.22, 14.08 |
| temperature slope (ppm/K), 40 K step | −34.5 | −33.6 (to 65 °C) | −40.1 (to 0 °C) |
| swing (V, differential peak), DCO current (mA) | 0.986, 3.62 | 0.845, 2.98 | 1.070, 4.08 |
| ISF rms, mean (rad/fC into p) | 2.56e-4, 5.3e-5 | 2.80e-4, 3.9e-5 | 2.54e-4, 6.4e-5 |
| L(1 MHz), estimate (dBc/Hz) | −101.1 | −106.3 | −97.7 |
| a₂ (1/f² part), estimate | 0.962 | 1.235 | 0.786 |
| 1/f³ corner, estimate (MHz) | 80.4 | 17.9 | 216 |
| reference buffer jitter, estimate (fs rms) | 60.5 | 95.4 | 39.6 |
| TDC T4, T6, T8 (ps, DIV after REF at the ports) | −84.7, −62.0, −40.4 | −119.5, −89.1, −58.9 | −61.6, −46.7, −32.2 |
| half-widths of their brackets (ps) | 2.4, 0.6, 2.4 | 3.5, 0.8, 3.4 | 2.0, 0.4, 2.2 |
| TDC step (T8 − T4)/4 (ps) | 11.08 | 15.16 | 7.36 |
| conversions counted, runs | 13, 5 | 11, 4 | 11, 4 |
| CPU of the extraction (s) | 257 | 198 | 208 |

The tdc bench on the same netlists gives the boundary as −61.05, −83.41 and
−46.27 ps. At ss the extraction's −89.1 ps lies 5.7 ps away: conversions at
ss depend on the ones before them by several ps (−109.3 ps read code 4 after
a saturated conversion and −104.6 ps read code 4 while −102.9 ps read 5 after
others), so a boundary from one sequence of conversions carries that spread.

## Findings

- The DCO's temperature slope with `bias_beta` is −34 to −40 ppm/K, against
  −5 to −7 ppm/K from an ideal tail reference: the bias current rises by
  0.09 %/K and the tank's frequency falls as its swing grows
  (`runs/model.md`, temperature slope).
- The stop path through the two `tspc_div2` stages is slower than the start
  path through `ref_buffer` by 128 ps at tt and 190 ps at ss, so the port
  offsets of a conversion move by 60 ps between corners for one source
  offset.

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

CPU of every deck in the final runs, with two to six other runs on the
machine:

| Deck | tt | ss | ff |
|---|---|---|---|
| survey codes | 16.0 | 16.1 | 13.1 |
| lock codes and temperature | 22.1 | 17.7 | 17.1 |
| ISF, 24 kicks, 2 tanks, 40 ns | 44.0 | 46.3 | 43.7 |
| noise, 16 points and the reference buffer | 21.1 | 14.9 | 20.3 |
| TDC, first run (4 conversions) | 34.5 | 27.3 | 30.2 |
| TDC, later runs | 119.4 (4) | 76.1 (3) | 83.2 (3) |
| total | 257 | 198 | 208 |

With the model's 9 to 10 s of Python the bench takes 210 to 270 s of CPU a
corner. A TDC conversion costs 8 to 10 s, and the search's brackets for T4
and T8 are 8 ps wide to stay within that.
