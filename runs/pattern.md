# Reference-rate pattern of clk_out

In lock, the rising edges of clk_out carry a pattern that repeats every
reference period and makes up most of det_jitter at every corner. It is the
delay of the output path (etspc_div23 and dco_retime in outdiv, then
out_buffer) moving with the shared vdd. The supply rings at the package
resonance near 0.93 GHz after the reference-rate blocks switch, and the ring,
sampled by clk_out every 500 ps, alternates in sign from edge to edge. Figures
here are from the schematic (transistor-level ngspice runs).

## Where the pattern comes from

The waveforms of the CI loop runs of 2026-12-22 whose `loop.json` reads
dj_ps 2.894, 4.651 and 2.314 (`loop.dat` at tt, ss and ff, the closed loop on
transistors, 2.5 ps maximum step) were read over the window of
`measure/loop.py` (the last ten reference periods, 160 rising edges of
clk_out). Each clk_out edge is timed against its time-interval error and
against the last differential tank crossing before it (the path's delay, taken
modulo a tank period). Each reference period's own mean is taken out and the
rest averaged by edge position after REF.

| corner | dj_ps | pattern of TIE, peak to peak | pattern of path delay | spread of the delay at one position | tank crossings against an ideal clock |
|---|---|---|---|---|---|
| tt | 2.894 | 2.65 ps | 2.65 ps | 0.10 ps at most | 0.47 ps |
| ss | 4.651 | 2.63 ps | 2.63 ps | 0.66 ps at most | 2.20 ps |
| ff | 2.314 | 2.30 ps | 2.30 ps | 0.02 ps at most | 0.05 ps |

The pattern of the path's delay is the pattern of clk_out to within 0.02 ps
at every corner, while the tank's own edges carry none of it. By edge after
REF the delay moves by (ps):

| corner | first clk_out edge after REF | edges 1 to 8 |
|---|---|---|
| tt | 404 ps | +1.51 −1.14 +0.54 −0.34 −0.27 +0.22 −0.65 +0.50 |
| ss | 17 ps | +0.12 +1.32 −1.23 −0.67 +0.84 −1.31 +1.24 −1.05 |
| ff | 491 ps | +1.17 −1.13 +0.90 −0.95 +0.64 −0.74 +0.41 −0.39 |

The sign alternates from edge to edge and decays over about 4 ns, which is a
ring near 1 GHz that starts at REF. The supply current `i(vsupply)`, folded
over the reference period, has the same ring: at tt its minima fall 0.55,
1.63 and 2.70 ns after the window's REF edge (a 1.07 ns period, 0.93 GHz, the
package's 0.5 nH against the 60 pF of decoupling in benches/supply.sp), with
about 2 mA peak to peak at tt and 3.3 mA at ff. No TDC code changes in the
window at tt or ff (one change of q5 at ss), so the ring comes from blocks
that switch at every reference edge whatever the code, not from a bank line.
Which of them (the reference buffer, the TDC's start and stop lines,
ref_retime, div32's last stages) excites it most was not separated. A smaller
alternation of 0.2 to 0.3 ps stays through the rest of the period at tt,
where v(vdd) in the diagnostic bench dips every 1.0 ns, the period of div32's
second stage. CKR and the IP's own vdd are not saved in
`loop.dat`; the diagnostic bench below saves v(vdd).

## Supply sensitivity of the output path

benches/output_supply.sp drives outdiv and out_buffer (with bias_beta for the
well) from an ideal sine tank at the corner's common mode and swing (from
`loop.dat`), loads clk_out with the 200 fF spine and steps the ideal vdd by
+10 mV at 3 ns. The delay from the tank's crossing to clk_out is compared
before and after the step:

```
cd measure && python3 pattern.py step FOLDER /tmp/ci/build/signoff/rodclk/spec/loop/CORNER COMMON SWING 0.01 VDD
```


| corner | common mode, swing of p | delay change for +10 mV | sensitivity | CPU |
|---|---|---|---|---|
| tt | 0.686 V, 0.484 V | −6.35 ps | 0.64 ps/mV | 16 s |
| ss | 0.642 V, 0.411 V | −4.84 ps | 0.48 ps/mV | 11 s |
| ff | 0.743 V, 0.534 V | −4.46 ps | 0.45 ps/mV | 12 s |

At ss the path is not linear. A step of +1 mV reads 0.37 ps/mV, and one of
−10 mV shortens the delay by 2.9 ps after three disturbed edges, where a
linear path would lengthen it.

With the well held at its own operating point the figure at tt is 0.68 ps/mV,
so the source supply of the path's own stages carries nearly all of it. The
tank's common mode, which moves with vdd in the top, is held in this deck.

In the diagnostic bench at tt the pattern of clk_out follows v(vdd) averaged
over the 100 ps before each edge with a correlation of −1.00 and a slope of
−0.53 ps/mV (5.3 mV peak to peak of that average), and out_buffer holds
1.66 ps of the pattern, outdiv 1.21 ps. At ss the same fit gives −1.0 ps/mV
(correlation −0.90), with 1.69 ps in out_buffer and 1.31 ps in outdiv.

## Supply margin of the output divider at ss

The same short deck at ss with vdd 20 mV low from the start (1.12 V), or a
step of −20 mV or −30 mV, stops clk_out within two edges (ideal tank at
4.000 GHz, 0.411 V swing). With −10 mV it runs, after three disturbed edges.
The output divider therefore has less than 20 mV of supply margin at ss and
4 GHz in this deck, and no mend may lower its supply.

## Diagnostic bench

benches/output_pattern.sp is the closed-loop harness with the bank lines held
at one corner's lock codes (the coarse preset and the fine code used, from the
run's `loop.json`) in place of the logic, so the DCO runs free while the
reference buffer, TDC, ref_retime and div32 switch at the reference rate. REF
is placed so that it reaches the TDC the lock point after DIV. The supply is
benches/supply.sp. `measure/pattern.py` writes the stimulus, runs ngspice and
measures the pattern over the last three of four reference periods:

```
PATH=$PWD/build/venv/bin:$PATH
cd measure && python3 pattern.py FOLDER /tmp/ci/build/signoff/rodclk/spec/loop/CORNER 3 VDD
```

A 2 ns run took 8.0 s of transient (18.5 s with the operating point), and a
corner's run 220 s.

| corner | pattern here | pattern in the loop run | difference | v(vdd) peak to peak | CPU |
|---|---|---|---|---|---|
| tt | 2.82 ps | 2.65 ps | +6 % | 18.8 mV | 223 s |
| ss | 2.16 ps | 2.63 ps | −18 % | 13.9 mV | 219 s |
| ff | 1.87 ps | 2.30 ps | −19 % | 21.7 mV | 251 s |

The shape at tt follows the loop's edge by edge (+1.50 −1.32 +0.69 −0.51,
against +1.51 −1.14 +0.54 −0.34). At ss the bench's first clk_out edge falls
118 ps after REF against 17 ps in the loop, and its pattern matches the loop's
one edge later (+1.04 −0.68 −0.73 +0.61 −1.12 +1.01, against +1.32 −1.23
−0.67 +0.84 −1.31 +1.24), so the ring is sampled at another phase there. The
tank's own edges carry 0.02 ps of pattern in the bench at both corners.

## Attempts

Each attempt is a change of spice/rodclk.sp in a copy of the tree, run with
the command above at the corner. The branch resistor is the kit's rppd
(about 19 Ω at w=20u l=1.2u, about 7 Ω at w=40u l=0.8u), the capacitor the
kit's cap_cmim at w=100u l=100u (about 15 pF each). Both are inside
rodclk_analog, after the grid of benches/supply.sp.

| attempt | change | tt pattern | ss pattern | CPU tt, ss |
|---|---|---|---|---|
| 0 | none | 2.82 ps | 2.16 ps | 223 s, 219 s |
| 1 | outdiv and out_buffer on one branch, 19 Ω and 45 pF | 0.53 ps | clk_out stops (8 of 48 edges) | 228 s, 221 s and a failed operating point |
| 2 | as 1 with 30 pF | 0.64 ps | not run | 304 s |
| 3 | out_buffer alone on the branch of 1, outdiv on vdd | 1.34 ps | 1.72 ps | 226 s, 227 s |
| 4 | out_buffer on the branch of 1, outdiv on its own branch of 7 Ω and 45 pF | 0.69 ps | 2.37 ps | 294 s, 264 s |
| 5 | as 3 with 30 pF | 1.48 ps | 2.09 ps | 244 s, 246 s |
| 6 | 45 pF from vdd to vss inside rodclk_analog, no branch | 2.03 ps | no operating point (KLU, and KLU with SPARSE's supply nodes) | 179 s, 10 s |
| 7 | 3 and 6 together | 1.17 ps | 1.89 ps | 198 s, 245 s |
| 8 | outdiv's well on its own node, fed from vnw through 10 kΩ (rppd w=0.5u l=20u) and tied to vdd by 1 pF | not run | 2.15 ps | 246 s at ss |
| 9 | 7 and 8 together | not run | 1.88 ps | 238 s at ss |

Attempt 1 cuts the pattern by 5.3 at tt, but its 1.26 mA (0.49 mA in outdiv,
0.77 mA in out_buffer at tt) drops about 24 mV across the resistor, and at ss
the output divider then stops, as the margin above predicts. Attempt 4 keeps
the divider's drop near 3 mV, which helps at tt and makes ss worse, since the
divider's delay at ss is already close to its limit. Attempt 3 keeps outdiv on
vdd and removes only the buffer's share.

Attempt 6 halves the ring on the supply with no drop (v(vdd) 18.8 to 6.9 mV
peak to peak at tt, the core 8.5 to 3.9 mV), because the grid's 2 Ω damps the
package resonance through the new capacitor, but it takes only 28 % off the
pattern at tt. In attempt 7 at ss v(vdd) rings by 3.1 mV peak to peak and the
pattern still reads 1.89 ps, which only the steeper slope of the fit at ss
(−1.0 ps/mV) accounts for. Attempts 8 and 9 move the ss pattern by 0.01 ps,
so the shared well of the two dividers carries none of it.

The ss figures move by about 0.4 ps with the phase at which clk_out samples
the ring (attempts 3 and 5), which the three periods of this bench do not
average out. Where KLU found no operating point, the supply nodes were held
for it: at vdd in attempts 1, 2, 4 (tt), 5 and 7 (tt), an earlier form of the
script, and at SPARSE's operating point in attempt 7 (ss), as the script
stands. Their CPU includes the failed first try. The window starts 16 ns after
the hold is released.

In benches/output_supply.sp at nominal vdd, the divider's state settles
162 ps (rising) and 127 ps (falling) before the flop's internal clock rises at
tt, and 146 ps and 77 ps before it at ss. The falling edge at ss is the
tightest of the four; which stage fails first at a lower supply was not
traced.

## Proposed mend

Attempt 3: out_buffer on its own branch of rodclk_analog, fed from vdd through
a kit rppd of about 19 Ω (w=20u l=1.2u) and decoupled by a kit cap_cmim of
3 × 100 µm × 100 µm (about 45 pF) to vss. The divider, the enable and the
buffer's gate are unchanged, so /2 and /3 and the low clk_out in standby
stay as they were. It adds two passive instances and no transistor to the
closed-loop deck (tests/test_device_budget.py passes), about 0.03 mm² of
MIM capacitor, and about 11 µW lost in the resistor (15 mV at 0.77 mA). It
halves the pattern at tt (2.82 to 1.34 ps), takes 0.4 ps off it at ss
(2.16 to 1.72 ps) and 0.1 ps at ff (1.87 to 1.74 ps, 258 s), in the
diagnostic bench. At ff the divider holds most of the pattern (1.5 ps of it
against 0.5 ps in the buffer). At ss, det_jitter also holds the
loop's own wander in the window (2.2 ps of tank movement in the CI run), so
this mend alone does not bring ss under 3 ps.

Attempt 1, with the divider on the branch too, takes the pattern to 0.53 ps at
tt and would be the mend once the output divider has some 30 mV of supply
margin at ss. Until then, the divider's share (1.2 to 1.3 ps) stays.

## Not done

The mend has not been run in the closed loop (25 CPU minutes a corner), nor in
the lock bench, which also holds rodclk_analog. /3 and standby were checked
only at tt in benches/output_supply.sp with the branch added by hand (ideal
tank): clk_out runs at 750 ps with sel3 high and 500 ps with it low, and stays
at 0 V once en falls, with vdd_buffer 9 to 14 mV below vdd. Less delay in the
output path was not tried, because the divider cells and dco_retime were being
changed at the same time. The resistance and capacitance are from the kit's
sheet figures, not measured.

Every run above used the analog top before `ref_dither` was placed ahead of
the TDC's start. The diagnostic bench now holds the cell's level lines at
level 0, so that it matches the top's ports; it has not been run in that form,
and REF is still placed for the top without the cell.
