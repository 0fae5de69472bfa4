# rodclk

rodclk is an all-digital PLL for the fabric clock of a network switch chip on
IHP SG13G2. An LC DCO at 4.000 GHz is locked to a 125 MHz reference (N = 32)
through a 12-stage vernier TDC and a proportional-integral loop filter in
SystemVerilog. An E-TSPC divide-by-2/3 cell at the full DCO rate gives the
fabric 2.000 GHz or 1.333 GHz. The full-rate E-TSPC cells run with forward body
bias on their PMOS n-wells (`vnw` = VDD − 0.30 V from the bias block), which
raises their top frequency at the slow corner. Supply is 1.2 V ± 5 %, junction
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

RESULTS_TABLE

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
make lock    # builds netlists and the logic, runs the typical lock, prints the results table
make test    # builds, runs pytest, then signoff run on each configuration in signoff/
```

`make bringup` repeats the bring-up of the loop from behavioural blocks
(`runs/bringup.md`). `.ci/run` installs what CI needs and calls `make test`.

## Contents

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells, one block a schematic |
| `spice/` | hand-written levels above the leaf cells: DCO with banks and code register, coil, loop divider, output divider, TDC, analog top |
| `rtl/` | loop filter, lock detector and the d_cosim wrapper |
| `benches/` | ngspice decks of the signoff benches and the closed-loop harness |
| `measure/` | measurement scripts run after the decks |
| `bringup/` | behavioural blocks and the script of the loop bring-up |
| `tests/` | pytest cases, RTL benches and their inputs |
| `signoff/` | signoff configuration, locked limits and the pending list |
| `runs/` | recorded runs: bring-up, CPU times |
| `doc/` | logic, verification, design review, design failures |
