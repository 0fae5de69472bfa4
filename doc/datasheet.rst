rodclk datasheet
================

rodclk is an all-digital PLL that clocks the fabric of a network switch chip on
IHP SG13G2. An LC DCO at 4.000 GHz is locked to a 125 MHz reference (N = 32)
by a 12-stage vernier TDC and a proportional-integral loop filter in
SystemVerilog. An E-TSPC divide-by-2/3 cell at the full DCO rate, retimed at
the DCO rate, gives the fabric 2.000 GHz or 1.333 GHz. The full-rate E-TSPC
cells run with forward body bias on their PMOS n-wells, which raises their
top frequency at the slow corner. In standby the DCO, the dividers and the TDC
are powered down while every code is kept, so the clock returns quickly after
idle periods.

The circuits use sg13_lv devices, rppd resistors and cap_cmim capacitors. The
IP operates from 1.2 V ± 5 % over a junction temperature of −40 to 105 °C.

Function
--------

.. code-block:: text

    ref_in ─► ref_buffer ─┬─► ref_dither ────────────► TDC start   12-stage vernier TDC ─► q[11:0]
                          └─► ref_retime (clock DIV4) ─► CKR        TDC stop ◄─┐              │
                                                         │                     │              ▼
    coil ── dco_core ─┬─► etspc_div2 ─DIV2─► tspc_div2 ×4 ─► DIV ───────────────┘   loop logic (REF)
     coarse bank ─────┤                                                              PI filter, lock
     fine bank ───────┘─► etspc_div23 ─► dco_retime ─► out_buffer ─► clk_out (200 fF)     │
           ▲ code register (sg13g2_dfrbp_1, loads on CKR falling) ◄── coarse[5:0], fine[6:0]┘
    bias_beta ─► DCO tail bias, vnw

The buffered reference (REF) starts the TDC through an 8-level delay dither,
and the DCO divided by 32 (DIV) stops it. The loop logic, clocked by REF,
turns the thermometer word into a phase error, subtracts the dither level and
runs the PI filter, whose fine code carries a first-order delta-sigma on the
integrator's fraction. The coarse code (6 bits, a switched cap_cmim bank) and
the fine code (7 bits, MOS varactors, 3 binary and 15 thermometer units) are
loaded into the code register on the falling edge of CKR, which is REF
retimed by DIV/4. After reset the logic powers the blocks up in order, finds
the coarse band by counting DIV edges, measures the loop gain through the
dither and sets the filter gains for a 2 MHz bandwidth, then opens the output.
The coil is a 1 nH pi model of Q 10 at 4 GHz (``spice/coil.sp``) and is not
drawn.

Ports
-----

Analog top
~~~~~~~~~~

``rodclk_analog`` (``spice/rodclk.sp``) holds every analog block. The code
register and its thermometer decoder (``dco`` in ``spice/dco.sp``, kit cells
on the DCO supply) sit between the logic's codes and the bank lines.

.. csv-table::
   :header: Port, Direction, Function
   :widths: 18, 10, 72

   ``ref_in``, in, "reference, 125 MHz, 0 V to VDD"
   ``clk_out``, out, "fabric clock, 2.000 GHz (``sel3`` = 0) or 1.333 GHz (``sel3`` = 1), into 200 fF"
   ``sel3``, in, "output ratio, 1 for divide by 3, synchronised inside ``etspc_div23``"
   ``bias_en``, in, "``bias_beta``, the DCO's tail bias"
   ``fbb_en``, in, "forward body bias: ``vnw`` from the ladder in ``bias_beta``, VDD when low"
   ``dco_en``, in, "``dco_tank``"
   ``div_en``, in, "``div32``, ``ref_retime`` and ``out_buffer``"
   ``tdc_en``, in, "``tdc``"
   ``out_en``, in, "``outdiv`` (``etspc_div23`` and ``dco_retime``), which starts and stops the output on a whole DCO cycle"
   ``ref``, out, "buffered reference (REF), to the logic's ``ref_clk``"
   ``div``, out, "DCO divided by 32 (DIV), to the logic's ``div_clk``"
   ``ckr``, out, "REF retimed by DIV/4, clock of the code register"
   "``c0`` to ``c5``", in, "coarse bank lines, a line high switches its unit off and raises the frequency"
   "``f0`` to ``f2``, ``t1`` to ``t15``", in, "fine bank lines, binary and thermometer, same sense"
   "``q0`` to ``q11``", out, "TDC thermometer word, to the logic's ``q[11:0]``"
   "``d0`` to ``d2``", in, "reference-delay dither level, from the logic's ``dither[2:0]``"
   "``vdd``, ``vss``", supply, "one 1.2 V domain for every block"

The code register takes ``fine[6:0]`` and ``coarse[5:0]`` and a reset, loads
on CKR falling and resets to the middle code (coarse 32, fine 64).

Each enable takes the logic's pin of the same name, which the standby bench
drives through a kit inverter. ``out_buffer`` takes ``div_en`` rather than ``out_en``, because its
gate acts at once and could cut a pulse, while ``div_en`` falls after the
output has stopped and rises before it opens. The reference buffer and
``ref_dither`` have no enable. The benches that hold every block on tie the
six enables together.

Loop logic
~~~~~~~~~~

``rodclk_ctrl`` (``rtl/rodclk_ctrl.sv``) runs on REF, DIV and the host's PCLK.
Every crossing goes through a two-flop synchroniser or a request and
acknowledge handshake.

.. csv-table::
   :header: Port, Direction, Function
   :widths: 30, 8, 62

   ``ref_clk``, in, "REF, 125 MHz"
   ``div_clk``, in, "DIV"
   ``rst_n``, in, "asynchronous reset, released on a REF rising edge"
   ``standby``, in, "standby request from the fabric, ORed with ``CONTROL.standby``"
   ``q[11:0]``, in, "TDC word, valid 1.55 ns after REF rises"
   "``pclk``, ``presetn``, ``psel``, ``penable``, ``pwrite``, ``paddr[7:0]``, ``pwdata[31:0]``", in, "APB completer inputs"
   "``prdata[31:0]``, ``pready``, ``pslverr``", out, "APB completer outputs, no wait states"
   "``coarse[5:0]``, ``fine[6:0]``", out, "DCO codes, updated on the REF rising edge"
   "``bias_en``, ``dco_en``, ``fbb_en``, ``div_en``, ``tdc_en``", out, "block enables, ``fbb_en`` equal to ``dco_en``, ``div_en`` rising on a REF rising edge and falling on a falling edge"
   ``dither[2:0]``, out, "dither level, moved on the REF falling edge"
   ``out_en``, out, "output enable for ``dco_retime``, changed on a REF rising edge"
   ``sel3``, out, "``CONTROL.sel3``"
   "``lock``, ``cal_fail``, ``ref_lost``", out, "status"

The constraints of the logic (``flow/constraint.sdc``) are REF at 8 ns, DIV
at 7 ns and PCLK at 10 ns, the three asynchronous, with the codes due 4.2 ns
before the next REF rising edge. The code register loads about 4.3 ns after
REF rises.

Registers
---------

The APB registers run on PCLK. Writes reach the REF domain, and status returns
from it, through a handshake that repeats without pause, so a read shows the
logic as it was a few reference cycles earlier. An access outside the map ends
with ``pslverr``.

.. csv-table::
   :header: Address, Name, Access, "Fields (reset value)"
   :widths: 8, 12, 12, 68

   0x00, CONTROL, "read, write", "[0] standby (0), [1] sel3 (0), [2] calibrate (write 1 to calibrate again, reads 0), [3] gain_override (0), [4] hop_enable (1), [5] dither_enable (1)"
   0x04, STATUS, read, "[0] lock, [1] cal_fail, [2] ref_lost, [3] in standby, [4] calibrated, [11:8] sequencer state"
   0x08, CODES, read, "[5:0] coarse, [14:8] fine"
   0x0C, GAINS, read, "[7:0] α in use (1/16 code a TDC step), [28:16] ρ in use (2⁻¹² code a step)"
   0x10, GAIN_SET, "read, write", "[7:0] α (22), [28:16] ρ (45), used while gain_override is set"
   0x14, BAND_STEPS, read, "[9:0] step to the band above, [25:16] to the band below, in 1/8 code, [30] above measured, [31] below measured"
   0x18, RESPONSE, read, "[15:0] gain normalisation response, signed"
   0x1C, FAULTS, "read, write 1 to clear", "[0] band search failed, [1] gain out of range, [2] reference lost, [3] lock lost, [4] DIV count slip, [5] band hop"

Sequencer states in STATUS are 0 reset, 1 bias, 2 DCO start, 3 dividers,
4 search, 5 gain, 6 track, 7 calibration failed, 8 to 11 standby entry,
12 standby and 13 to 15 standby exit. ``doc/logic.rst`` describes the
calibration, the gears and the lock detector in full.

Modes
-----

Normal operation
   After reset the sequencer, stepping on the REF falling edge, asserts
   ``bias_en`` for 8 cycles, then ``dco_en`` and ``fbb_en`` for 8 cycles of
   amplitude and well settling, then ``div_en`` and ``tdc_en``. It then
   searches the coarse band (a binary search over 512-cycle DIV counts, then
   settling in the band and both neighbours) and normalises the gain to
   Gα = 0.072 and Gρ = 0.0006. In the logic bench this took 10,826 to 15,673
   reference cycles at every corner, on the typed-in tank and on the band
   tables of the dco bench (run of 2026-12-25 around the model's plant,
   ``runs/calibration.md``). The
   output opens in the track state (``out_en``), and ``lock`` is set after 16
   cycles with the TDC code in 4 to 7. In tracking, a fine code held at an end
   of its range moves the band by the measured band step when
   ``CONTROL.hop_enable`` is set. If calibration fails, ``cal_fail`` is set,
   the loop is left open at coarse 32 and fine 64, and the output stays
   closed until ``CONTROL.calibrate`` or a reset.

Output ratio
   ``CONTROL.sel3`` selects divide by 2 (0, 2.000 GHz) or divide by 3 (1,
   1.333 GHz) and can be changed while the output runs. ``etspc_div23`` synchronises it
   to the DCO clock, and ``dco_retime`` takes the output a whole DCO period
   after its launch, so the change is free of runt pulses where the dividers
   work (the divider bench sweeps 60 changes over a DCO period, met at tt and
   ff, missed at ss, see Results). Every closed-loop bench runs at divide by 2.
   The divide-by-3 output was run only in the divider bench and in
   ``benches/output_supply.sp`` at tt (``runs/pattern.md``). No jitter or
   spur figure is measured at 1.333 GHz.

Standby
   Standby is requested by the ``standby`` pin or ``CONTROL.standby`` and is
   taken from the track state only. ``out_en`` falls first and
   ``dco_retime`` stops the output low after a whole cycle. The loop then
   opens and holds its integrator, and ``tdc_en``, ``div_en`` and ``dco_en``
   with ``fbb_en`` fall a cycle apart. ``bias_en`` stays on, and the codes
   stay in the logic and the code register. When the request is cleared,
   ``dco_en`` and ``fbb_en`` rise at the retained codes, ``div_en`` and
   ``tdc_en`` follow 8 cycles later, the loop closes with the stiffer resume
   gears and the output opens. The dividers start on REF's rising edge, so
   that the loop divider's first edge, which ripples straight through its
   stages, lands a ripple delay after REF. On transistors at tt (standby
   bench, run 2 of ``runs/standby.md``) the output stopped low after a whole
   pulse with no runt, the top drew 246.5 µA in standby with ``bias_beta``,
   the reference buffer and the dither still on, the codes were retained,
   and the loop was within one TDC step of the lock point 47 cycles after
   the first valid conversion, from a wake-up error of 997.3 ps, DIV late.
   The relock and relock_drift rows come from the model, which, like the
   logic bench, still takes the design review's wake-up estimate of
   100 ± 125 ps (see Open rows).

Forward body bias off
   ``vnw`` sits at three quarters of the supply (VDD − 0.30 V at 1.2 V) from
   a ladder in ``bias_beta`` while ``fbb_en`` is high, and returns to VDD
   when it falls. ``fbb_en`` equals ``dco_en``, so the bias is off in reset
   and standby and on whenever the DCO runs.
   There is no register bit to run the DCO with the bias off. The ladder
   settles with a time constant of about 21 ns at ss, an estimate that no
   bench has simulated, and the 8-cycle amplitude wait covers it. The
   full-rate dividers are not specified without forward body bias. A trial
   with their PMOS bodies tied to VDD, on earlier cells driven about VDD/2,
   made the fixed-drive run at ss fail with 50 wrong periods, where it passed
   without the change, and left tt without error (``runs/blocks.md``, "Fault
   divider_vnw").

Integration limits
------------------

Supply network
~~~~~~~~~~~~~~

The closed-loop, spur and output-pattern benches feed the whole IP from one
supply network (``benches/supply.sp``), shared by every block, so that the TDC
and the retiming flop disturb the DCO as they will on the chip. The corner's
supply voltage is applied at the package side. Only this network has been
simulated, and the network of the chip at the IP's ``vdd`` must be at least
as stiff.

.. csv-table::
   :header: Element, Value
   :widths: 60, 40

   package resistance, 0.1 Ω
   package inductance, 0.5 nH
   on-die decoupling (cap_cmim), "60 pF, 15 pF of it behind about 2 Ω of rppd"
   grid resistance from the decoupling to the IP, 2 Ω

The package inductance against the decoupling rings near 0.93 GHz, which the
reference edges excite (``runs/pattern.md``). Inside the IP, ``out_buffer``
has its own branch of about 19 Ω and 45 pF, while the output divider stays on
``vdd``.

Reference input
~~~~~~~~~~~~~~~

The lock, loop and spur benches drive ``ref_in`` with a 125 MHz square wave
from 0 V to VDD with 50 % duty, through 50 Ω with 100 ps edges, and the tdc
and dither benches use the same source impedance and edges. The source
carries no noise. The jitter row includes the reference buffer's own device noise (an estimate of
60.5, 95.4 and 39.6 fs rms at tt, ss and ff in the model bench runs of
2026-12-22, ``runs/model_blocks.md``), but no jitter of the reference
itself. No limit on the reference's own jitter has been derived. A missing
reference sets ``ref_lost`` after 16 DIV cycles without an edge, holds the
integrator and clears ``lock``. Relock on its return was run in the logic
bench only.

Output load
~~~~~~~~~~~

``clk_out`` drives a 200 fF spine load in every bench that holds the output
(dco, spur, lock and loop, and the output-path benches of
``runs/pattern.md``). No other load has been simulated.

Results
-------

The table gives every row at tt (1.2 V, 27 °C), ss (1.14 V, 105 °C, passives
wcs) and ff (1.26 V, −40 °C, passives bcs). The margin is the worst
corner's distance from the limit, negative where the row is missed. The run
column names the record that holds each run (all under ``runs/``). "CI 3c25eca"
is the clean-clone CI run of commit 3c25eca (``runs/cpu.md``), which made
every figure of ``signoff/rodclk.toml`` again; the figures of the rows that
cite it are that run's own, as given in ``README.md``. Rows marked (own) are
the project's rows beside the specification's. A blank cell is a corner at
which the row is not judged.

Schematic figures come from the xschem netlists with junction areas and
estimated wire loads. Model figures come from the phase-domain model on block
figures extracted from the schematics at the same corner. Jitter and phase
noise are estimates from simulated sensitivities and device noise, because
ngspice has no periodic noise analysis.

.. csv-table::
   :header: Row, Limit, tt, ss, ff, Margin, Run, From, State
   :widths: 16, 11, 8, 8, 8, 8, 21, 9, 11

   lock_typical, locked = 1, "1 (final error 5.18 ps)", , , , "lock.md, 2026-12-23 22:23 UTC", schematic, met
   lock_start (own), 45 to 55 ps, 53.39, , , 1.61 ps, same run, schematic, met
   lock_corners, settled = 1, 1, 1, 1, , "loop.md, runs Y, Z, AA", schematic, met
   lock_count, 1, 1, 1, 1, , "loop.md, runs Y, Z, AA", schematic, met
   lock_sign, 1, 1, 1, 1, , "loop.md, runs Y, Z, AA", schematic, met
   model_match, ≤ 20 %, 9.63, 10.74, 9.86, 9.26 %, "loop.md, runs Y, Z, AA", schematic and model, met
   det_jitter, ≤ 3 ps p-p, 2.650, 2.385, 1.587, 0.350 ps, "loop.md, runs Y, Z, AA", schematic, met
   power, ≤ 90 mW at tt, 6.13, (4.83), (7.30), 83.87 mW, "loop.md, runs Y, Z, AA", schematic, met
   power_stretch, ≤ 60 mW at tt, 6.13, , , 53.87 mW, "loop.md, run Y", schematic, met
   ref_spur, ≤ −40 dBc, −85.20, −87.42, −85.12, 45.12 dB, CI 3c25eca, schematic, met
   ref_spur_stretch, ≤ −45 dBc, −85.20, −87.42, −85.12, 40.12 dB, CI 3c25eca, schematic, met
   jitter, ≤ 1.5 ps rms, 0.706, 0.465, 0.895, 0.605 ps, "model.md, 2026-12-23 22:23 UTC", "model, estimate", met
   bandwidth, 1.6 to 2.4 MHz, 1.727, 1.788, 2.072, 0.127 MHz, same runs, model, met
   peaking, ≤ 1.0 dB, 0.518, 0.584, 0.626, 0.374 dB, same runs, model, met
   relock, ≤ 30 cycles, 16, 15, 10, 14 cycles, same runs, model, met
   relock_drift, ≤ 2.0 µs, 0.272, 0.208, 0.376, 1.624 µs, same runs, model, met
   dco_low, ≤ 3.9 GHz, 3.642, 3.536, 3.748, 0.152 GHz, "CI 3c25eca, blocks.md", schematic, met
   dco_high, ≥ 4.1 GHz, 4.454, 4.372, 4.532, 0.272 GHz, CI 3c25eca, schematic, met
   dco_cover, ≥ 0 MHz, 11.9, 6.0, 14.9, 6.0 MHz, CI 3c25eca, schematic, met
   dco_overlap, ≥ 25 %, 47.8, 35.3, 58.8, 10.3 %, CI 3c25eca, schematic, met
   dco_overlap_mismatch, "≥ 25 %, 5 samples", 47.5, , , 22.5 %, "blocks.md, 2026-12-23 21:21 UTC", schematic, met
   dco_fine_step, ≤ 500 kHz, 344.7, 273.0, 432.2, 67.8 kHz, CI 3c25eca, schematic, met
   tdc_step, ≤ 15 ps, 9.561, 13.192, 6.370, 1.808 ps, "blocks.md, 6 ns sweep cycle", schematic, met
   tdc_range, ≥ 60 ps, 114.7, 158.3, 76.4, 16.4 ps, same runs, schematic, met
   tdc_range_mismatch, "≥ 60 ps, 5 samples", 98.3, , , 38.3 ps, "blocks.md, 5 samples", schematic, met
   tdc_saturates, 1, 1, 1, 1, , "blocks.md, 6 ns sweep cycle", schematic, met
   tdc_word_arrival (own), ≥ 0 ns, 0.713, 0.224, 0.912, 0.224 ns, "blocks.md, word arrival", schematic, met
   divider_ratio, 0 errors, 0, 1119, 0, −1119, CI 3c25eca, schematic, missed at ss
   divider_glitch, 0 glitches, 0, 22, 0, −22, CI 3c25eca, schematic, missed at ss
   divider_supply_margin (own), ≥ 50 mV, 125, 0, 125, −50 mV, CI 3c25eca, schematic, missed at ss
   tank_load_balance (own), ≤ 10 %, 1.32, 4.96, 4.50, 5.04 %, "tank_load.md, both tank sides", schematic, met
   bias_start, 1, 1, 1, 1, , CI 3c25eca, schematic, met
   logic_bench, 0 failed cases, 0, , , , "calibration.md, run 4", RTL around the model, met
   logic_cases, ≥ 8 cases, 21, , , 13 cases, same run, RTL around the model, met
   logic_reset, 0 unknown outputs, 0, , , , same run, RTL, met
   divider_drawn, 0 errors, 36, 1055, 0, −1055, CI 8ebe063 (blocks.md), extracted layout, missed at tt and ss
   flow_violations, 0, 0, , , , "flow.md, runs F3 to F7", "routed logic, extracted", "met, outside CI"
   flow_slack_slow, "≥ 0 ns, 5 % derate", −1.553, , , −1.553 ns, "flow.md, run F7", "routed logic, extracted", missed
   flow_slack_fast, "≥ 0 ns, 5 % derate", 0.100, , , 0.100 ns, "flow.md, run F7", "routed logic, extracted", "met, outside CI"
   logic_power, ≤ 90 mW, 26.41, , , 63.59 mW, "flow.md, run F7", "routed logic, extracted", "met, outside CI"
   "power_total_mw (goal, power + logic_power)", ≤ 90 mW, 32.5, , , 57.5 mW, "loop.md run Y, flow.md run F7", "schematic, routed logic", "met, outside CI"

The flow rows take their own slow and fast libraries (1.08 V, 125 °C and
1.32 V, −40 °C), and their figures stand in the tt column. power at ss and ff
is given in parentheses, since its limit holds at tt only. The power rows
take the supply source's current over the last ten reference periods of the
run in lock, which covers the analog top, its bank-line drivers and the supply
network but not the logic. logic_power is the routed logic at the typical
library with every input toggling at a fifth of its clock's rate.

Open rows
~~~~~~~~~

Each of these stands in ``signoff/pending`` with its full reason.

divider_ratio, divider_glitch and divider_supply_margin at ss
   Driven at the tank's common mode (0.672 V at ss), the clock inverters of
   the full-rate cells, whose PMOS forward body bias makes the stronger
   device, leave the clock low for most of the period. Nine attempts are
   recorded in ``runs/blocks.md`` and none is kept. The cells already miss at
   a drive of 0.45 V a side, above the tank's 0.411 V at ss, so a larger
   swing alone cannot meet the rows. The best attempt (7, AC-coupled clock
   inputs) gave 18 wrong periods, 6 glitches and 0 mV of margin at ss, and
   was dropped because it gave 24 glitches at tt. At ss at −40 °C the
   full-rate dividers fail (1029 wrong periods at the ss drive, none correct
   at the reduced swing), so the loop does not lock there, and the dco bench
   finds no operating point.

divider_drawn at tt and ss
   The extracted block misses at ss as the schematic does. At tt all 36
   errors and 20 glitches are in the pair 30 mV above the common mode at the
   reduced swing, the same mechanism. It is met at ff with 125 mV of supply
   margin. The first drawing gave 1056 wrong periods at tt.

flow_slack_slow
   With each module synthesised for itself, the filter reshaped (the code
   formed after the rising edge, the TDC word counted beside the selection,
   the level taken through a selection) and the TDC word arriving 1.55 ns
   after REF, the routed block misses setup at the slow library by 1.553 ns
   (F7) to the register block's copy of the code, by 0.81 ns in the products
   that the filter captures on the falling edge (0.61 ns on the paths from
   ``q``) and by 0.60 ns to the ``fine`` port. The flow takes 89 to 133 CPU
   minutes, so it runs outside CI.

standby
   With the measured wake-up error of 997.3 ps the model gives relock from
   the wake-up in 47, 41 and 60 cycles and relock after drift in 0.400, 0.432
   and 0.960 µs at tt, ss and ff, but in a trial the logic bench failed 3 of
   its then 18 cases in calibration (``runs/standby.md``), whose cause was
   not found, so
   the model and the logic bench keep the estimate. Standby has run on
   transistors at tt only.

Checks not decided or not run
   The check that 200 points a DCO cycle move det_jitter by less than 10 % is
   met on the earlier single-run bench and not decided on the present
   two-run form (−27.3 % in run AB at tt). The drawn divider block is not yet
   simulated back in the loop, whose benches still take the schematics. At
   the corner crossings (``runs/crossings.md``) the divider misses at ff with
   wcs passives. In 50 mismatch samples at tt (``runs/mismatch.md``) the fine step
   exceeds 500 kHz in 6 samples (556.7 kHz at worst), and one tdc sample
   reads saturates 0 because its window ends one conversion past the range.

Further figures
~~~~~~~~~~~~~~~

The first six figures come from the dco bench with the dividers on the tank,
runs of 2026-12-23 from 17:59 UTC (``runs/blocks.md``, schematic). The
standby figures come from run 2 of the standby bench at tt
(``runs/standby.md``, schematic). The duty cycle and the jitter at
1.333 GHz have not been measured by any bench.

.. csv-table::
   :header: Figure, tt, ss, ff
   :widths: 52, 16, 16, 16

   mean fine step of the band that holds 4.000 GHz (kHz), 237.4, 209.0, 278.8
   supply pushing (MHz/V), −181.6, −156.1, −197.3
   temperature slope with the bias (ppm/K), −37.6, −34.0, −42.7
   "DCO supply current, dividers included (mA)", 5.05, 4.29, 5.81
   least single-ended swing (V peak to peak), 0.922, 0.711, 1.039
   tank common mode (V), 0.666, 0.672, 0.772
   ``clk_out`` duty cycle, not measured, not measured, not measured
   jitter at 1.333 GHz, not measured, not measured, not measured
   "standby current of the analog top (µA)", 246.5, not run, not run
   "wake-up phase error, DIV late (ps)", 997.3, not run, not run
   "standby exit to within one TDC step, from the first valid conversion (cycles)", 47, not run, not run

Plots
-----

.. figure:: tuning_curves.png

   Tuning curves of the DCO at tt (schematic), from one run of the dco bench
   on 2026-12-24 at commit a1fb78c, whose printed figures equal those of
   ``runs/blocks.md`` at tt. The curves are the bench's own tank fit
   (``measure/dco.py``) on its measured code segments, shown as dots, and
   4.000 GHz lies at band 32, fine code 77.3. The reset segment at band 32,
   code 64, which the fit leaves out, reads 203 ppm below the fit. The table
   ``runs/dco_tuning_tt.csv`` holds the data and the command of the run, and
   ``python3 doc/plot_tuning.py plot runs/dco_tuning_tt.csv
   doc/tuning_curves.png`` draws the plot.

.. figure:: lock_transient.png

   The whole loop on transistors relocking at tt (schematic), from bring-up
   step 5 (``runs/bringup.md``, ``python bringup/compose.py 5 gears``). This
   was the first closed-loop deck, with the kit code register on
   transistors, the earlier wake-up gears and a start 87 ps late, so it shows
   how the loop pulls in, not the present lock bench. The present bench's
   figures are in lock_typical and lock_start.

.. figure:: phase_noise.png

   Phase noise at 2.000 GHz by source at tt, an estimate from simulated
   sensitivities and device noise, drawn by the model bench in CI 3c25eca
   (0.706 ps rms from 10 kHz to 20 MHz).

.. figure:: divider_layout.png

   The drawn full-rate divider block (``layout/divider.tcl``, drawing 2 of
   ``runs/blocks.md``), drawn by ``layout/plot.py`` (``make plot``) and last
   written at commit 8ebe063. The layout script's Magic output at commit
   a1fb78c was compared with that of 8ebe063 and is the same.

Area
----

.. csv-table::
   :header: Part, Area, Source
   :widths: 40, 25, 35

   "full-rate divider block (``etspc_div2``, ``etspc_div23``, ``dco_retime``)", "576 µm² (77.43 × 7.44 µm)", "drawing 2, ``runs/blocks.md``, DRC and LVS clean"
   "of which ``etspc_div2``, ``etspc_div23``, ``dco_retime``", "110.5, 278.3, 187.3 µm²", same drawing
   loop logic (``rodclk_ctrl``), "232,620 µm² of cells (18,412 cells)", "synthesis of the logic of run F7, ``runs/flow.md``"

The logic was placed at 30 % utilisation in run F7, and its routed block
area is not recorded. The DCO core and banks, the coil, the TDC, the
``tspc_div2`` ripple stages, the reference buffer, dither and retiming flop,
the bias block, the output buffer and the code register are not drawn, so
the area of the IP as a whole is not known.
