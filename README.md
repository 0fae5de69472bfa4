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
                       └─► ref_retime (clock DIV2) ─► CKR        TDC stop ◄─┐              │
                                                      │                     │              ▼
 coil ── dco_core ─┬─► etspc_div2 ─DIV2─► tspc_div2 ×4 ─► DIV ───────────────┘   loop logic (REF)
  coarse bank ─────┤                                                              PI filter, lock
  fine bank ───────┘─► etspc_div23 ─► dco_retime ─► out_buffer ─► clk_out (200 fF)     │
        ▲ code register (sg13g2_dfrbp_1, loads on CKR falling) ◄── coarse[5:0], fine[6:0]┘
 bias_beta ─► DCO tail bias, vnw
```

## Results

Figures at the three corners of the specification: tt (1.2 V, 27 °C), ss
(1.14 V, 105 °C) and ff (1.26 V, −40 °C). Every figure comes from the
schematics (no layout is drawn yet), from `signoff sim signoff/rodclk.toml
BENCH --corner C --samples 0` on 2026-12-21 (dco, divider, bias) and
2026-12-22 (tdc, lock) unless the run column says otherwise. `signoff run` in CI makes them again on every landing.

| Row | Limit | tt | ss | ff | Run | State |
|---|---|---|---|---|---|---|
| dco_low | ≤ 3.9 GHz | 3.629 | 3.522 | 3.738 | dco | met |
| dco_high | ≥ 4.1 GHz | 4.437 | 4.351 | 4.520 | dco | met |
| dco_cover | ≥ 0 MHz | 9.0 | 10.9 | 15.5 | dco | met |
| dco_overlap | ≥ 25 % | 47.1 | 35.5 | 58.2 | dco | met |
| dco_overlap_mismatch | ≥ 25 %, 5 samples | 46.1 to 47.8 | | | dco, `--samples 5` at tt | met |
| dco_fine_step | ≤ 500 kHz | 347.8 | 329.1 | 481.0 | dco | met |
| tdc_step | ≤ 15 ps | 8.65 | 12.28 | 5.93 | tdc | met |
| tdc_range | ≥ 60 ps | 103.8 | 147.3 | 71.2 | tdc | met |
| tdc_range_mismatch | ≥ 60 ps, 5 samples | 64.0 to 103.8 | | | tdc, `--samples 5` at tt | met |
| tdc_saturates | 1 | 1 | 1 | 1 | tdc | met |
| divider_ratio | 0 errors | 0 | 0 | 0 | divider | met |
| divider_glitch | 0 glitches | 0 | 0 | 0 | divider | met |
| bias_start | 1 | 1 | 1 | 1 | bias | met |
| lock_typical | locked = 1 | 1, final error 4.95 ps | | | lock (`make lock`), 806 CPU s | met |
| lock_start (own row) | 50 ± 5 ps | 48.6 | | | lock | met |
| ref_spur, jitter, bandwidth, peaking, relock, relock_drift | | | | | | open: the spur bench and the model are not built |
| lock_corners, lock_count, lock_sign, model_match, det_jitter, power | | | | | | open: the loop bench is not built |
| logic and flow rows | | | | | | open: the logic bench and the flow are not built |

At typical 4.000 GHz lies in coarse band 34 at fine code 38, with a fine step
of 238 kHz. The TDC's boundary of codes 5 and 6, driven through the loop's own
drivers, lies at 8.93 ps (DIV after REF) at typical, 14.61 ps at ss and
2.32 ps at ff.

![lock transient](doc/lock_typical.png)

The whole loop on transistors (schematic, typical, lock bench) relocks from its
retained codes with DIV 48.6 ps late at the tracking gains, lies within one TDC
step of the lock point from cycle 14 and sets its lock flag at cycle 24 of 32.
The attempts at this row are in `runs/lock.md`, the loop bring-up from
behavioural blocks in `runs/bringup.md`, the CPU of every bench in
`runs/cpu.md`, and the design review in `doc/design_review.rst`. The TDC's
slow stop edge and the retiming flop's margin in lock are open design findings
(`doc/failures.rst`, `signoff/pending`).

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
make lock    # builds netlists and the logic, runs the lock bench at typical (about 14 CPU minutes), prints the results table
make test    # builds, runs pytest, then signoff run on each configuration in signoff/
```

`make bringup` repeats the bring-up of the loop from behavioural blocks
(`runs/bringup.md`). `.ci/run` installs what CI needs and calls `make test`.

## Contents

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells, one block a schematic |
| `spice/` | hand-written levels above the leaf cells: DCO tank with its banks, and with its code register and decoder, coil, loop divider, output divider, TDC, analog top |
| `rtl/` | loop filter, lock detector and the d_cosim wrapper, which also holds the DCO's code register in the closed-loop decks |
| `benches/` | ngspice decks of the signoff benches and the closed-loop harness |
| `measure/` | measurement scripts run after the decks |
| `bringup/` | behavioural blocks and the script of the loop bring-up |
| `tests/` | pytest cases, RTL benches and their inputs |
| `signoff/` | signoff configuration, locked limits and the pending list |
| `runs/` | recorded runs: bring-up, lock attempts, CPU times |
| `doc/` | logic, verification, design review, design failures |
