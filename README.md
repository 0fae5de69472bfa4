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
(1.14 V, 105 °C) and ff (1.26 V, −40 °C). Every transistor figure of
`signoff/rodclk.toml` comes from the schematics; divider_drawn, in
`signoff/rodclk_divider.toml`, comes from the extracted layout of the
full-rate divider block. The run column names the bench, and
each bench's runs, commands and CPU are recorded in `runs/`: `runs/blocks.md`
(dco, tdc, divider), `runs/lock.md`, `runs/model.md`, `runs/loop.md` and
`runs/spur.md`, of 2026-12-22 and 2026-12-23 on the working trees that
they name. Figures of the model bench are from the phase-domain model on block
figures extracted from the schematics at that corner, and jitter is an
estimate from simulated sensitivities and device noise. `signoff run` in CI
makes every figure again.

| Row | Limit | tt | ss | ff | Run | From | State |
|---|---|---|---|---|---|---|---|
| lock_typical | locked = 1 | 1, final error 5.18 ps | | | lock (`runs/lock.md`, run of 22:23 UTC) | schematic | met |
| lock_start (own row) | 50 ± 5 ps | 53.39 | | | lock (the same run) | schematic | met |
| lock_corners | settled = 1 | 1 | 1 | 1 | loop (`runs/loop.md`, runs Y, Z, AA) | schematic | met |
| lock_count | 1 | 1 | 1 | 1 | loop (runs Y, Z, AA) | schematic | met |
| lock_sign | 1 | 1 | 1 | 1 | loop (runs Y, Z, AA) | schematic | met |
| model_match | ≤ 20 % | 9.63 | 10.74 | 9.86 | loop (runs Y, Z, AA) | schematic and model | met |
| det_jitter | ≤ 3 ps | 2.650 | 2.385 | 1.587 | loop (runs Y, Z, AA) | schematic | met |
| power | ≤ 90 mW at tt | 6.13 | 4.83 | 7.30 | loop (runs Y, Z, AA) | schematic | met |
| power_stretch | ≤ 60 mW at tt | 6.13 | | | loop (run Y) | schematic | met |
| ref_spur | ≤ −40 dBc | −85.20 | −87.42 | −85.12 | spur (CI run of commit 3c25eca) | schematic | met |
| ref_spur_stretch | ≤ −45 dBc | −85.20 | −87.42 | −85.12 | spur (the same run) | schematic | met |
| jitter | ≤ 1.5 ps | 0.706 | 0.465 | 0.895 | model (`runs/model.md`, Gα = 0.072) | model | met (estimate) |
| bandwidth | 1.6 to 2.4 MHz | 1.727 | 1.788 | 2.072 | model (the same runs) | model | met |
| peaking | ≤ 1.0 dB | 0.518 | 0.584 | 0.626 | model | model | met |
| relock | ≤ 30 cycles | 16 | 15 | 10 | model | model | met |
| relock_drift | ≤ 2.0 µs | 0.272 | 0.208 | 0.376 | model | model | met |
| dco_low | ≤ 3.9 GHz | 3.642 | 3.536 | 3.748 | dco (CI run of commit 3c25eca; `runs/blocks.md`) | schematic | met |
| dco_high | ≥ 4.1 GHz | 4.454 | 4.372 | 4.532 | dco (the same run) | schematic | met |
| dco_cover | ≥ 0 MHz | 11.9 | 6.0 | 14.9 | dco (the same run) | schematic | met |
| dco_overlap | ≥ 25 % | 47.8 | 35.3 | 58.8 | dco (the same run) | schematic | met |
| dco_overlap_mismatch | ≥ 25 %, 5 samples | 47.5 at worst | | | dco, `--samples 5`, bank-inverter form (`runs/blocks.md`) | schematic | met |
| dco_fine_step | ≤ 500 kHz | 344.7 | 273.0 | 432.2 | dco (the same run) | schematic | met |
| tdc_step | ≤ 15 ps | 9.561 | 13.192 | 6.370 | tdc | schematic | met |
| tdc_range | ≥ 60 ps | 114.7 | 158.3 | 76.4 | tdc | schematic | met |
| tdc_range_mismatch | ≥ 60 ps, 5 samples | 98.3 at worst | | | tdc, `--samples 5` | schematic | met |
| tdc_saturates | 1 | 1 | 1 | 1 | tdc | schematic | met |
| tdc_word_arrival (own row) | ≥ 0 ns | 0.713 | 0.224 | 0.912 | tdc (`runs/blocks.md`, "Word arrival") | schematic | met |
| divider_ratio | 0 errors | 0 | 1119 | 0 | divider at the tank's common mode (CI run of commit 3c25eca; `runs/blocks.md`) | schematic | missed at ss |
| divider_glitch | 0 glitches | 0 | 22 | 0 | divider (the same run) | schematic | missed at ss |
| divider_supply_margin (own row) | ≥ 50 mV | 125 | 0 | 125 | divider (the same run) | schematic | missed at ss |
| tank_load_balance (own row) | ≤ 10 % | 1.32 | 4.96 | 4.50 | tank_load (`runs/tank_load.md`) | schematic | met |
| bias_start | 1 | 1 | 1 | 1 | bias | schematic | met |
| logic_bench | 0 failed cases | 0 | | | logic (`runs/calibration.md`, run 4) | RTL around the model | met |
| logic_cases | ≥ 8 cases | 21 | | | logic (the same run) | RTL around the model | met |
| logic_reset | 0 unknown outputs | 0 | | | logic (the same run) | RTL | met |
| divider_drawn (`rodclk_divider`) | 0 errors | 36 | 1055 | 0 | divider on the drawn block (CI run of commit 8ebe063; `runs/blocks.md`, "Drawn divider block") | extracted layout | missed at tt and ss |
| flow_violations | 0 | 0 | | | `make flow`, outside CI (`runs/flow.md`, runs F3 to F7) | routed logic, extracted | met, not in CI |
| flow_slack_slow | ≥ 0 ns, 5 % derate | −1.553 | | | `make flow` (run F7, the TDC word at 1.55 ns) | routed logic, extracted | missed |
| flow_slack_fast | ≥ 0 ns, 5 % derate | 0.100 | | | `make flow` (run F7) | routed logic, extracted | met, not in CI |
| logic_power | ≤ 90 mW | 26.41 | | | `make flow` (run F7), inputs at a fifth of their clocks | routed logic, extracted | met, not in CI |

The 200-point check of dj_ps (schematic, tt) is recorded in `runs/loop.md`: 0.8 % on the earlier single run
(runs E and G). On the two-run form it is not decided: run AB (`make sweep_loop`) reads −27.3 % against the
CI runs' 2.650 ps, and runs T and U read +8.1 % and +15.5 % against their own tree's run Q, because a window
of twelve conversions holds the state that the run in lock starts from.
Fifty mismatch samples at tt (`make sweep_dco sweep_tdc`, `runs/mismatch.md`, schematic) give an overlap of
46.25 % and a TDC range of 98.33 ps at worst, so both mismatch rows hold at 50 samples. The fine step exceeds
500 kHz in 6 of the 50 dco samples (556.7 kHz at worst), where dco_fine_step is judged without mismatch, and
one tdc sample ends its window with a single conversion past the range, so its saturates reads 0.
The corner crossings are in `runs/crossings.md`. The dco bench also
prints the design review's figures (F3, F4, F12) with the dividers on the
tank: least single-ended swing 0.922, 0.711 and 1.039 V peak to peak, largest
fine step over the mean 1.09, 1.07 and 1.18, and supply pushing −182, −156
and −197 MHz/V at tt, ss and ff. Its common mode and that common mode's
slope with the supply (0.666, 0.672 and 0.772 V; 0.668, 0.645 and 0.722) are
where the divider bench drives the cells. The TDC's boundary of codes 5 and 6, driven through the loop's own
drivers, lies at −61.01 ps (DIV before REF) at tt, −83.31 ps at ss and
−46.25 ps at ff. Driven at the tank's common mode, the full-rate dividers
miss at ss at both the fixed drive and the reduced swing, and have no supply
margin there (`runs/blocks.md`, nine attempts). They also fail at ss at
−40 °C (1029 wrong periods at the ss drive, none correct at the reduced swing,
`runs/crossings.md`), so the loop does not lock there.

The logic bench also calibrates from reset on the band table that the dco
bench measured at each corner (`tests/cases/dco_bands_*.txt`, written by
`measure/dco.py bands`), whose binary coarse bank steps by up to 66 fine
codes at tt and 82 at ss. It ends in band 32 at fine code 77.1, band 39 at
98.7 and band 24 at 53.7 at tt, ss and ff, in 13,873, 15,673 and 12,065 cycles
(`runs/calibration.md`, run 4, model).

`make standby` takes the whole loop on transistors at tt, with the sequencer
and the filter in d_cosim, from lock into standby and back (`runs/standby.md`,
run 2, schematic). The output stops low after a whole pulse with no runt, the
enables fall in order, the top draws 246.5 µA in standby, the codes are
retained, and after the dividers restart on REF's rising edge DIV is
997.3 ps late, from which the loop is within one TDC step of the lock point
after 47 cycles. The model and the logic bench still take the design
review's wake-up estimate of 100 ps (`signoff/pending`, standby).

The full-rate divider block (`etspc_div2`, `etspc_div23`, `dco_retime`) is
drawn by `layout/divider.tcl` (`make layout`) as one row of 77.43 × 7.44 µm
(576 µm²: 110.5, 278.3 and 187.3 µm² for the three cells), with one n-well
carrying `vnw` under every forward-biased PMOS. It passes DRC and LVS, and
signoff simulates its extracted netlist in the divider bench of
`signoff/rodclk_divider.toml`. There it divides without error at ff with
125 mV of supply margin, and misses at ss as the schematic does and at tt in
the pair 30 mV above the tank's common mode at the reduced swing. The loop's
benches still take the schematics of these cells: in a trial at ss with the
drawn cells the output divider stopped in the loop (`runs/blocks.md`).

![divider block](doc/divider_layout.png)

The clean-clone CI run of commit 3c25eca (`runs/cpu.md`) made every figure
of the table again and matched the runs named, apart from the dco rows at ss
and ff, whose dividers are now enabled after the operating point, and the
divider's glitches and tt margin, where the runs of `runs/blocks.md` took an
earlier common mode; the table gives that run's figures for those rows and for
the spur, whose dividers now sit on both tank sides.

At typical the lock deck's retained codes are coarse band 33 and fine code
50, within half a megahertz of 4.000 GHz (`runs/lock.md`).

![lock transient](doc/lock_typical.png)

The whole loop on transistors (schematic, typical, lock bench, `runs/lock.md`), with the
reference dither ahead of the TDC's start, relocks from its retained codes
with DIV 53.39 ps late through the first of the resume gears that the logic
takes after standby, and lies within one TDC step of the lock point from
cycle 15 (the run of 22:23 UTC in `runs/lock.md`; the plot is of attempt 6). The loop bench
runs the same loop at every corner in the two-run form of the design review's
F8, because a run through the 121 conversions of the resume gears would take
about 100 CPU minutes a corner: a step run through the first gear from the
codes and gains that calibration gives there, and a run started in lock at
the tracking gains from the model's filter state after the gears
(`runs/loop.md`). The spur bench holds the dither cell and the fine-code
pattern that the dithered filter produces in lock. The phase noise by source at typical, an
estimate from the model on figures extracted from the schematics, is in `doc/phase_noise.png`, the
plot that the model bench drew at tt in the CI run of commit 3c25eca.

![phase noise at typical](doc/phase_noise.png)

The CPU of every bench is in `runs/cpu.md`, the design review in
`doc/design_review.rst`, the design failures in `doc/failures.rst`, and the
open items with their reasons in `signoff/pending`.

`signoff` (the machine's sign-off command, `signoff help`) is a tool this
project needs: it runs the benches at every corner and judges each figure
against the specification's limits in `signoff/rodclk.limits.toml` and, for
the drawn divider block, `signoff/rodclk_divider.limits.toml`. Only a run
whose last line reads SIGNOFF PASS is signed off. The project stands at
SIGNOFF OPEN: every figure not yet met, and every part not built yet, is listed
with its reason in `signoff/pending`.

## Use

On a fresh machine of this project's kind (ngspice, xschem, Icarus Verilog,
Yosys, Magic, Netgen, KLayout, the IHP SG13G2 PDK under `$PDK_ROOT` and `signoff` installed), two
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
| `layout/` | the Magic script that draws the full-rate divider block, and the script of its picture (`make plot`) |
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
| `doc/datasheet.rst` | datasheet: ports, registers, modes, integration limits, results at every corner, area |
