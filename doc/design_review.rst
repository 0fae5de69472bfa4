Design review
=============

The architecture was reviewed before any circuit was designed, by working concrete
cases through it (R1 to R15). A second reading of the architecture and the
specification gave five more cases (S1 to S5), found without simulation. The
review of the first loop on transistors gave F1 to F7 and F12, the review of
the plan for the logic, the model and the corners gave F8 to F11, the
benches gave B1 and B2, and the review after the logic, the model and the
corners landed gave G1 to G9, and the band search on the dco bench's band
tables and the constraints against the tdc bench gave J1 and J2. Each case below
is kept with its severity, the fix or the reason for none, and the test or run
that covers it. A case marked open has no covering test yet and is listed in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With e = tdc − 6 the error reads zero across a whole TDC bin and the
       phase ramps across it, an 11 to 14 ps limit cycle.
     - blocks det_jitter and jitter
     - e = tdc − 5.5, never zero, and a first-order delta-sigma on the
       integrator's fractional bits drives the fine LSB.
     - ``tests/rtl/tb_error.sv`` (e is odd in half steps for every code),
       ``tests/rtl/tb_delta_sigma.sv`` (average code equals the fraction
       within one count over 4096 cycles), jitter and det_jitter.
   * - R2
     - A 50 ps step at ff saturates the TDC for several cycles and a rule of
       four saturated cycles declares loss of lock.
     - breaks function at ff
     - Loss of lock only after 16 saturated cycles in a row or a jump of the
       code between 0 and 12, returning to boosted tracking.
     - ``tests/rtl/tb_lock.sv``, the logic bench's ``phase_step_ff`` and
       ``skew_sweep`` cases, relock at ff.
   * - R3
     - A 40-cycle lock bench ends before a 32-cycle lock qualifier can set
       the flag.
     - blocks lock_typical
     - 16-cycle qualifier, and a 41-conversion bench from a 50 ps error
       through the first of the resume gears that the logic takes from
       retained codes (F1).
     - lock_typical and lock_start (``benches/lock.sp``),
       ``tests/test_lock_measure.py``.
   * - R4
     - Boost, multiply, add and clamp in the half cycle from +4 ns to +8 ns
       miss setup at the slow library.
     - threatens flow_slack_slow
     - Products are formed from the stable TDC code and captured at +4 ns;
       the half cycle holds only the integrator add and clamp.
     - ``tests/rtl/tb_timing.sv`` (products move only on the falling edge,
       the code only on the rising edge). Through the kit's flow
       (``runs/flow.md``) the half cycle after the falling edge, with the
       delta-sigma sum and the fine code's clamp, still misses by 4.17 ns on
       the routed block at the slow library; flow_slack_slow is open.
   * - R5
     - Eight fractional bits round ρ by up to 30 %.
     - degrades peaking and bandwidth
     - 12 fractional bits for ρ, Gρ aimed at 0.0006.
     - ``tests/rtl/tb_fraction.sv`` (ρ = 1 moves the integrator by 2⁻¹²),
       bandwidth and peaking.
   * - R6
     - After a 40 °C drift the integral tail relocks too slowly.
     - blocks relock_drift
     - Gear shift after start and α×4 with the integrator held while
       saturated. A restart from retained codes takes its own gears (α×4,
       ρ×32 for 60 cycles, then α×1, ρ×2 for 60, α×8 when saturated).
     - ``tests/rtl/tb_gear.sv``, ``tests/rtl/tb_saturation.sv``,
       ``tests/rtl/tb_resume.sv``, relock_drift.
   * - R7
     - The wake-up phase error spans a DCO period and boosting both paths
       winds the integrator up.
     - blocks the quick return after idle
     - Integrator held while saturated, filter started on the first valid
       conversion.
     - ``tests/rtl/tb_saturation.sv``, ``tests/rtl/tb_gear.sv`` (start
       delay), the logic bench's ``standby_wake`` case (±125 ps wake-up
       error). Standby on transistors is open (``standby``).
   * - R8
     - Band search resolves 7.8 MHz against an 11 MHz band spacing.
     - blocks bandwidth
     - Close the loop after the search and move one band while the settled
       fine code is outside 32 to 95.
     - ``rtl/band_search.sv``; the logic bench's ``band_end`` cases
       (4.000 GHz at fine code 2 and 125).
   * - R9
     - A missing reference freezes lock status and the registers.
     - breaks function
     - Reference monitor on DIV, registers on PCLK.
     - ``rtl/ref_monitor.sv``, ``rtl/regs.sv``; the logic bench's
       ``reference_lost`` and ``registers`` cases.
   * - R10
     - Standby entry and exit put runt pulses on the output.
     - breaks function
     - ``out_en`` from the REF domain, and ``dco_retime``'s own DCO-rate
       enable flop holds the output low at the end of a whole cycle. The
       enables drop in order.
     - divider bench glitch cases, ``rtl/sequencer.sv`` in the logic bench's
       ``standby_wake`` and ``standby_enables`` cases. Standby on transistors
       is open (``standby``).
   * - R11
     - The first device counts needed more CPU than CI has.
     - blocks every row
     - Device budgets, one varactor pair a fine segment, measured CPU.
     - ``runs/cpu.md``, ``tests/test_device_budget.py`` (DCO with banks 97
       devices against 150, TDC 358 against 400, closed-loop deck 681
       transistors against 700). A PSP evaluation costs about 5 µs with KLU
       against the 3 µs assumed.
   * - R12
     - An integer fine code with α near one code a step slows relock at ff.
     - blocks relock at ff
     - The delta-sigma of R1.
     - ``tests/rtl/tb_delta_sigma.sv``. The relock row is open.
   * - R13
     - Deterministic jitter taken from the step run reads the step.
     - blocks det_jitter
     - The loop bench takes dj_ps from a run started in lock at the
       tracking gains, after the gear schedule has ended (F8).
     - det_jitter at every corner.
   * - R14
     - The lock run overran 30 minutes and could not show lock.
     - blocks lock_typical
     - 50 points a DCO cycle, CPU measured, and the fixes of F1 and F7.
     - lock_typical, ``runs/cpu.md``, ``runs/lock.md``.
   * - R15
     - Relock after drift had no margin at −20 ppm/K.
     - degrades relock_drift
     - Gear shift; the DCO bench prints its temperature slope.
     - ``slope_ppm_k`` of the dco bench, relock_drift (the model bench's
       extraction reads −34.5 ppm/K at tt on the schematic, ``runs/model.md``).
   * - S1
     - With the integrator held in saturation, a frequency error left by band
       search or standby larger than 4 × α × 5.5 codes is never removed and
       the band can be accepted without lock.
     - breaks cold start and standby exit
     - While the TDC stays saturated or slips, steer the integrator from the
       DIV count against REF; accept a band only once the TDC has left
       saturation and the integrator has settled.
     - ``rtl/frequency_steering.sv``; the logic bench's
       ``saturated_frequency_error`` cases.
   * - S2
     - In lock the Gray DIV count is sampled on REF's rising edge within the
       skew of the two clock trees, giving false cycle slips.
     - breaks lock status
     - Capture the count on REF's falling edge, about 4 ns from any DIV edge,
       before synchronising it.
     - ``rtl/edge_counter.sv``; the logic bench's ``skew_sweep`` case (no
       false slip with DIV swept through REF).
   * - S3
     - A band hop in service after a first-band success uses a band step that
       was never measured.
     - breaks tracking over temperature
     - Settle the loop in both neighbouring bands during calibration and
       store both steps.
     - ``rtl/band_search.sv``; the logic bench's ``band_hop`` case.
   * - S4
     - With an ideal supply the TDC and retiming flop cannot disturb the DCO,
       so the spur and deterministic jitter rows read supply coupling as zero.
     - hides spur and det_jitter misses
     - One supply network (package, on-die decoupling, shared grid) in the
       benches, its values given as integration limits.
     - ``benches/supply.sp`` in the lock, loop and spur benches.
   * - S5
     - Locking on a TDC code boundary moves phase 0.5 ps a cycle however
       small the error, so the loop follows small reference jitter far above
       2 MHz while a linear step response still reads 2 MHz.
     - hides a bandwidth and jitter miss
     - Measure bandwidth and peaking on the quantised model in lock with 1 to
       2 ps modulation and noise, with a one-step reference-delay dither in
       the jitter and spur rows.
     - bandwidth and peaking from the quantised model in lock with 1 and
       2 ps modulation (F9).
   * - F1
     - The transistor loop took 98 CPU minutes against 30, with the SPARSE
       solver, and 536 of its 1184 transistors in the kit register and
       decoder.
     - blocks lock_typical
     - KLU in every transient deck; the register and decoder held by the
       cosim wrapper in the closed-loop decks, with one kit inverter a bank
       line; 41 conversions of a relock from retained codes.
     - lock_typical met in ``signoff run``; CPU in ``runs/cpu.md``;
       ``tests/test_cosim.py`` (register loads on CKR falling, decoder
       lines), ``tests/test_device_budget.py``.
   * - F2
     - The tdc bench drove start and stop from ideal sources and put the code
       5 to 6 boundary at 38 ps, against 12 ps in the loop, so the lock run
       started 87 ps late.
     - invalidates the lock row's start and the model's TDC input
     - The tdc bench drives through ``ref_buffer`` and the last two
       ``tspc_div2`` stages with their loads and prints ``boundary_ps``; the
       lock deck places its first edge from it.
     - lock_start (initial error within 50 ± 5 ps); ``boundary_ps`` of the
       tdc bench, ``tests/test_tdc_measure.py``.
   * - F7
     - The lock run spent about four of its cycles before the filter acted.
     - costs CPU
     - The tank starts at its steady amplitude and the filter takes the first
       valid conversion.
     - ``runs/lock.md``, ``runs/cpu.md``.
   * - F3
     - The dco bench fed the tail from an ideal 100 µA source, so the band
       overlap and the least swing were judged at a current the chip will
       not have.
     - can hide a dco_overlap or start-up miss at ss
     - The dco bench takes its tail from ``bias_beta`` at its corner and
       prints the least single-ended swing over every band and the supply
       pushing at the middle code.
     - the dco rows at every corner, ``swing_min_v`` and ``pushing_mhz_v``,
       ``tests/test_dco_measure.py``.
   * - F4
     - The fine bank's weight-8 varactor was one wide finger against one
       narrow finger for the LSB, and a width correction matched them at
       typical only.
     - threatens dco_fine_step at ff
     - Every fine segment is the same 0.7 µm finger repeated (ng = weight),
       with no correction.
     - dco_fine_step and ``dnl_lsb`` at every corner.
   * - F5
     - The wake-up gears rang on transistors (±8 ps with a 15-cycle period).
     - threatens relock and relock_drift
     - The model chooses the gear schedule with the logic's constants, and
       the lock bench runs at the gains of a relock from retained codes.
     - relock and relock_drift at every corner, the logic bench's
       ``standby_wake`` case.
   * - F6
     - The divider bench drove the full-rate cells with a fixed swing.
     - can hide a divider failure at ss
     - The divider bench runs again 20 % below the dco bench's least swing at
       that corner.
     - divider_ratio and divider_glitch at both swings, every corner. At ss
       the reduced swing is missed (``signoff/pending``).
   * - F8
     - Ten transistor cycles taken at the wake-up gears would not start in
       lock, and the whole transistor lock is affordable at every corner.
     - blocks det_jitter, model_match and lock at ss and ff
     - The loop bench runs the whole transistor loop at every corner in the
       two-run form, because a run through the 121 conversions of the resume
       gears would take about 100 CPU minutes a corner: a step run from the
       codes and gains that calibration gives there and a 50 ps error, and a
       run started in lock at the tracking gains from the model's integrator
       and delta-sigma state after the gears. The bench prints the hand-over
       residual and fails above 1 ps or 0.5 code.
     - lock_corners, lock_count, lock_sign, model_match, det_jitter, power;
       ``runs/loop.md``, ``tests/test_loop_measure.py``,
       ``tests/test_loop_control.py``.
   * - F9
     - In lock the TDC reads only codes 5 and 6 and acts as a bang-bang
       detector, which follows small reference modulation far above 2 MHz.
     - fails bandwidth and peaking
     - An 8-level rotating reference-delay dither subtracted in the logic,
       α in 1/16 code joining the delta-sigma unrounded, chosen on the model
       (``runs/model.md``); the delay cell is ``ref_dither``.
     - bandwidth, peaking and ``model_dj_ps`` of the model bench, the dither
       bench (``runs/dither.md``), the logic bench's ``dither_step`` case.
       The lock and loop benches run it on transistors, and the spur bench
       runs the cell and the dithered fine-code pattern.
   * - F10
     - CI missed its 60-minute target at the planned budgets.
     - costs CI time
     - The closed loop runs first, budgets are loaded minutes, the spur bench
       takes 8 reference cycles, and ``minutes`` is twice the loaded time.
     - ``runs/cpu.md``.
   * - F11
     - Taking the relock row from the wake-up error would leave the
       specified 50 ps case unrun.
     - the relock row could not be verified as specified
     - relock stays at 50 ps, and the wake-up error gives
       ``relock_wake_cycles``.
     - relock and ``relock_wake_cycles`` of the model bench.
   * - F12
     - The DCO pulls with its supply at about −170 MHz/V.
     - threatens ref_spur and relock after a supply step
     - The spur bench decides with the real supply network.
     - ref_spur at every corner, ``pushing_mhz_v`` of the dco bench.
   * - B1
     - The tdc bench through the loop's drivers shows the stop edge rising in
       104 ps against 22.5 ps for start; the 5-sample range falls to
       64.03 ps and three samples lose saturation.
     - degrades tdc_range_mismatch margin and the TDC's linearity
     - Two ``ref_buffer`` in parallel drive the stop line inside ``tdc``, so
       stop rises about as fast as start; the tdc bench and the loop both
       see them.
     - tdc_range_mismatch, ``boundary_ps`` of the tdc bench at every corner.
   * - B2
     - In lock at typical REF rises about 40 ps after the DIV2 edge that
       samples it in ``ref_retime``.
     - threatens CKR at the corners
     - Sampling on the falling edge of DIV2 fails at ss instead, because
       REF's place against DIV2 moves by 345 ps over the corners. The flop is
       clocked by ``div4`` from the first ripple stage, whose edges trail DIV
       by three stages and track it (``runs/retime.md``).
     - the margins of ``runs/retime.md`` at tt, ss and ff, lock_typical and
       the loop bench at every corner.
   * - G1
     - The full-rate output path has no margin at ss: the output divider
       divides from about 0.40 V a side and stops with its supply 20 mV low,
       while the tank swings 0.411 V at 4 GHz in the loop.
     - blocks the layout and det_jitter at ss
     - Not closed. AC-coupled self-biased clock inputs, a second clock stage,
       deeper forward bias (two fifths of the supply, with the wells under 4 %
       of the ladder's current at 105 °C and 1.26 V) and the enable out of the
       divide-by-2/3's stack divided at ss in a reduced deck, but the last
       form left glitches at typical and the lock run's phase to the
       operating point (``runs/blocks.md``, attempts 4 to 9). The tank's swing
       at ss alone cannot close it: the cells already miss at the bench's
       fixed drive, above the tank's swing at ss.
     - divider_ratio, divider_glitch and divider_supply_margin at every
       corner, open at ss (``signoff/pending``). divider_drawn on the
       extracted block is met at ff and open at tt and ss, and in a trial at
       ss the drawn output divider stopped in the loop, so the loop's benches
       keep the schematics (``runs/blocks.md``, "Drawn divider block").
   * - G2
     - The loop divider and both inputs of the output divider load tank node
       p, and nothing loads n.
     - moves the band table and the divider's margin
     - The loop divider on p, the output divider on n, and a dummy inverter
       in ``etspc_div2`` for the difference. The dco and spur benches load the
       tank with the dividers themselves, and the model's block decks with the
       capacitance and conductance that tank_load measures on each side.
     - tank_load_balance (``tank_load.imbalance_pct``, at most 10 %), the dco
       and spur rows.
   * - G3
     - The IP has no decoupling of its own, and the package ring sets most of
       det_jitter at ss.
     - det_jitter at ss
     - Decoupling inside the analog top and the output path on its own RC
       branch, once G1 holds. Not built yet. With the tank balanced and the
       block decks loaded as the loop's tank, det_jitter reads 2.577 ps at ss
       (``runs/loop.md``, run X).
     - det_jitter, met at every corner.
   * - G4
     - A two-core machine would not land CI within 120 minutes.
     - a submission would be refused for time
     - The dco mismatch samples on the bank-inverter form of the deck, the
       loop bench without the model's noise decks, the longest benches first
       in the configuration and pytest on every core (``runs/cpu.md``).
     - ``runs/cpu.md``. The 180 CPU minutes are not reached, listed as
       ``ci_cpu`` in ``signoff/pending``.
   * - G5
     - The committed phase-noise plot carried a figure of an earlier design.
     - a datasheet figure that no run makes
     - Plots are copied from the CI run that made them, which the README
       names.
     - ``doc/phase_noise.png`` and the README.
   * - G6
     - Kit flops on the 2 GHz output clock cannot meet timing at the slow
       library.
     - breaks flow_slack_slow
     - ``output_gate`` leaves the logic. ``out_en`` comes from the REF
       domain, and ``dco_retime``'s enable flop starts and stops the output
       on a whole cycle.
     - the logic bench's ``standby_enables`` case, divider_glitch with the
       enable swept over a whole output period in /2 and /3.
   * - G7
     - The divider bench drove the cells at VDD/2, 72 to 101 mV below the
       tank's common mode at ss, where the same cells stopped.
     - G1 could pass on the bench and fail in the loop
     - The divider bench drives the cells at the dco bench's
       ``common_mode_v``, and 30 mV above and below it at 4.6 GHz; the margin
       pair lowers it with the supply by ``common_mode_slope``.
     - divider_ratio, divider_glitch and divider_supply_margin.
   * - G8
     - Standby exit started the dividers before the forward bias had
       settled.
     - threatens the divider rows at standby exit
     - ``fbb_en`` rises and falls with ``dco_en``.
     - the logic bench's ``standby_enables`` case. The transistor bench of
       standby exit is open (``standby``).
   * - J1
     - At ss 4.000 GHz falls between two bands' accepted windows, and the
       band search fails.
     - blocks every calibrated row at ss
     - Of two bands that bracket it, the one nearer code 64 is kept.
     - the logic bench's ``measured_bands`` case.
   * - J2
     - The constraints took the TDC word at 0.6 ns, before it settles.
     - flow_slack_slow judged optimistic
     - ``q`` arrives at 1.55 ns.
     - tdc_word_arrival at every corner.
