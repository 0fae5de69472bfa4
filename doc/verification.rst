Verification
============

Every bench is a plain ngspice deck, or a script that runs such decks,
judged by ``signoff run signoff/rodclk.toml``. Benches load each block with
its next stage, drive clocks through a source resistance with real edges, and
run at the corners of the specification: tt (1.2 V, 27 °C), ss (1.14 V,
105 °C, resistors and capacitors wcs) and ff (1.26 V, −40 °C, bcs). Each run
uses one thread.

Benches
-------

.. list-table::
   :header-rows: 1

   * - Bench
     - Deck
     - Figures
   * - dco
     - ``benches/dco.sp``, ``benches/dco_banks.sp`` (mismatch samples),
       ``measure/dco.py``
     - f_low_ghz, f_high_ghz, cover_mhz, overlap_pct, fine_step_khz,
       slope_ppm_k, band_code, fine_code, kdco_khz
   * - tdc
     - ``benches/tdc.sp``, ``measure/tdc.py``
     - step_ps, range_ps, saturates, boundary_ps
   * - divider
     - ``benches/divider.sp``, ``measure/divider.py``
     - errors, glitches
   * - bias
     - ``benches/bias.sp``
     - started
   * - lock (tt)
     - ``benches/lock.sp``, ``benches/loop_harness.sp``, ``measure/lock.py``
     - locked, with the initial and final phase error, the settling cycle
       and the fitted TDC step

Drawn divider block
-------------------

``signoff run signoff/rodclk_divider.toml`` judges the drawn full-rate
divider block on its own: DRC with the kit's KLayout deck, LVS and the
extracted netlist of each of its three cells, and divider_drawn, the divider
bench on that netlist at every corner, with the undrawn ``tspc_div2`` stages
as their schematic. The layout comes from ``layout/divider.tcl``
(``make layout``), which writes the cells and the block into
``build/layout/``. The configuration takes every run's operating point from
2 ns of transient at 10 ps steps, because gmin and source stepping find none
for the extracted cells at tt. Its fault ``divider_well_tie`` leaves the
n-tap contacts out of the script, and LVS must find the PMOS bodies off
``vnw`` in all three cells.

TDC drivers
-----------

The tdc bench drives the TDC through the loop's own drivers, so that its code
boundaries are the loop's. Start is the output of a ``ref_buffer`` fed from a
50 Ω source with 100 ps edges and loaded by ``ref_retime``. Stop is the output
of the last two ``tspc_div2`` stages of the ripple counter, with their wire
loads, fed at four times the stop rate so that the stop edge moves 5 ps a
conversion. Offsets are taken at the TDC's ports, and ``boundary_ps`` is the
offset where the code first reaches 6. The driven edges need a 5 ps maximum
time step: with the simulator's own step control the offsets at the ports
came out up to 1.7 ps off a run capped at 2 ps. The bench also prints
``arrival_margin_ns``, the input delay of ``q`` in ``flow/constraint.sdc``
less the word's latest change after REF, so that the logic is never timed
with the word earlier than the TDC gives it (tdc_word_arrival).

Closed-loop lock
----------------

The lock bench runs every analog block on transistors with the loop logic's
SystemVerilog in ngspice's d_cosim, at 5 ps a time step (50 points a DCO
cycle) with the KLU solver. It is a relock from retained codes at typical:
the code register holds the preset codes (coarse 32, fine 67) and the filter
starts from them with the resume gears that the logic takes after standby
(``RESUME_GEARS=1``) on the first valid conversion, with DIV 50 ps late. The
run lasts 41 conversions. The gears last 121, so the whole run and its 16
cycles in lock fall in the first gear.

The deck starts in the state that standby leaves:

* The tank starts at its steady amplitude (0.97 V differential peak at
  typical, from a 60 ns run of the same deck with the logic held in reset)
  from half a DCO cycle of 17 mA across it, a source that is zero at the
  operating point. An initial condition on the tank nodes would set the
  coil's current to the tank voltage over its series loss, and the operating
  point then fails.
* The first reference edge clocks the logic's reset synchroniser and its
  conversion is not used. The second one, 8 ns later, is the first valid
  conversion. It is placed from the first DIV edge of the deck (8.3376 ns at
  typical, from a 30 ns run of the same deck on the schematics), less the tdc
  bench's ``boundary_ps`` at typical, the 50 ps error and the reference
  buffer's delay. Both figures are typed into ``benches/lock.sp``.

The closed-loop decks (lock and loop) hold the DCO's code register and
thermometer decoder in the cosim wrapper ``rtl/cosim/loop_cosim.sv``, which
loads on the falling edge of CKR as the kit register does. One kit inverter,
the register's output stage, drives each of the 24 bank lines, so the banks
see real edges. This removes the 536 transistors of the register and decoder,
which switch once a reference cycle but cost a device evaluation at every
iteration. The spur bench, and the dco bench at each corner, keep them on
transistors on the DCO supply. The dco bench's mismatch samples are judged on
the band overlap alone, so they run the tank of ``benches/dco_banks.sp``, with
one kit inverter on each bank line and the register and decoder as XSPICE
gates, at about a quarter of the CPU. A sample draws the same mismatch for
the tank and the bias as the register form, and its overlap moved by at most
0.7 % at tt (``runs/cpu.md``).

``measure/lock.py`` takes the phase of DIV against REF from the rising edges
of each reference cycle from the divider's first edge on, and the TDC code
4 ns after REF. It fits the TDC step and the boundary of codes 5 and 6 from
every unsaturated cycle, and prints ``locked = 1`` only if the lock flag is
set at the end and every one of the last 16 cycles lies within one fitted
step of that boundary with the code at 5 or 6. It also prints
``initial_error_ps``, which must lie within 50 ± 5 ps.

Closed loop at every corner
---------------------------

The loop bench runs the closed-loop deck of the lock bench at every corner,
with the presets, gains and TDC boundary that the block extraction gives at
that corner. A run from a phase error through the 121 conversions of the
resume gears and ten more in lock would take about 100 CPU minutes, so the
bench makes two runs:

* A step run from the preset codes, with the fine code centred on the deck's
  own frequency and DIV 50 ps late, through the first resume gear at a 5 ps
  time step until the lock flag and ten more cycles (at most 40). It gives
  ``settled``, ``sign_ok`` and ``model_error_pct`` against the model with the
  same gears from the same start.
* A run started in lock at the tracking gains, at a 2.5 ps time step, from
  the model's integrator fraction, delta-sigma accumulator, fine code and
  phase after the gears, mapped onto the deck's own lock code. Its last ten
  reference periods give ``count_ok``, ``dj_ps`` and ``power_mw``. The window's
  mean phase and mean code less the model's from the same state are the
  hand-over residual, and the bench fails above 1 ps or 0.5 code.

The check of the time step at 200 points a DCO cycle (schematic, tt) moved
``dj_ps`` by 0.8 % on the earlier single run (runs E and G). On the two-run
form, two runs in lock at 1.25 ps (runs T and U) read 8.1 % and 15.5 % above
the 2.5 ps run (run Q), with the
reference-period pattern within 1.3 % and hand-over residuals of −1.37 and
−1.13 ps, over the bench's 1 ps; twelve conversions do not let the hand-over
settle, so the check is not decided on that form (``runs/loop.md``).

Supply network
--------------

The closed-loop bench feeds the IP through one supply network
(``benches/supply.sp``), shared by every block, so that the TDC and the
retiming flop disturb the DCO as they will on the chip. Its values are the
integration limits of the IP.

.. list-table::
   :header-rows: 1

   * - Element
     - Value
   * - package resistance
     - 0.1 Ω
   * - package inductance
     - 0.5 nH
   * - on-die decoupling (cap_cmim)
     - 60 pF, 15 pF of it behind a damping resistor of about 2 Ω (rppd)
   * - grid resistance from the decoupling to the IP
     - 2 Ω

The loop and spur benches use the same network.

Bandwidth of the quantised loop
-------------------------------

In lock the TDC reads only codes 5 and 6, so the loop moves the phase by a
fixed amount each cycle, however small the error. A small reference
modulation is then followed far above the linear bandwidth, while a linear
step response still reads 2 MHz. The model must therefore measure bandwidth
and peaking on the quantised loop in lock, with a 1 to 2 ps reference
modulation swept in frequency, and the model does so with the 8-level
reference-delay dither that the logic subtracts (``doc/model.rst``). The
lock and loop decks carry the delay cell ``ref_dither`` ahead of the TDC's
start and the dithered logic, and the spur bench carries the cell and the
fine-code pattern of the dithered filter in lock.
