Loop logic
==========

The loop logic, ``rodclk_ctrl``, is synchronous to the buffered reference
(REF, 125 MHz). It holds the loop filter, the lock detector, the start-up
sequencer with band search and gain normalisation, frequency steering, standby
control and an APB register block. Two further clocks enter it. The divided
clock (DIV) runs the edge counter and the reference monitor, and the host's
PCLK runs the registers. Each crossing goes through a two-flop synchroniser or
a request and acknowledge handshake. No flop of the logic runs on the output
clock, because a flop of the standard cell library cannot close a 500 ps
period at the slow corner. The output enable is registered on REF instead, and
``dco_retime`` starts and stops the output with its own DCO-rate flop.

The closed-loop transistor decks run a smaller top, ``loop_control``, through
ngspice's d_cosim (``rtl/cosim/loop_cosim.sv``). It holds the loop filter and
the lock detector with fixed gains and preset codes, and gives exactly the
codes of the previous revision for the same TDC words.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``ref_clk``
     - in
     - buffered reference, 125 MHz
   * - ``div_clk``
     - in
     - DCO divided by 32 (DIV)
   * - ``rst_n``
     - in
     - asynchronous reset, released on a REF rising edge
   * - ``standby``
     - in
     - standby request from the fabric, ORed with the register bit
   * - ``q[11:0]``
     - in
     - TDC thermometer word
   * - ``pclk``, ``presetn``, ``psel``, ``penable``, ``pwrite``, ``paddr[7:0]``, ``pwdata[31:0]``
     - in
     - APB requester side
   * - ``prdata[31:0]``, ``pready``, ``pslverr``
     - out
     - APB completer side, no wait states
   * - ``coarse[5:0]``, ``fine[6:0]``
     - out
     - DCO codes, updated on the REF rising edge, loaded by the code register on CKR falling
   * - ``bias_en``, ``dco_en``, ``div_en``, ``fbb_en``, ``tdc_en``
     - out
     - block enables (``fbb_en`` sets ``vnw`` below VDD and follows ``dco_en``)
   * - ``dither[2:0]``
     - out
     - reference-delay dither level
   * - ``out_en``
     - out
     - output enable for ``dco_retime``, changed on a REF rising edge
   * - ``sel3``
     - out
     - output divider ratio, 1 for divide by 3
   * - ``lock``, ``cal_fail``, ``ref_lost``
     - out
     - status

Timing of one reference cycle
-----------------------------

Time zero is the rising edge of REF. The vernier TDC converts the delay of DIV
and its code holds until the next conversion.

.. list-table::
   :header-rows: 1

   * - Time
     - Event
   * - 0
     - REF rises, the TDC converts
   * - +1.55 ns
     - TDC code stable at the latest (the tdc bench's settle_ns on the schematic is 0.84, 1.33 and 0.64 ns at tt, ss and ff in ``runs/blocks.md``, and 1.50 ns at ss and −40 °C in ``runs/crossings.md``)
   * - +4 ns (REF falls)
     - α·e and ρ·e captured, formed from the stable code; the DIV count captured
   * - +8 ns (REF rises)
     - integrator adds and clamps, the output codes update
   * - +12.3 ns (CKR falls)
     - the code register at the DCO loads both codes

The error is e = tdc − 5.5, so it is never zero and the loop locks on the
boundary between codes 5 and 6. The loop latency is 1.5 reference cycles. The
products for every TDC code are formed from α, ρ and the gear, which are
registered on the falling edge, so the TDC code only selects one of them. The
clamp of the integrator for every code is decided in the first half cycle, and
the half cycle after the falling edge holds the integrator add alone. The coarse
code is registered on the rising edge beside the fine code, so that both are
steady for 6 ns around CKR falling.

Loop filter
-----------

The fine code is the sum of the proportional term α·e, the integer part of the
integrator and the carry of a first-order delta-sigma modulator on the
integrator's 16 fractional bits. The modulator runs at the reference rate and
drives the fine LSB, so the average code can sit between integer codes. A
reference-delay dither of 8 levels (``dither[2:0]``, bit-reversed count
0, 4, 2, 6, 1, 5, 3, 7, moved on the falling edge of REF) delays REF at the
TDC's start, and the filter subtracts it: e = tdc − 6 + level/8. α·e is not
rounded and joins the delta-sigma with its fraction. α is in 1/16 code a TDC
step and ρ in 2⁻¹² code a step. Both come from gain normalisation. With
``CONTROL.dither_enable`` cleared the level rests at 4, where e = tdc − 5.5.
``loop_control`` keeps the rounded filter without dither by default
(parameters ``LEVELS``, ``ALPHA_BITS``, ``PROPORTIONAL_FRACTION``).

.. list-table::
   :header-rows: 1

   * - Mode
     - α
     - ρ
     - Integrator
   * - first 40 cycles after a band load or hop
     - ×2
     - ×8
     - adds
   * - next 60 cycles
     - ×1
     - ×2
     - adds
   * - first 60 cycles after a resume from retained codes
     - ×4 (×8 when saturated)
     - ×32
     - adds
   * - next 60 cycles after a resume
     - ×1 (×8 when saturated)
     - ×2
     - adds
   * - tracking
     - ×1
     - ×1
     - adds
   * - TDC saturated (code 0 or 12)
     - ×4
     - —
     - held
   * - steering
     - as above
     - —
     - adds the steering step
   * - open (gain normalisation, standby)
     - offset code in its place
     - —
     - held

The two gear schedules (lengths, shifts and the saturated α of each) are
parameters of ``pi_filter`` and ``rodclk_ctrl``, with the values above as
defaults of ``rodclk_ctrl`` (``loop_control`` keeps ×4 and ×16, then ×2 and
×4, and never takes the resume gears), because the phase-domain model chooses
them. The gears restart whenever the loop closes. A band of calibration or a
hop takes the first schedule. Standby exit and the reference's return resume
from retained codes that may carry the drift of the pause, so they take the
stiffer resume schedule, whose α×8 at a saturated conversion holds the 22 to
25 codes of a 40 °C drift (model bench on the schematic block figures,
``runs/model.md``). A load sets the integrator and clears the delta-sigma accumulator.

Lock detection
--------------

Lock is declared after 16 cycles in a row with the TDC code in 4 to 7. It is
cleared on a cycle slip (the TDC jumping between 0 and 12, or a DIV count other
than one in a reference cycle) or after 16 saturated cycles in a row, and the
loop then returns to boosted tracking, never to band search. A 50 ps phase step
at the ff TDC step saturates the TDC for a few cycles and keeps lock. During a
band hop loss of lock is masked for 64 cycles. Lock is cleared in standby,
during calibration when the loop closes in a new band, and while the reference
is lost. The ``lock`` pin also reads 0 as soon as ``ref_lost`` is set, before
the REF domain can see it.

Start-up and calibration
------------------------

The sequencer starts after reset and steps on the falling edge of REF.

.. list-table::
   :header-rows: 1

   * - State
     - Action
     - Leaves after
   * - BIAS
     - ``bias_en``
     - 8 cycles
   * - DCO_START
     - ``dco_en``, ``fbb_en``
     - 8 cycles, for the tank's amplitude and the well bias
   * - DIVIDERS
     - ``div_en``, ``tdc_en``
     - 5 cycles
   * - SEARCH
     - band search, centring and both band steps
     - done, or ``cal_fail``
   * - GAIN
     - gain normalisation
     - done, or ``cal_fail``
   * - TRACK
     - normalised gains, output open, band hops allowed
     - standby or a calibration request
   * - CAL_FAIL
     - ``cal_fail``, loop open at coarse 32 and fine 64, output closed
     - a calibration request or reset

Calibration from reset to tracking in lock took 10,826 to 15,673 reference
cycles in the logic bench at every corner, on the typed-in tank and on the
band tables that the dco bench measured.

Band search
   A binary search sets the coarse code from its MSB with the fine code at 64.
   Each step waits 4 cycles, then counts DIV edges over 512 reference cycles and
   keeps the bit when the count is 512 or less. The loop then closes in the
   chosen band at the calibration gains (α = 22/16, ρ = 45) from fine code 64.
   A band settles once the TDC has left saturation, lock is set, the gears
   have ended and the integrator then holds within one code over 128 cycles
   with no saturated code. A band that settles with its fine code in 32 to 95
   is accepted. Above 95 or below 32 the loop moves one band up or down and
   settles again. The binary coarse bank's steps reach 66 codes at tt and
   82 codes at ss at its carries, more than that window, so when the band
   that would be tried next is the one just left and it settled, the one of
   the two whose code lies nearer 64 is accepted, returning to the other from
   its settled code. A band whose integrator stays within one code of an end
   for 64 cycles, with a DIV count slip showing the DCO beyond that end,
   cannot hold 4.000 GHz and also moves the band, as does an integrator at an
   end when 4,096 cycles have passed. The slip is needed because after
   closing far from the lock phase the integrator can overshoot to an end
   while the phase returns. A band that settles with no further band to try
   is accepted. Calibration fails when a pinned band's next band is the one
   just left and that one was pinned too, when a pinned band would move past
   band 0 or 63 or has used the four moves, when a band taken on its settled
   code pins, and after 4,096 cycles in a band that neither settles nor stays
   at an end.

Band steps
   The loop then settles in the band above and in the band below, starting
   each from the accepted integrator less or plus 51 codes, and returns to the
   accepted band. Each band step is the difference of the settled integrators,
   kept with 13 fractional bits. A neighbour whose 4.000 GHz code lies outside
   0 to 127 cannot settle. Its integrator is then held at an end of the range,
   and the step measured on the other side is used for both. When neither
   settles, 51 codes is kept, and ``BAND_STEPS`` shows which steps were
   measured.

Band hops
   In tracking, an integrator at 124 codes or more (3 or less) for 16 cycles
   moves the band up (down) and offsets the integrator by the measured step of
   that side. The step just crossed then stands for both sides. Hops are
   enabled by ``CONTROL.hop_enable``.

Gain normalisation
   With the loop locked in the accepted band and the dither running, 128
   patterns are run. Each opens the loop, shifts the phase by up to 15 cycles
   of 1/4 code (up for 16 patterns, then down), and applies offsets of
   +1/2, −1/2, −1/2 and +1/2 code for one dither rotation (8 cycles) each. The
   loop then closes for 8 cycles. The response is the dithered error in 1/16
   step of conversions 3 to 34 after the first offset, summed with weight −1
   for the first 16 and +1 for the rest. For the detector's gain G/r (r the
   dither step against an eighth of the TDC step) it is 2048 × G/r × 1/2 per
   pattern, whatever part of a cycle the code register waits before it loads.
   The shifts spread the start of each pattern over the eighth-step
   thresholds, since in lock the phase rests within a few hundredths of a step.

   A response outside 0.5 to 2 times its nominal value of 7,222 (G = 0.0551,
   the tt figures), or a saturated code in a pattern, sets ``cal_fail``.
   Otherwise α = round(150,995 / response) and ρ = round(322,123 / response),
   which give Gα = 0.072 and Gρ = 0.0006, the targets of the phase-domain
   model. Both targets are parameters of ``gain_norm``.

DIV edge counter
----------------

A 12-bit Gray counter runs on DIV from a flop, so one bit moves at each edge.
In lock DIV rises within the skew of the two clock trees of the REF rising
edge, so the count is captured on the falling edge of REF, about 4 ns from any
DIV edge. A second flop on the next falling edge gives the capture a whole
cycle to resolve before the count is decoded. The difference of successive
counts is the number of DIV edges in a reference cycle. Zero is a slip with DIV
slow, two or more a slip with DIV fast. Counts are used 3 cycles after the
dividers start.

Frequency steering
------------------

The integrator is held while the TDC is saturated, so the proportional path
alone corrects at most 4 × α × 6 codes, about 33 codes at tt. A
larger frequency error slides the phase through the DIV period for ever. Two
rules steer the integrator while that happens:

* At a DIV count slip in the same direction as the previous one, the
  integrator steps by ±(1,079,000 × ρ) / 2ᵏ in 2⁻¹³ code, where 2ᵏ is the
  interval between the two slips in reference cycles rounded down to a power of
  two. A slip interval of N cycles is a frequency error of 32/N DCO cycles a
  reference cycle, and the constant is 0.35 of the correction that this
  implies with Gρ = 0.0006 and 925 TDC steps in a DIV period (the tt step). The
  power-of-two rounding and the step's spread over corners then keep every
  correction between a quarter and the whole of the error.
* After 32 saturated conversions in a row, the integrator creeps towards the
  saturated side by 44 × ρ a cycle. A phase held in saturation by a frequency
  error just beyond the proportional term slips so slowly that the first rule
  would take tens of microseconds.

A frequency error of 55 codes relocked in 208 to 371 cycles in the logic bench.

Reference monitor
-----------------

REF toggles a flop on its falling edge, which is synchronised into the DIV
domain. After 16 DIV cycles with no change ``ref_lost`` is set. It clears on the
first change. In the REF domain a synchronised ``ref_lost`` holds the
integrator and clears lock, and its fall restarts the gears, because the phase
is then arbitrary.

Standby
-------

Standby is requested by the ``standby`` pin or by ``CONTROL.standby`` and is
taken from TRACK only.

.. list-table::
   :header-rows: 1

   * - Step
     - Entry
     - Exit
   * - 1
     - ``out_en`` falls on a REF rising edge, and ``dco_retime`` stops the output low at the end of a whole cycle within a few DCO cycles
     - ``dco_en`` and ``fbb_en`` rise at the retained codes
   * - 2
     - 1.5 cycles later the loop opens and holds the integrator
     - after 8 cycles for the amplitude and the well bias, ``tdc_en`` rises on a REF falling edge and ``div_en`` on the REF rising edge after it, so that the loop divider's first edge, which ripples straight through, lands a ripple delay after REF
   * - 3
     - ``tdc_en`` falls a cycle later
     - after 2 cycles the loop closes with the gear shift from the first valid conversion
   * - 4
     - ``div_en`` falls a cycle later
     - ``out_en`` rises on the next REF rising edge
   * - 5
     - ``dco_en`` and ``fbb_en`` fall a cycle later, ``bias_en`` stays on and ``vnw`` returns to VDD
     -

The cycles between ``out_en`` falling and the hold keep the codes and the
dividers as they were while ``dco_retime`` closes the output. The ladder that
sets ``vnw`` settles with a time constant of about 21 ns at ss, an estimate
from its source resistance against its load and the wells that no bench has
simulated yet. ``fbb_en`` therefore rises with ``dco_en``, and the 64 ns of the
amplitude wait let the bias settle before the dividers start.

The codes stay in the logic and in the code register. In the logic bench
wake-up errors of −12 to +177 ps (the plant's ±125 ps about its 100 ps estimate
of the enable delay) relocked in 23 to 47 cycles at tt.

Registers
---------

The APB registers run on PCLK. Writes are passed to the REF domain and status
is read back by a request and acknowledge handshake that repeats without pause,
so a read shows the logic as it was a few reference and PCLK cycles before, and
a write followed by a read of its effect needs two handshakes. ``ref_lost`` has
a synchroniser of its own, so the status stays readable while REF is missing.
An access to an address not listed ends with ``pslverr``.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Access
     - Fields (reset value)
   * - 0x00
     - CONTROL
     - read, write
     - [0] standby (0), [1] sel3 (0), [2] calibrate: write 1 to calibrate again, reads 0, [3] gain_override (0), [4] hop_enable (1), [5] dither_enable (1)
   * - 0x04
     - STATUS
     - read
     - [0] lock, [1] cal_fail, [2] ref_lost, [3] in standby, [4] calibrated, [11:8] sequencer state
   * - 0x08
     - CODES
     - read
     - [5:0] coarse, [14:8] fine
   * - 0x0C
     - GAINS
     - read
     - [7:0] α in use, [28:16] ρ in use
   * - 0x10
     - GAIN_SET
     - read, write
     - [7:0] α in 1/16 code (22), [28:16] ρ (45), used instead of the normalised gains while gain_override is set
   * - 0x14
     - BAND_STEPS
     - read
     - [9:0] step to the band above, [25:16] step to the band below, both in 1/8 code; [30] above measured, [31] below measured
   * - 0x18
     - RESPONSE
     - read
     - [15:0] gain normalisation response, signed
   * - 0x1C
     - FAULTS
     - read, write 1 to clear
     - [0] band search failed, [1] gain out of range, [2] reference lost, [3] lock lost, [4] DIV count slip, [5] band hop

Sequencer states in STATUS: 0 reset, 1 bias, 2 DCO start, 3 dividers,
4 search, 5 gain, 6 track, 7 cal_fail, 8 to 11 standby entry, 12 standby,
13 to 15 standby exit.

Verification
------------

``tests/test_rtl.py`` runs directed Icarus benches of the filter, the lock
detector, the edge counter, the reference monitor and frequency steering. It
replays 40,000 TDC words (random walks, saturated runs and jumps between the
ends, a reset in the middle) through the revision of ``loop_control`` that the
transistor decks were run with and through the present one, at the decks'
presets and three other parameter sets, and compares the codes and lock at both
edges of every cycle. It synthesises ``loop_control`` and ``rodclk_ctrl`` in
Yosys. ``rodclk_ctrl`` maps to 11,577 cells of sg13g2_stdcell (1,076
flip-flops, in the run of 2026-12-25) with no latch and no cell left
unmapped. The same test file runs
6,000 conversions through ``pi_filter`` and ``model/filter.py`` in both the
rounded and the dithered configuration and compares every code.

``benches/logic/run.py`` is the ``logic`` bench. It runs the reset test
(``benches/logic/reset_test.sv``), which applies both resets with the TDC word,
the standby pin and the APB address and data unknown, and counts every output
bit that is unknown at any clock edge until the end of a run with a second
reset of the REF domain alone. It then runs the cocotb cases of
``benches/logic/cases.py``, which close ``rodclk_ctrl`` around the model's plant
(``model/plant.py`` with the corners' typed-in DCO and TDC figures, or with a
band table of the dco bench). The calibration cycles and the bands of
measured_bands come from the run of
``signoff sim signoff/rodclk.toml logic`` on 2026-12-25 (``runs/calibration.md``),
the other figures of this section from the run of 2026-12-23, and all are
model figures. The band steps of the band search come from the dco bench's
band tables on the schematic (``runs/calibration.md``). The bench took 140
CPU seconds.

.. list-table::
   :header-rows: 1

   * - Case
     - Check
     - Result
   * - cold_start (tt, ss, ff)
     - calibration ends in tracking, accepted band holds 4.000 GHz in 32 to 95, α within one LSB and ρ within 6 % of the model's, lock held and phase within one step, output open
     - pass
   * - measured_bands (tt, ss, ff)
     - the plant's tank is the dco bench's band table at that corner (``tests/cases/dco_bands_*.txt``): calibration ends in tracking in a band that holds 4.000 GHz in its fine range (band 32 at code 77.1, 39 at 98.7 and 24 at 53.7), lock held, output open
     - pass
   * - dither_step
     - dither step 0.85 of an eighth of the TDC step: α and ρ follow G/r
     - pass
   * - no_band
     - every band moved to 0.9 of its frequency: ``cal_fail``, codes 32 and 64, output closed
     - pass
   * - gain_out_of_range (2.5, 0.4)
     - ``cal_fail`` with the gain fault
     - pass
   * - band_end (fine 2, fine 125)
     - 4.000 GHz at either end of band 34: a band with the code in 32 to 95 is accepted and locks
     - pass
   * - skew_sweep
     - DIV at the logic swept from −400 to +400 ps of REF with 15 ps rms jitter: no slip, lock held
     - pass
   * - band_hop
     - drift after a first-band success: one hop by the measured step, lock kept, phase within 1.9 steps
     - pass
   * - standby_wake
     - four entries in order with codes retained, exits from the plant's wake-up error relock
     - pass
   * - standby_enables
     - every change of the enables timed: ``out_en`` falls first, then ``tdc_en``, ``div_en`` and ``dco_en`` at least a cycle apart with ``fbb_en`` on ``dco_en``. At power-up and exit ``dco_en`` and ``fbb_en`` rise together, ``div_en`` and ``tdc_en`` 8 cycles later, ``out_en`` last
     - pass
   * - saturated_frequency_error (down, up)
     - 55 codes of frequency error: TDC saturated, relock, integrator moved by the error
     - pass
   * - reference_lost
     - REF stopped 64 cycles: ``ref_lost`` after 20 cycles, lock cleared, integrator held, relock in 17 cycles after return
     - pass
   * - phase_step_ff
     - 50 ps step at the ff TDC step: lock kept
     - pass
   * - registers
     - reset values, read back, ``pslverr``, gain override, calibration request acted on within 16 cycles, fault clearing
     - pass

The bench prints ``failures``, ``cases`` and ``reset_unknowns``, and a failing
case stays in its list as a miss. It exits non-zero when a simulation cannot
run or a case is missing from the results.

Implementation
--------------

``flow/run.py`` (``make flow``) takes the logic through the kit's stock
OpenROAD flow on sg13g2_stdcell with the constraints of ``flow/constraint.sdc``:
REF at 8 ns, DIV at 7 ns, PCLK at 10 ns (a 100 MHz host), the three
asynchronous to each other, the TDC word valid 1.55 ns after REF rises, the
codes due 4.2 ns before the next rising edge, and a 5 % derate with no path
exception. Synthesis gives 18,412 cells (232,620 µm²) in run F7. The routed
block has no routing, DRC or antenna violation and meets the fast library
(0.100 ns), but misses setup at the slow library by 1.553 ns to the register
block's copy of the code and by 0.81 ns in the filter's products. The flow
takes 89 to 133 CPU minutes, so it runs outside CI (``runs/flow.md``).
