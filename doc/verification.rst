Verification
============

Every bench is a plain ngspice deck judged by ``signoff run
signoff/rodclk.toml``. Benches load each block with its next stage, drive
clocks through a source resistance with real edges, and run at the corners of
the specification: tt (1.2 V, 27 °C), ss (1.14 V, 105 °C, resistors and
capacitors wcs) and ff (1.26 V, −40 °C, bcs). Each run uses one thread.

Benches
-------

.. list-table::
   :header-rows: 1

   * - Bench
     - Deck
     - Figures
   * - dco
     - ``benches/dco.sp``, ``measure/dco.py``
     - f_low_ghz, f_high_ghz, cover_mhz, overlap_pct, fine_step_khz,
       slope_ppm_k, band_code, fine_code, kdco_khz
   * - tdc
     - ``benches/tdc.sp``, ``measure/tdc.py``
     - step_ps, range_ps, saturates
   * - divider
     - ``benches/divider.sp``, ``measure/divider.py``
     - errors, glitches
   * - bias
     - ``benches/bias.sp``
     - started
   * - lock (tt)
     - ``benches/lock.sp``, ``measure/lock.py``
     - locked, with the initial and final phase error, the settling cycle
       and the fitted TDC step

Closed-loop lock
----------------

The lock bench runs every analog block on transistors with the loop filter's
SystemVerilog in ngspice's d_cosim, 48 reference cycles from the preset codes
with a 50 ps phase error, at 5 ps a time step (50 points a DCO cycle). The
first reference edge is placed from a 14 ns start-up run of the same deck
(``bringup/compose.py``), because d_cosim cannot be rewound for a second
analysis in one deck. ``measure/lock.py`` takes the phase of DIV against REF
from the rising edges of each reference cycle and the TDC code 4 ns after
REF, fits the TDC step and the boundary of codes 5 and 6 from the settling
cycles, and prints ``locked = 1`` only if the lock flag is set at the end and
every one of the last 16 cycles lies within one fitted step of that boundary
with the code at 5 or 6.

The run took 98 CPU minutes and locked, so signoff stops it at its 30-minute
limit and the row is open. ``make lock`` runs the same deck to the end outside signoff
(``runs/bringup.md``, step 5).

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

The spur and loop benches must use the same network when they are built.

Bandwidth of the quantised loop
-------------------------------

In lock the TDC reads only codes 5 and 6, so the loop moves the phase by a
fixed amount each cycle, however small the error. A small reference
modulation is then followed far above the linear bandwidth, while a linear
step response still reads 2 MHz. The model must therefore measure bandwidth
and peaking on the quantised loop in lock, with device noise and a 1 to 2 ps
reference modulation swept in frequency, and the jitter and spur rows must
include a one-step reference-delay dither that linearises the TDC.
