Loop logic
==========

The loop logic is synchronous to the buffered reference (REF, 125 MHz). The
part built now is the loop filter with its gear shift and the lock detector,
wrapped for ngspice's d_cosim so that it acts during the transistor runs. The
sequencer, band search, gain normalisation, edge counter, reference monitor,
register block and standby control are described below as they must be built.
They are listed in ``signoff/pending``.

Timing of one reference cycle
-----------------------------

Time zero is the rising edge of REF. The vernier TDC converts the delay of the
divided clock (DIV) and its code is stable from about 0.6 ns.

.. list-table::
   :header-rows: 1

   * - Time
     - Event
   * - 0
     - REF rises, the TDC converts
   * - +0.6 ns
     - TDC code stable
   * - +4 ns (REF falls)
     - α·e and ρ·e captured, formed from the stable code
   * - +8 ns (REF rises)
     - integrator adds and clamps, the output code updates
   * - +12.3 ns (CKR falls)
     - the code register at the DCO loads the code

The error is e = tdc − 5.5, so it is never zero and the loop locks on the
boundary between codes 5 and 6. The loop latency is 1.5 reference cycles.

Loop filter
-----------

The fine code is the sum of the proportional term α·e, the integer part of the
integrator and the carry of a first-order delta-sigma modulator on the
integrator's 12 fractional bits. The modulator runs at the reference rate and
drives the fine LSB, so the average code can sit between integer codes and the
loop does not limit-cycle across a whole TDC bin. The coarse code is held at its
preset.

.. list-table::
   :header-rows: 1

   * - Mode
     - α
     - ρ
     - Integrator
   * - first 40 cycles after start
     - ×4
     - ×16
     - adds
   * - next 60 cycles
     - ×2
     - ×4
     - adds
   * - tracking
     - ×1
     - ×1
     - adds
   * - TDC saturated (code 0 or 12)
     - ×4
     - —
     - held

Lock is declared after 16 cycles in a row with the TDC code in 4 to 7. It is
cleared after 16 saturated cycles in a row, and the loop then returns to
boosted tracking, never to band search.

Rules for the parts not built yet
---------------------------------

Frequency steering while saturated
   The integrator is held while the TDC is saturated, so the proportional path
   alone can correct at most 4 × α × 5.5 codes. A frequency error left by band
   search or by a temperature change in standby can exceed that, and the phase
   then slides through the TDC range for ever. While the TDC stays saturated,
   or the edge counter shows a slip, the integrator must be steered from the
   DIV count against REF. A band is accepted only after the TDC has left
   saturation and the integrator has settled.

Edge counter crossing
   In lock DIV rises about 10 ps after REF, so a Gray count sampled on the
   rising edge of REF changes within the skew of the two clock trees. The DIV
   count must be captured on the falling edge of REF, about 4 ns from any DIV
   edge, before it is synchronised. A logic case must sweep the DIV-to-REF skew
   through zero with jitter and see no false slip.

Band steps for hops
   Calibration must settle the loop in both neighbouring bands of the chosen
   one, store both band steps as differences of settled integrators, and return
   to the chosen band. A hop in service then always uses a measured step. A
   logic case must hop after a first-band success.

Sequencer
   reset, bias, DCO start, band search, gain normalisation, tracking, with
   standby entry and exit and a calibration failure that parks the loop at the
   middle code.
