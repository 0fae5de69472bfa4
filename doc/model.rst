Phase-domain model
==================

The model in ``model/`` runs the loop one reference cycle at a time with the
real TDC quantiser, the loop filter's own arithmetic and the DCO's code law,
so that the limit cycle and the quantisation that a linear model hides are
present. Its parameters come from block simulations at the same corner. The
``model`` bench gives the jitter, bandwidth, peaking and relock rows, and the
``loop`` bench compares the model with the whole transistor loop.

Loop equations
--------------

The phase :math:`x_k` is the delay of the DIV edge after REF at the TDC's
ports at conversion :math:`k`, less the boundary of codes 5 and 6, in ps.
With TDC step :math:`s`, dither level :math:`l_k` and a dither step of
:math:`r s / 8` (the delay step of ``ref_dither``), the TDC reads

.. math::

   q_k = \min\left(12, \max\left(0, \left\lfloor \frac{x_k - (l_k - 4)\, r s / 8}{s} \right\rfloor + 6\right)\right)

and its thermometer word has :math:`q_k` ones. The logic subtracts the level
it applied, so the error in TDC steps is

.. math::

   e_k = q_k - 6 + l_k / 8 ,

and :math:`e_k = q_k - 5.5` without a dither. The levels run 0, 4, 2, 6, 1,
5, 3, 7 and repeat.

The filter works in fixed point exactly as the RTL does. With gear factors
:math:`g_\alpha, g_\rho` the integrator, the proportional term and the
first-order delta-sigma on the fine code are

.. math::

   I_k = I_{k-1} + g_\rho \rho\, e_k, \qquad
   P_k = g_\alpha \alpha\, e_k, \qquad
   c_k = \lfloor I_k + P_k + a_{k-1} \rfloor, \qquad
   a_k = I_k + P_k + a_{k-1} - c_k .

While the TDC reads 0 or 12, :math:`I_k` is held and :math:`g_\alpha` is 8
in the resume gears and 4 otherwise.
:math:`I_k` is clamped to the fine range and :math:`c_k` to 0 to 127.
:math:`\alpha` has 4 fractional bits, :math:`\rho` 12, and the integrator 16.

The frequency steering of the logic is modelled cycle for cycle. From the
32nd saturated conversion in a row the integrator creeps toward the saturated
side by :math:`44\rho \cdot 2^{-13}` code a cycle. Two DIV slips in the same
direction at least 4 cycles apart step it by :math:`1079000\,\rho \cdot
2^{-13}` code over the power of two at or below the cycles between them. The
slips are counted between falling REF edges and reach the steering two
falling edges later, as the edge counter delivers them.

The DCO follows :math:`1/f^2`, which falls linearly with every unit switched
off:

.. math::

   \frac{1}{f(C, c)^2} = \frac{1}{f_0^2} - \frac{2B}{f_0^3}(C - C_0) - \frac{2K}{f_0^3}(c - c_0),
   \qquad f \leftarrow f\,(1 + \kappa\, \Delta T),

with :math:`f_0` = 4.000 GHz at band :math:`C_0` and fine code :math:`c_0`,
fine gain :math:`K`, band step :math:`B` and temperature slope
:math:`\kappa`. The code from conversion :math:`k` is loaded at the first
DIV2 edge after REF falls in the next cycle, :math:`t_L` ≈ 4.25 ns in, so
over a reference period :math:`T` the phase moves by

.. math::

   x_{k+1} = x_k - \frac{t_L \left(f(c_{k-2}) - f_0\right) + (T - t_L)\left(f(c_{k-1}) - f_0\right)}{f_0} .

``model/plant.py`` integrates this exactly, counting DCO cycles with a DIV edge
at every 32 and the load on the DIV2 edge itself. For small errors this is
the linear loop gain

.. math::

   L(z) = \left(G\alpha + \frac{G\rho}{1 - z^{-1}}\right)
          \frac{\lambda z^{-3} + (1 - \lambda) z^{-2}}{1 - z^{-1}},
   \qquad G = \frac{N K}{f_0^2\, s},\quad \lambda \approx 0.53,

where :math:`G` is the loop gain in TDC steps a cycle per fine code.

Gain normalisation
------------------

The logic sets :math:`\alpha = 0.072/G` and :math:`\rho = 0.0006/G`, which
give the linear loop 1.89 MHz of bandwidth and 0.73 dB of peaking with its
1.5 cycles of latency. The quantised loop reads higher at ss with a 2 ps
modulation, and 0.076 put it at 2.41 MHz there (``runs/model.md``). It
measures :math:`G` with the dither running and the phase within half a step
of the lock point, so a dither step off its nominal by a factor :math:`r`
reads as :math:`G/r` and is normalised with it.

Gears
-----

The logic has two gear schedules. After a resume from retained codes
(standby exit or the reference's return) it runs 60 cycles at
:math:`\alpha\times4, \rho\times32`, then 60 cycles at
:math:`\alpha\times1, \rho\times2`, then the tracking gains, and a
saturated conversion takes :math:`\alpha\times8` in both gears. After a band
load of calibration or a hop it runs 40 cycles at
:math:`\alpha\times2, \rho\times8`, then 60 cycles at
:math:`\alpha\times1, \rho\times2`, with :math:`\alpha\times4` when
saturated. In tracking a saturated conversion takes :math:`\alpha\times4`.
Every start that the model runs is a resume, so the model holds the resume
gears only.

Noise
-----

Jitter is an estimate from simulated sensitivities and device noise. The
DCO's phase noise from the block extraction is :math:`L(f) = a_2/f^2 + a_3/f^3`
at 4 GHz. The :math:`1/f^2` part enters the time-domain loop as a random walk
of the DCO's time error with a step of :math:`\sqrt{a_2 T}/f_0` rms a
reference cycle, and the reference buffer's jitter as white noise on each
conversion. The output's time error, sampled at every conversion over
:math:`2^{17}` cycles, gives the spectrum by Welch's method, so the TDC
quantisation, the dither and the delta-sigma are in it as the loop makes them.
The :math:`1/f^3` part is added through the linear error transfer
:math:`|1/(1+L)|^2`. Jitter is integrated from 10 kHz to 20 MHz and applies to
the 2.000 GHz output, since dividing by 2 keeps the time error. Sampling at
the reference folds the DCO's spectrum above 62.5 MHz into the band, which
overstates it by at most 11 % at 20 MHz.

Inputs
------

``model.blocks.extract()`` runs the block decks at the signoff corner, and
``model.corners.from_blocks()`` turns its figures into the model's.

.. list-table::
   :header-rows: 1

   * - Figure
     - Source
   * - TDC step :math:`(T_8 - T_4)/4`, 5/6 boundary
     - TDC conversions through the loop's drivers
   * - lock band, lock code, fine gain, band step, temperature slope
     - DCO with its bias, at codes around 4.000 GHz
   * - DCO phase noise :math:`a_2, a_3`
     - impulse sensitivity function and ``.noise`` at the cycle's bias points
   * - reference jitter
     - ``ref_buffer`` device noise over its edge slope
   * - wake-up delay
     - 100 ps at every corner, the design review's estimate, until a
       standby-exit bench measures it
   * - dither step
     - the ``dither`` bench's step of ``ref_dither`` at the corner on the
       schematic (1.056, 1.406 and 0.816 ps at tt, ss and ff), typed into
       ``model/corners.py``, since the model bench does not run the cell

``model/corners.py`` also holds the block figures of tt, ss and ff typed in
with their runs, for the logic bench's plant and the design study.

Outputs
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - jitter_ps
     - rms time jitter, 10 kHz to 20 MHz, every noise source
   * - bandwidth_mhz
     - −3 dB frequency of the output's response to a 1 ps and to a 2 ps
       sinusoidal reference phase, in lock, noiseless, 0.2 to 15 MHz; the one
       further from 2 MHz
   * - peaking_db
     - largest gain of the same sweeps
   * - relock_cycles
     - first cycle from which the phase stays within one TDC step, worst of
       ±50 ps with the retained code up to half a code off; a run that ends
       more than one step from lock reads its own length (400 cycles, 600
       from the wake-up error, 1000 after drift), a lower bound
   * - drift_relock_us
     - the same after the temperature slope times 40 °C either way, from a
       wake-up error of 100 ± 125 ps
   * - relock_wake_cycles
     - the same from the wake-up error alone
   * - model_error_pct
     - largest gap between model and transistor phase over the transistor
       run's settling (at least 10 cycles), as a share of its start error
   * - sign_ok
     - 1 if the transistor phase moves toward lock by more than half a step
       within 10 cycles, and the transistor bench agrees

The plant (``model.plant.Plant``) is also the analog side of the logic bench:
it is stepped once a reference period, loads the code on the CKR edge, and
gives the TDC word, the DIV edges of the period, standby and restart.

Decisions
---------

The choices below were made on the model at the typed-in corners, and those
of the dither step and the gears also at the extracted ones
(``runs/model.md``, model figures).

Dithered detector
   Without a dither the TDC reads only codes 5 and 6 in lock and the loop is
   bang-bang, with a bandwidth of 7.6 MHz to over 15 MHz at tt and ss. An
   8-level subtractive reference-delay dither in rotating order, with
   :math:`\alpha` at 1/16 code and :math:`\alpha e` kept unrounded, gives
   1.74 to 2.35 MHz and at most 0.80 dB at the three corners, and a ten-cycle
   peak to peak in lock of 0.91 to 1.19 ps. A PRBS dither of the same levels
   gives 1.5 to 3.1 ps.

Dither step
   In lock only the boundary of codes 5 and 6 is crossed, so the detector's
   gain there is one code in eight dither steps, whatever the TDC step. The
   normalisation therefore measures G through the dither, and the dither's
   delay step must lie within ±10 % of one eighth of the TDC step at every
   corner to keep the detector linear over the modulation. With that,
   0.8 to 1.2 times the nominal step gives 1.67 to 2.35 MHz except one case
   at ss (2.48 MHz at 1.2 times). The model takes the cell's own step. With
   an eighth of the extracted TDC step in its place (1.9 ps at ss, more than
   the 1 ps modulation) the loop answered 1 ps at ss up to 2.57 MHz, outside
   the row.

Gears and steering
   The temperature slope of the DCO with its bias block is −34 to −40 ppm/K
   at the three corners, so 40 °C of drift in standby moves the lock code by
   22 to 25 fine codes. With the gentle gears this is more than
   :math:`\alpha\times4` at a saturated conversion corrects at ff. The
   phase then hovers at the end of the TDC's range, saturated in about half
   the conversions, so the integrator moves only at the tracking
   :math:`\rho` and the creep, which needs 32 saturated conversions in a
   row, seldom acts, and the loop relocks in 7 µs. The resume gears, with
   :math:`\alpha\times8` at a saturated conversion, relock within 0.82 µs
   after the drift at every corner. Calibration keeps the gentle gears,
   because its gain measurement recentres the phase between patterns in the
   first gear and read 12 % apart when the search took another path under
   the stiffer one. Tracking keeps :math:`\alpha\times4` when saturated, so
   that a large frequency error in tracking still saturates the TDC and is
   steered out by the creep.
