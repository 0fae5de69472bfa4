# rodclk

rodclk is an all-digital PLL for the fabric clock of a network switch chip on
IHP SG13G2. An LC DCO at 4.000 GHz is locked to a 125 MHz reference (N = 32)
through a 12-stage vernier TDC and a proportional-integral loop filter in
SystemVerilog. An E-TSPC divide-by-2/3 cell at the full DCO rate gives the
fabric 2.000 GHz or 1.333 GHz. The full-rate E-TSPC cells run with forward body
bias on their PMOS n-wells (`vnw` = VDD − 0.30 V from the bias block), to
raise their top frequency at the slow corner. Supply is 1.2 V ± 5 %, junction
temperature −40 to 105 °C, devices sg13_lv with rppd and cap_cmim.

```
 ref_in ─► ref_buffer ─┬─────────────────────────► TDC start   12-stage vernier TDC ─► q[11:0]
                       └─► ref_retime (clock DIV4) ─► CKR        TDC stop ◄─┐              │
                                                      │                     │              ▼
 coil ── dco_core ─┬─► etspc_div2 ─DIV2─► tspc_div2 ×4 ─► DIV ───────────────┘   loop logic (REF)
  coarse bank ─────┤                                                              PI filter, lock
  fine bank ───────┘─► etspc_div23 ─► dco_retime ─► out_buffer ─► clk_out (200 fF)     │
        ▲ code register (sg13g2_dfrbp_1, loads on CKR falling) ◄── coarse[5:0], fine[6:0]┘
 bias_beta ─► DCO tail bias, vnw
```

## Results

Figures at the three corners of the specification: tt (1.2 V, 27 °C), ss
(1.14 V, 105 °C) and ff (1.26 V, −40 °C). Every transistor figure comes from
the schematics (no layout is drawn yet). The run column names the bench, and
each bench's runs, commands and CPU are recorded in `runs/`: `runs/blocks.md`
(dco, tdc, divider), `runs/lock.md`, `runs/model.md`, `runs/loop.md` and
`runs/spur.md`, of 2026-12-22 and 2026-12-23 on the working trees that
they name. Figures of the model bench are from the phase-domain model on block
figures extracted from the schematics at that corner, and jitter is an
estimate from simulated sensitivities and device noise. `signoff run` in CI
makes every figure again.

| Row | Limit | tt | ss | ff | Run | From | State |
|---|---|---|---|---|---|---|---|
| lock_typical | locked = 1 | 1, final error 4.72 ps | | | lock | schematic | met |
| lock_start (own row) | 50 ± 5 ps | 52.27 | | | lock | schematic | met |
| lock_corners | settled = 1 | 1 | 1 | 1 | loop | schematic | met |
| lock_count | 1 | 1 | 1 | 1 | loop | schematic | met |
| lock_sign | 1 | 1 | 1 | 1 | loop | schematic | met |
| model_match | ≤ 20 % | 10.48 | 8.32 | 10.90 | loop (`runs/loop.md`, runs W, X, V) | schematic and model | met |
| det_jitter | ≤ 3 ps | 2.620 | 2.577 | 2.085 | loop (runs W, X, V) | schematic | met |
| power | ≤ 90 mW at tt | 6.13 | 4.83 | 7.30 | loop (runs W, X, V) | schematic | met |
| power_stretch | ≤ 60 mW at tt | 6.13 | | | loop (run W) | schematic | met |
| ref_spur | ≤ −40 dBc | −84.00 | −84.15 | −81.34 | spur | schematic | met |
| ref_spur_stretch | ≤ −45 dBc | −84.00 | −84.15 | −81.34 | spur | schematic | met |
| jitter | ≤ 1.5 ps | 0.722 | 0.484 | 0.953 | model | model | met (estimate) |
| bandwidth | 1.6 to 2.4 MHz | 1.759 | 2.293 | 2.085 | model | model | met |
| peaking | ≤ 1.0 dB | 0.454 | 0.591 | 0.674 | model | model | met |
| relock | ≤ 30 cycles | 15 | 14 | 10 | model | model | met |
| relock_drift | ≤ 2.0 µs | 0.288 | 0.328 | 0.816 | model | model | met |
| dco_low | ≤ 3.9 GHz | 3.645 | 3.539 | 3.752 | dco | schematic | met |
| dco_high | ≥ 4.1 GHz | 4.459 | 4.374 | 4.538 | dco | schematic | met |
| dco_cover | ≥ 0 MHz | 14.3 | 8.6 | 11.1 | dco | schematic | met |
| dco_overlap | ≥ 25 % | 47.3 | 35.0 | 58.4 | dco | schematic | met |
| dco_overlap_mismatch | ≥ 25 %, 5 samples | 47.1 at worst | | | dco, `--samples 5`, bank-inverter form (`runs/cpu.md`) | schematic | met |
| dco_fine_step | ≤ 500 kHz | 356.0 | 271.1 | 438.0 | dco | schematic | met |
| tdc_step | ≤ 15 ps | 9.561 | 13.192 | 6.370 | tdc | schematic | met |
| tdc_range | ≥ 60 ps | 114.7 | 158.3 | 76.5 | tdc | schematic | met |
| tdc_range_mismatch | ≥ 60 ps, 5 samples | 98.3 at worst | | | tdc, `--samples 5` | schematic | met |
| tdc_saturates | 1 | 1 | 1 | 1 | tdc | schematic | met |
| divider_ratio | 0 errors | 0 | 165 | 0 | divider | schematic | missed at ss, reduced swing |
| divider_glitch | 0 glitches | 0 | 2 | 0 | divider | schematic | missed at ss, reduced swing |
| bias_start | 1 | 1 | 1 | 1 | bias | schematic | met |
| logic_bench | 0 failed cases | 0 | | | logic | RTL around the model | met |
| logic_cases | ≥ 8 cases | 17 | | | logic | RTL around the model | met |
| logic_reset | 0 unknown outputs | 0 | | | logic | RTL | met |
| flow_violations, flow_slack_slow, flow_slack_fast, logic_power | | | | | | | open: the flow is not built |

The 200-point check of dj_ps (schematic, tt) is recorded in `runs/loop.md`: 0.8 % on the earlier single run
(runs E and G), and on the two-run form +8.1 % and +15.5 % (runs T and U against run Q), whose hand-overs
missed the bench's 1 ps, so there it is not decided. The dco bench also
prints the design review's figures (F3, F4, F12): least single-ended swing
0.932, 0.726 and 1.048 V peak to peak, largest fine step over the mean
1.13, 1.04 and 1.14, and supply pushing −176, −150 and −193 MHz/V at tt, ss
and ff. The TDC's boundary of codes 5 and 6, driven through the loop's own
drivers, lies at −61.01 ps (DIV before REF) at tt, −83.31 ps at ss and
−46.25 ps at ff. The divider's misses at ss are at the reduced swing of the
design review's F6 (0.29 V a side); at the fixed drive every corner is clean.

At typical 4.000 GHz lies in coarse band 32 at fine code 67.4 in the lock
deck, with a fine step of 239 kHz.

![lock transient](doc/lock_typical.png)

The whole loop on transistors (schematic, typical, lock bench, `runs/lock.md` attempt 12), with the
reference dither ahead of the TDC's start, relocks from its retained codes
with DIV 52.27 ps late through the first of the resume gears that the logic
takes after standby, lies within one TDC step of the lock point from cycle 14,
and raises its lock flag at the 29th of 42 reference edges. The loop bench
runs the same loop at every corner in the two-run form of the design review's
F8, because a run through the 121 conversions of the resume gears would take
about 100 CPU minutes a corner: a step run through the first gear from the
codes and gains that calibration gives there, and a run started in lock at
the tracking gains from the model's filter state after the gears
(`runs/loop.md`). The spur bench holds the dither cell and the fine-code
pattern that the dithered filter produces in lock. The phase noise by source at typical, an
estimate from the model, is in `doc/phase_noise.png`.

![phase noise at typical](doc/phase_noise.png)

The CPU of every bench is in `runs/cpu.md`, the design review in
`doc/design_review.rst`, the design failures in `doc/failures.rst`, and the
open items with their reasons in `signoff/pending`.

`signoff` (the machine's sign-off command, `signoff help`) is a tool this
project needs: it runs the benches at every corner and judges each figure
against the specification's limits in `signoff/rodclk.limits.toml`. Only a run
whose last line reads SIGNOFF PASS is signed off. The project stands at
SIGNOFF OPEN: every figure not yet met, and every part not built yet, is listed
with its reason in `signoff/pending`.

## Use

On a fresh machine of this project's kind (ngspice, xschem, Icarus Verilog,
Yosys, the IHP SG13G2 PDK under `$PDK_ROOT` and `signoff` installed), two
commands do all the set-up:

```
make lock    # builds netlists and the logic, runs the lock bench at typical (about 17 to 21 CPU minutes), prints the results table
make test    # builds, runs pytest, then signoff run on each configuration in signoff/
```

`make bringup` repeats the bring-up of the loop from behavioural blocks
(`runs/bringup.md`). `.ci/run` installs what CI needs and calls `make test`.

## Contents

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells, one block a schematic |
| `spice/` | hand-written levels above the leaf cells: DCO tank with its banks, and with its code register and decoder, coil, loop divider, output divider, TDC, analog top |
| `rtl/` | loop logic (`rodclk_ctrl`: filter, lock detector, sequencer, band search, gain normalisation, edge counter, frequency steering, reference monitor, registers) and the d_cosim wrappers, which also hold the DCO's code register in the closed-loop decks |
| `model/` | phase-domain model, its block extraction and the `model` and `loop` benches |
| `benches/` | ngspice decks of the signoff benches and the closed-loop harness |
| `measure/` | measurement scripts of the benches |
| `bringup/` | behavioural blocks and the script of the loop bring-up |
| `tests/` | pytest cases, RTL benches and their inputs |
| `signoff/` | signoff configuration, locked limits and the pending list |
| `runs/` | recorded runs of every bench, attempts at hard rows, CPU times |
| `doc/` | logic, model, verification, design review, design failures, plots |
