Design failures
===============

Each failure met while building rodclk, with its cause and fix.

Loop logic and co-simulation
----------------------------

Filter clocked twice a cycle in ngspice
   The adc_bridge reports an unknown level between its thresholds, and a
   0 to X to 1 transition is two rising edges in Verilog, so the filter ran at
   twice the reference rate and the gear shifted after 20 cycles. A 0 to X
   step on ``rst_n`` also reset the logic. The wrapper now keeps each input's
   last known level.

Logic outputs a nanosecond late
   d_cosim delays every output by 1 ns unless told otherwise. The model sets
   ``delay=10p``, and the wrapper adds 30 ps so that no output change shares a
   time point with an input edge.

Logic outputs unknown until the first reference edge
   Inputs set before time zero raise no event in Icarus. The wrapper also reads
   its inputs at 1 ps.

Time step collapsing at a breakpoint
   With d_cosim irreversible, a maximum time step of 1.25 ps or less and
   transistors on the supply, ngspice cut the step to 1e-24 s at a source
   breakpoint. Every deck now gives its maximum step explicitly (5 ps in the
   loop benches). The cause is inferred from experiments, not from ngspice's
   source.

Co-simulation stalled at time zero with 35 outputs
   The first standby wrapper gave d_cosim an output vector of 35 bits, and
   ngspice then stayed at the first time point without end, with or without
   the wrapper's own start-up clock. The same wrapper with 32 outputs ran
   (both found in short digital decks, the cause inferred from them and not
   from ngspice's source). The standby wrapper therefore leaves out the lock
   flag and the loop enable and drives ``fbb_en`` from the ``dco_en`` line,
   which the logic makes equal.

Lock never returned after a slip
   The qualifier compared a counter that saturates at 16 with ``==``. It now
   uses ``>=``.

Reset check reporting false unknowns
   Icarus 13's ``$isunknown`` of a three-part concatenation returned 1 for
   known values. The bench tests a reduction XOR against ``1'bx``.

Half-cycle paths at the slow library
   The first filter counted ones serially, multiplied and rounded before the
   falling edge, then added, clamped and ran the delta-sigma in the half
   cycle. The products became per-gear tables of the 13 codes and the clamp is
   decided from the steady integrator. A synthesis estimate still gives about
   −1 ns at the slow library, so flow_slack_slow stays open until the flow
   runs.

Second analysis in one deck stalled
   Placing the first reference edge from a short run and then rerunning in the
   same deck left ngspice stepping at femtoseconds, because the Icarus process
   behind d_cosim cannot be rewound to time zero. The start-up run is now a
   separate ngspice run (``bringup/compose.py``).

DCO
---

Tail starved of headroom
   The first core (16 µm and 32 µm pairs, tail 33 times the bias diode) drew
   1.24 mA with its tail at 70 mV. Pairs of 80 µm and 160 µm and a 145 µm tail
   now put the tail at the edge of triode.

Register loaded by the coarse capacitors
   The coarse bias resistors hung on the select line, so each flop drove
   0.6 pF through about 1 kΩ and the line took about 5 ns. Each unit now has a
   bias inverter scaled by its weight.

Trapezoidal warping of the frequency
   At 5 ps steps the simulated tank runs 0.16 % slow, and source edges inside
   a measuring window moved the frequency by about one fine step. The script
   corrects the warping with f = tan(πfh)/(πh) for a step h, and every edge is
   placed at the start of its segment.

Amplitude settling after a code jump
   Settling of about 5 ns biased the fine steps by 120 kHz and the middle code
   by a few MHz. Long reset and all-off segments come first, and the fine units
   are stepped before the coarse ones.

Tank not additive
   Plain superposition of unit capacitances missed the all-on frequency by
   0.19 %. The fit carries curvature and fine-scale terms.

Bottom band dying at ss
   The swing fell to 0.22 V and the band overlap to 6 %. Wider pairs and a
   6 µm switch per unit weight fixed it, at 4.15 mW at typical against the
   4 mW budget.

Slow decoder edges at ss
   The thermometer lines cross mid-rail up to 1.06 ns after CKR. The measuring
   window starts 0.3 ns after each segment and lasts at least 1 ns.

Step at the binary-to-thermometer boundary
   The weight-8 varactor tunes more per width than the narrow ones. Narrowing
   it by 2.6 % leaves a corner-dependent step of 1.4 LSB at codes 15 to 16 at
   ff, which is the 481 kHz largest step there.

Bank lines late in the mismatch samples
   XSPICE's ``d_dff`` adds its own rise and fall delay, 1 ns unless set, to its
   clock delay, so in ``benches/dco_banks.sp`` the bank lines moved 1.2 ns
   after CKR and four of five samples stopped on a window under 1 ns. The
   flops now set 20 ps with a clock delay of 250 ps, and the lines move 0.36
   to 0.51 ns after CKR.

Loop filter's half cycle at the slow library (open)
   Through the kit's OpenROAD flow (``runs/flow.md``) the filter's half cycle
   from the falling edge, which held the integrator add, the three-operand sum
   with the delta-sigma accumulator and the clamp of the fine code, missed by
   4.17 ns on the routed block (F3). The flow's synthesis gave ABC no delay
   target, because the platform reads the clock period from the SDC by a
   pattern that misses a period set through a variable, and flat, ABC left
   every path as deep as the full-cycle products. Each module is now
   synthesised for itself, the code is formed after the rising edge from the
   integrator and a registered addend, the filter counts the TDC word in two
   halves beside its selection, and the products take the level through a
   selection, not a multiplier. With the TDC word taken at 0.6 ns the best
   routed block (F4) still missed by 2.19 ns, and later runs lost their gain
   to chains of buffers on the code's nets. With the word at 1.55 ns (F7) it
   misses by 1.55 ns to the register block's copy of the code and by 0.81 ns
   in the products. Not mended.

Dividers restarting half a cycle from REF
   The standby bench on transistors found DIV 3.0 ns early after standby,
   25 times the TDC's range, and no relock within 33 cycles: div_en rose on
   REF's falling edge and the loop divider's first edge ripples through in
   0.89 ns. The sequencer now starts the dividers on REF's rising edge, and
   the loop relocked from +997 ps in 47 cycles (``runs/standby.md``). The
   model and the logic bench keep the design review's 100 ps wake-up estimate,
   because the logic bench's calibration cases fail with the measured delay.

Calibration failing at ss between two bands' windows
   On the band table that the dco bench measured at ss, 4.000 GHz lies at
   fine code 98.7 in band 39 and 16.6 in band 40, both outside the accepted
   32 to 95, because the binary coarse bank steps by up to 82 codes at its
   carries there. The band search moved between the two bands until its four
   moves ran out and set ``cal_fail`` (the logic bench's measured_bands case
   at ss, ``runs/calibration.md``). The plant had evenly spaced bands, so no
   case met the carries. When the band to be tried next is the one just left
   and it settled, the search now keeps the one of the two nearer code 64.

Band taken as pinned while its phase returned
   With that rule, band 39 at ss was still left because the integrator,
   closed from code 64 with DIV about 4 ns late, crept to 127 while the phase
   came back and held there for the 64 cycles that counted as pinned. A band
   is now pinned only after a DIV count slip shows the DCO beyond the end,
   and the loop accepted band 39 at code 98.7.

Calibration request checked too early
   The registers case looked for the calibration request 10 cycles after the
   write, but a write that just misses a handshake reaches the REF domain
   about 14 cycles later. The longer band search moved the PCLK phase at the
   write and the case failed. It now waits 16 cycles.

TDC word taken as settled at 0.6 ns
   The constraints gave ``q`` an input delay of 0.6 ns, while the tdc bench
   gives the word's last change at 1.33 ns at ss and 1.50 ns at ss and
   −40 °C, so the flow timed the filter's products with up to 0.95 ns that
   the chip does not have. The input delay is now 1.55 ns, and the tdc
   bench prints ``arrival_margin_ns`` against it at every corner (row
   tdc_word_arrival, −0.726 ns at ss before and 0.224 ns after).

Router stalled on the platform's tracks
   The detailed router left about 9,000 violations after three iterations and
   60 minutes, with 65,111 and 59,520 on Metal1 and Metal2 at its first,
   because the platform's tracks miss the cells' grid. The flow now makes its
   own tracks at 0.48 µm across and 0.42 µm up on Metal1 to Metal5, with a
   global route adjustment of 0.3 and 30 % utilisation, and routes without
   violations in 65 CPU minutes.

Full-rate dividers
------------------

Tank sine on the clocked transistors
   With 0.45 V peak around mid-supply the divide-by-2/3 failed at ss and
   4.6 GHz and was marginal at typical. Each full-rate cell now squares the
   tank with its own inverter.

Divide-by-3 counting four
   The first next-state logic ignored the inversion of the ratioed first stage.
   The first flop's pull-down is now z1 and (wb or not sel3).

Retiming half a period after launch
   Clocking the retiming flop from the other tank phase failed, because the
   divider output arrives 100 to 145 ps after its launch edge, more than half
   of a 217 ps period. The flop is clocked from the same node, a whole period
   after launch.

Unequal edges from the retiming flop
   A 2 µm/1 µm output inverter on the flop's dynamic node made rise and fall
   unequal, and one-period pulses shrank to 0.73 T at 4.6 GHz. A small first
   inverter and a taper of three fixed it.

Runt pulses at standby entry and exit
   The flop sampled the enable directly and minimum-length hold devices pulled
   its dynamic nodes, giving pulses of 0.17 to 0.67 T. The retiming flop and
   the divide-by-2/3 synchronise the enable, and the hold devices are long and
   weak (0.15 µm/2 µm).

Runt pulse at a ratio change
   An asynchronous ``sel3`` gave a 0.56 T pulse at the /3 to /2 change at
   3.4 GHz. ``sel3`` is synchronised, so the ratio changes just after a clock
   edge.

Sagging dynamic output at ss
   The divider's dynamic output sagged to a 0.25 to 0.5 V low level. The output
   is taken through an inverter and the first flop is 1.5 times wider.

Precharged node droop at ss
   The precharged node of the retiming flop drooped to 0.7 V because forward
   body bias lets the PMOS above it conduct early, and runts followed. The
   flop's clock inverter and stages were widened and a keeper added.

Divide-by-3 failing at ss and 4.6 GHz
   Synchroniser gates loaded the divider's clock. Its clock inverter went to
   5 µm/2.5 µm.

Dividers failing at ss at the reduced swing
   At 0.29 V a side about VDD/2, at 1.14 V and 105 °C, the clock inverters of
   the full-rate cells did not switch fully. Forward body bias makes their
   PMOS the stronger device, so the threshold sat above the tank's middle,
   the clock of ``etspc_div2`` stayed high for two thirds of the period and
   the stage divided by 4 at 4.6 GHz. Centring the thresholds and AC coupling
   through a rppd self-bias did not mend it (attempts 1 to 3 of
   ``runs/blocks.md``).

Dividers stopping at the tank's common mode (open)
   Driven at the dco bench's common mode (0.672 V at ss) in place of VDD/2,
   the dividers fail at ss even at the fixed drive: 1119 wrong periods and 19
   glitches over both runs, and no margin below the corner's supply. The tank
   sits about 60 mV above the clock inverters' threshold, whose PMOS forward
   body bias makes the stronger device, so the clock spends most of the period
   low. The old bench, at VDD/2, had hidden it. Typical and fast are clean at
   their own common mode, with 100 and 125 mV of margin.

AC-coupled clock inputs (not kept)
   Clock inputs coupled through cap_cmim and biased at their own threshold
   by a MOS feedback resistor, with a second clock stage, made the duty cycle
   independent of the tank's common mode and let both dividers divide at ss
   at the reduced swing in a reduced deck. On the whole bench they failed in
   ways each mended in turn and then returned elsewhere:

   * one clock stage gave a 0.23 to 1.05 V clock at 4.6 GHz, and a
     DC-coupled second stage followed the first stage's offset to a rail;
   * the output inverter on ``z`` of ``etspc_div2`` kept ``z`` from a full
     swing, and the first ripple stage divided by 3;
   * the keeper on ``y`` of ``dco_retime`` latched a partly discharged ``y``;
   * the enable in the first stack of ``etspc_div23`` slowed /3, and the
     enable synchroniser clocked from the first clock stage missed the
     enable;
   * the hold device on ``z`` gated by the asynchronous enable cut the last
     pulse, and ``z`` dipped while ``y`` was still falling;
   * the synchronised enable timed for ss gave 150 ps start pulses at
     typical, and timed for typical gave runts at ss;
   * a shared clock input for the output divider was too slow at ss;
   * with every input biased at its threshold the operating point needed
     source stepping, and the lock run's first DIV edge moved by about three
     DCO periods with the operating point that the solver reached.

   The last form divided cleanly at typical and fast but gave 2 glitches at
   typical, 81 wrong periods and 56 glitches at ss, and a lock run that
   started 818 ps late, so the landed cells stay (``runs/blocks.md``,
   attempts 4 to 9).

Dividers enabled at the dco bench's operating point
   With the dividers on the tank, the dco bench enabled them from the start.
   Their dynamic nodes have no DC path, and in two of five mismatch samples at
   tt the operating point failed: gmin and source stepping gave up, one sample
   stopped with the time step too small and another stayed in the transient
   operating point for over 25 CPU minutes. The dividers are now enabled
   0.2 ns after the operating point with an edge that follows the supply, as
   in the tank_load bench, and all five samples run (``runs/blocks.md``).

Block extraction on an unloaded tank
   The model's block decks kept 15 fF on each tank node after the dividers
   moved onto both sides of the loop's tank, about 10 fF a side less than the
   dividers put there. At ff the extraction chose band 23 at fine code 87,
   where the loop's own tank locks about 20 codes higher, and model_match read
   22.1 % against 20 %. The decks now load each side with the capacitance and
   conductance that the tank_load bench measures at that corner (band 24,
   fine code 65 at ff; ``runs/loop.md``).

Sign check failing on an overshoot
   With the loaded block decks the ff step run, through the first resume
   gear, went from 52.1 ps past the lock point to −20.2 ps and back. The
   bench's sign check ended the approach only at the first cycle within one
   step of the lock point, which this run jumped over, so the return from the
   other side read as moving away and lock_sign read 0. The approach now ends
   at the first cycle within one step or past the lock point, and the run
   reads 1 (``runs/loop.md``). A run that turns away before reaching the lock
   point still reads 0.

Bandwidth over its limit at ss on the loaded tank
   With the block decks loaded as the loop's tank, the fine gain at ss fell
   1.4 % and the normalised α rounded up from 32 to 33. The quantised loop's
   bandwidth with a 2 ps modulation rose from 2.29 to 2.41 MHz, over the
   2.4 MHz limit, since with a 15 ps TDC step it is not linear in α and moves
   by 2 % with the lock code's fraction alone. Gα was 0.076, which put the
   linear loop at 2.0 MHz, the middle of the range, and left the quantised
   loop no room at ss. Gα is now 0.072 (``runs/model.md``).

TDC
---

Delay lines too slow
   Two plain inverters a stage could not reach 45 ps and 35 ps. Skewed
   inverters carry the width only on the devices of the rising edge.

Sense-amplifier output floating
   When the start edge arrived during evaluation, the side that had begun to
   discharge lost its path to ground and flipped more than 1 ns later, at times
   the wrong way. An always-on NMOS between the input-pair drains fixed it.

Code errors from the simulator
   A 100 ps maximum step with the default ``trtol`` put the line delays ±5 ps
   off a 2 ps fixed-step run. The bench uses ``trtol=1``.

Falling edges too slow at ss
   The falling DIV edge took 4.3 ns to reach the last stage, longer than DIV's
   4 ns low time, so the last sense amplifier never precharged and the code
   stuck at 11. Reset devices of 0.6 µm on the stop line and 0.4 µm on the
   start line bring it to 2.3 ns.

Code boundary early
   Clocking each sense amplifier from its own stage's stop output put the
   boundary of codes 5 and 6 near 20 ps. Clocking from the stage's stop input
   moved it to 38 ps, still short of the 55 ps aimed for, so the loop locks
   with DIV about 17 ps earlier against DIV2 than intended.

Driven edges under the simulator's step control
   Once start and stop came through the loop's drivers, the bench's step
   control (1 ns maximum step, ``trtol=1``) put the offsets at the TDC's ports
   up to 1.7 ps off a run capped at 2 ps, and the offset moved 1 to 8 ps a
   conversion instead of 5. A 5 ps maximum step keeps them within 0.12 ps, at
   about three times the cost a time point.

Slow stop edge
   The last ``tspc_div2`` of the ripple counter drove the TDC's stop line
   directly, and its edge at the TDC rose in 104 ps from 20 to 80 % against
   22.5 ps for start. The first stages then resolved codes 1 to 3 within about
   10 ps at typical, and in three of five mismatch samples the staircase near
   the start of the line erred by more than one step, which shortened the
   linear range to 64.03 ps against the 60 ps limit. Two ``ref_buffer`` in
   parallel now drive the stop line inside ``tdc``. They move REF's place in lock
   about 70 ps later against DIV, so the retiming flop had to move first (the
   last entry of the closed loop).

Sweep over its CPU
   The tdc bench swept 47 conversions at a 5 ps increment at every corner
   (435 to 467 CPU s). Each corner now sweeps its own range with three or
   four conversions beyond either end, the window told from the supply, and
   the printed figures are the same to their last digit except boundary_ps,
   which moves by less than 0.07 ps.

Short sweep cycle moving the step
   A tdc bench on a 5 ns REF cycle at 50 % duty moved the ss step from 13.192
   to 13.651 ps. The last divider stage's dynamic nodes floated for a shorter
   time, so stop left 0.16 ps earlier and the 5 ps sweep crossed a transition
   lying within 0.2 ps of a sweep point, and the lines' falling edges and
   precharge (about 3.2 ns at ss) had not finished before the next edge. The
   bench keeps the loop's 4 ns low phase and shortens only the high phase to
   2 ns, and every code then matches the 8 ns sweep.

Divider layout
--------------

Labels moved onto contacts
   A label placed on a via or a tap contact went onto that layer when Magic
   saved the cell, so the port left its metal. Labels now sit beside vias and
   contacts.

Lanes drawn twice
   Lane positions such as 10.764999 and 10.765 µm were kept as two, so one
   net got two lanes. Positions are rounded to 1 nm before they are sorted.

Magic's port command hidden
   A script procedure named ``port`` replaced Magic's own command of that
   name. It is now called ``pin``.

Wide gates on turned devices (Gat.c, Act.c, Cnt.f)
   The gate pad of a device turned by 90° was painted across the whole
   device, which made one wide gate. The pad is now drawn at one end only.

Rules met by the first drawing (NW.e, M1.e, Gat.d, M1.c1)
   The n-tap strip started 0.2 µm from the well's edge at the cell ends, the
   ``vdd`` and ``vnw`` rails were 0.18 µm apart where wide metal needs
   0.22 µm, a turned clock PMOS came 0.035 to 0.065 µm from a neighbour's
   diffusion, and metal over some gate contacts lacked its 0.05 µm overlap.
   Each was moved to its rule, and DRC now finds nothing in the three cells.

Wiring that stopped the dividers
   The first drawing ran every net on its own full-width metal2 track over a
   5.1 µm channel between the rows. Extracted, the dynamic nodes carried 3 to
   8 fF and ``etspc_div23``'s ``ck`` 14.6 fF, against the 1 to 2 fF that the
   cells were sized for. ``etspc_div23``'s output swung only 0.25 to 1.0 V,
   the retiming flop stopped, and the drawn block failed at every corner. The
   block is now drawn a stage a column, PMOS over NMOS with a 0.66 µm gap and
   the output strapped in the column, with metal2 only for the long nets.
   The dynamic nodes carry 0.4 to 2.5 fF and ``ck`` 9.1 fF.

Opens at vias and gate pads
   A via1 painted on a poly contact replaced the contact, and a via1 drawn
   0.19 µm wide wrote no cut to the GDS, so LVS found opens. Vias are now
   0.2 µm and sit beside the pad cuts. The four fingers of the dummy inverter
   also lacked a strap between their two drains.

Rules met by the compact drawing (Gat.a, Gat.b, M1.b, M2.d, Act.d, M1.d)
   Risers met gate extensions centre to centre and left notches, pads came
   too close to gate ends, and some pads, vias and links came too close to
   their neighbours or were too small. Lines were extended by half a width,
   the columns set 1.13 µm apart (1.25 µm after a first stage), and the small
   pieces enlarged.

Extraction that timed out
   Magic's extraction of ``etspc_div23`` and ``dco_retime`` ran past its
   3 minutes while vias of a metal2 track touched the region of the ``vss``
   rail. With the track 0.1 µm higher and wider vias it takes a second. The
   cause was not found.

No operating point for the extracted cells at tt
   In ``benches/divider.sp`` at tt, gmin and source stepping found no
   operating point with ``etspc_div23`` or ``dco_retime`` extracted (a
   singular matrix at the tank node), although the devices equal the
   schematic's once fingers are merged, and the caps, diffusion areas and
   ``pre_layout`` were each ruled out. ``signoff/rodclk_divider.toml`` takes
   the operating point from 2 ns of transient at 10 ps steps
   (``optran 0 0 0 10p 2n 0`` in ``[spice] init``). With that start the
   schematic's pair at 30 mV above the common mode gives 13 glitches at tt
   where gmin stepping gave none, so that pair's margin depends on its start
   state (``runs/blocks.md``).

Closed loop
-----------

Bias not running at the start of the loop run
   With the enable rising at time zero, the bias took 18 ns to start and the
   DCO did not oscillate inside the 14 ns start-up run. The loop bench now
   holds the enable high from the operating point.

Phase integrator of the behavioural DCO
   Without a DC path the integrator node made the operating point singular,
   a 1e15 Ω leak stalled the time step at 0.4 ns, and a 1 GΩ leak charged the
   node to 4e9 V at the operating point. The integrating current is now zero at
   time zero and a 1 GΩ leak keeps the matrix regular.

Limit cycle in the first gear
   With the TDC on transistors the loop held codes 5 and 6 and set its lock
   flag, but the first gear (α×4, ρ×16 for 40 cycles) swung the phase 16 ps
   peak to peak, more than one TDC step either side of the boundary. A start
   from retained codes can run at the tracking gains (``WAKE_GEARS=0``); the
   wake-up gears stay for standby exit.

Start-up error larger than intended
   The first reference edge was placed from the TDC bench's boundary of codes 5
   and 6 (38 ps), but in the loop, measured from the edges at ``ref`` and
   ``div``, the boundary lies at 12 ps, so the transistor runs started 87 ps
   late instead of 50 ps. The TDC bench now drives the TDC through the loop's
   own drivers and gives 8.93 ps at typical, and the lock deck places its edge
   from that figure.

Transistor loop too slow for its limit
   The whole loop held 1184 transistors and its 48 cycles took 98 CPU
   minutes with the SPARSE solver. The kit's code register and decoder held
   536 of them although they switch once a reference cycle. The closed-loop
   deck now uses KLU, holds the register and decoder in the cosim wrapper with
   a kit inverter on each bank line (671 transistors), starts the tank at its
   amplitude and runs 32 cycles: 773 CPU seconds at typical.

Operating point failing with the tank set by initial conditions
   An initial condition of 1.0 V and 0.2 V on the tank nodes makes the
   operating point drive the coil with the tank voltage over its 2.5 Ω series
   loss, about 0.3 A, and with the register removed the operating point no
   longer converged. The tank is now started by half a DCO cycle of 17 mA
   across it, zero at the operating point, which leaves it at its steady
   amplitude.

First conversion lost to the reset synchroniser
   The logic's reset is released through two flops on REF, so with the first
   reference edge as the first conversion the filter started a cycle late.
   The deck gives one reference edge a period before the first valid
   conversion, which only clocks the synchroniser.

Reference close to the retiming flop's sampling edge
   DIV rises 544 ps after the DIV2 edge that launches it, so in lock at
   typical REF rose about 40 ps after the DIV2 edge that sampled it in
   ``ref_retime``. Sampling on the falling edge of DIV2 was the first fix
   tried, but the /16 ripple delay moves by 357 ps from ff to ss and REF with
   it, so the falling edge leaves 32 ps at ss where the flop decides 44 ps
   after its clock. No edge of DIV2 keeps 150 ps on both sides at all three
   corners. The flop is now clocked by ``div4`` from the first ripple stage
   (an inverter on ``c1b``), whose edges trail DIV by three stages and track
   it (``runs/retime.md``).

Tank frequency moved by the time step
   Trapezoidal integration lowers the tank's frequency by about (ωh)²/12, and
   the closed-loop deck at a 2.5 ps maximum step ran 3.7 MHz (about 15 fine
   codes) faster than at 5 ps. A preset taken from a bench at another step
   then starts the loop far from its lock code. The loop bench centres the
   fine code in a short run of the deck itself, at the step of the long run.

Retained codes lost with the fine fingers
   Building every fine segment of equal 0.7 µm fingers moved the DCO's
   frequency at the retained codes (band 34, fine 38) by 0.19 %, and in the
   lock deck the TDC saturated at code 0 from the fourth conversion. The codes
   were found again in the lock deck itself at its 5 ps step with the logic
   held in reset (band 32, fine 67), and the gains were normalised again
   (α = 6, ρ = 50).

Start placed at another threshold
   The first conversion was placed from edges read at 0.6 V, while
   ``measure/lock.py`` reads them at half of REF's peak, where DIV's 71 ps
   edge crosses 2.4 ps later. Both edges are now read at the measure's
   threshold, and the run starts within 0.2 ps of where it is placed.

Operating point at ss under KLU
   At ss and 105 °C the closed-loop deck's operating point ran into singular
   pivots in gmin and source stepping under KLU and ended in NaN, while SPARSE
   converged by source stepping. The loop bench now solves the operating point
   with SPARSE alone when KLU fails, and runs the KLU transient with ``.ic``
   of the supply nodes at those values, which hold their own solution.

Fine code centred on an unsettled bias
   The loop bench read the DCO's frequency at the preset codes before the tail
   bias had settled (time constant about 3 ns), so the fine preset was 1.5
   codes off at ff, and a ρ of 28 needed 50 to 150 cycles to remove it; the
   ff run stopped 15.5 ps below its lock point. The short run now lasts to
   18.5 ns and reads the frequency before the second DIV edge.

Hand-over read at a distant fine code
   The loop bench's run in lock read the deck's frequency at the preset code
   and moved the fine code 12 to 16 codes over the extracted mean fine gain.
   At 2.5 ps a step the tank runs 0.097 % faster than at the step run's 5 ps,
   and the local gain was 3 to 5 % above the mean, so the lock code was 0.4 to
   0.8 code off. The phase drifted 0.2 ps a cycle and the hand-over residual
   read −1.9 ps at tt, −2.2 ps at ff and −0.8 code at ss. The run now reads
   its frequency at the code that the step run's lock code and that shift
   predict, within one code of its own lock code (residuals 0.8 ps or less).

Hand-over too short for the check at 200 points
   The loop bench's run in lock at 1.25 ps a step missed the hand-over,
   residual −1.37 ps with the hold code set from the 2.5 ps shift (five codes
   above its lock code) and −1.13 ps with the hold code on its lock code, and
   read dj_ps 8.1 % and 15.5 % above the 2.5 ps run. Twelve conversions hold
   the hand-over's own settling, which changes from run to run by more than
   the step does. Not fixed: the check on the two-run form needs longer runs
   in lock at both steps (``runs/loop.md``).

Operating point with the output buffer's branch under KLU
   With out_buffer on its own supply branch (a kit rppd and cap_cmim) KLU
   found no operating point for the closed-loop deck at tt. The loop bench's
   SPARSE fallback holds the supply nodes there, and the lock deck holds them
   with ``.ic`` at SPARSE's values at tt.

Reset edge counted as a conversion
   Where the first conversion is the second DIV edge (ff), the reset
   synchroniser's REF edge was counted as a conversion, and the trajectory
   sat one cycle off the model's (model_error_pct 24.3 % against 2.9 %). The
   placement now gives the first conversion's time to the measurement.

Dithered start outside its window
   The lock deck moved its start by the dither cell's delay at level 0 plus
   half a TDC step (56.06 ps), but the lock point moved by only 52.3 ps, so
   the run started 56.72 ps from lock. The deck now moves the start by the
   measured 52.3 ps and starts 52.30 ps from lock. The 3.8 ps difference is
   not explained.

Dither lines over the device budget
   A kit buffer on each of the three dither level lines took the closed-loop
   deck to 710 transistors against 700. The lines reach only the cell's
   control inverters and settle 4 ns before a conversion, so the bridge now
   drives them directly (698 transistors).

Dithered lock run one cycle short
   With α and ρ normalised on the dither cell's own step (22 and 44), the lock
   run settled at cycle 23, so a conversion outside one step fell inside the
   last 16 of 38 and locked read 0. The deck runs 41 conversions.

Deterministic jitter from the package resonance (open)
   The supply rings near 0.93 GHz (0.5 nH against 60 pF) after every REF edge,
   and the output path's delay follows it at 0.45 to 0.64 ps/mV, which puts a
   2.2 to 2.6 ps pattern repeating every reference period on clk_out at every
   corner. With the dither and the lower α at tt, the loop also settles more
   slowly, and det_jitter reads 3.49 ps at tt (2.89 ps without the dither).
   out_buffer on its own filtered branch halves the pattern at tt on a
   diagnostic deck, but a branch for the whole output path stops the output
   divider at ss, whose supply margin is under 20 mV (``runs/pattern.md``).

Measurement
-----------

Spur read high at a 5 ps step
   The trapezoidal rule slows the tank by (ωh)²/12, and ngspice shortens its
   steps around the TDC, flop and code-line edges once a reference cycle, so
   the slowing itself varies at 125 MHz and reads as a spur of about −86 dBc
   at tt. The spur script adds back, at each edge, the phase lost to the
   slowing, from the record's own time steps. At tt the corrected 5 ps figure
   reads 1.1 dB above a 2.5 ps run.

Spur lock codes taken from an ideal supply
   The spur bench's supply network drops the DCO's supply by 6 to 9 mV, which
   puts 4.000 GHz 4.5 to 7 fine codes below the dco bench's code, and the stop
   edge was placed with the typical buffer delay at every corner. The codes
   and the buffer delay are now measured in the spur bench itself at each
   corner, and stop lands within 0.6 ps of its lock point.

Spur stop placed from the dither bench's cell delay
   The dither bench gives the cell's delay at level 0 as 54.66 ps at tt, but
   in the spur bench, on the supply network and driving the TDC's start, it
   reads 51.06 ps, and the cell's load on ``ref`` slows the reference buffer
   by 2 ps. Stop placed from the dither bench's figure would have landed
   3.6 ps (0.38 of a TDC step) late. Both delays are now read in the spur
   bench itself at each corner, and stop lands within 0.72 ps of its lock
   point less the level's delay.

Repeated time points in the waveform file
   ``wrdata`` at its default precision printed neighbouring time points equal,
   and the lock script refused the file. The deck sets ``numdgt=12`` and the
   script drops repeated breakpoints while still refusing time that runs back.

Bias
----

Missing start-up not caught
   The beta multiplier started from leakage on every supply ramp even with the
   start-up pull-down removed, so the bench still printed ``started = 1``. A
   standby-exit copy with a 2 µs deadline now fails without the pull-down.

Bench comparison silently true
   ``<`` inside ngspice's ``.control`` is input redirection, so a comparison
   failed silently and ``started`` stayed 1. The bench uses ``lt``, ``gt`` and
   ``and``, starts ``started`` at 0 and sets it only when every check passes.

Ripple on the DCO tail bias
   The DCO tail drain swinging at twice the DCO rate coupled ±50 mV onto
   ``vtail``. A 2 pF cap_cmim on ``vtail`` brings it to ±8 mV.

Bias current moving with supply
   With 0.26 µm devices and K = 4 the current moved ±4.8 % over 1.14 to
   1.26 V. A 0.5 µm core and output mirror with K = 8 give ±2.8 %.

Wide single-finger devices
   A 32 µm single-finger PMOS gave 42 µA where about 107 µA was expected,
   because the model card covers 0.15 to 10 µm a finger. Every device wider
   than 10 µm uses ``ng`` to stay within it.

Phase-domain model
------------------

Command bench without its cells
   signoff gives a command bench that names no cells an empty netlist, and
   the model's first block deck stopped on an unknown ``bias_beta``. The
   model and loop benches list the cells that their decks instantiate.

TDC read before its last stages decided at ss
   At ss the stop path is 190 ps slower than at tt, so stop came 436 ps after
   start in the extraction's first conversion and the code was read before the
   last stages had decided. The code is now read 1.5 ns after the later of the
   two edges, and the first run is placed for every corner's path delays.

TDC search creeping
   The extraction's prediction of the next code boundary was 3 to 5 ps off, so
   its bisection crept a few picoseconds a run and once took the step from a
   bracket 141 ps wide (32.9 ps, bandwidth 4.23 MHz). A prediction near a
   bracket's end now steps in by half a step, and the extraction fails on any
   bracket still too wide.

Temperature slope from an ideal tail
   The model took the DCO's slope from a dco bench with an ideal tail
   reference (−5.1 ppm/K). With ``bias_beta`` the tail current rises about
   0.09 %/K and the slope is −32 to −40 ppm/K, so 40 °C of drift in standby
   moves the lock code by 22 to 25 codes (``runs/model.md``).

Relock after drift too slow at ff
   At ff the 21.8-code drift exceeds what α×4 corrects at a saturated
   conversion (20.6 codes), so the phase hovered at the end of the TDC range,
   saturated in about half the conversions. The steering's count of 32
   saturated conversions kept restarting and the integrator moved at the
   tracking ρ, so relock took 7.0 µs. A restart from retained codes now takes
   its own gears (60 cycles at α×4 and ρ×32, then 60 at α×1 and ρ×2, with α×8
   at a saturated conversion), and relocks in 0.29 to 0.82 µs in the model.

Stiffer gears breaking calibration
   One gear schedule served every start, so a stiffer first gear with α×8
   when saturated also changed calibration. The band search took another path
   and the gain measurement read ρ 42 against the model's 45, and in tracking
   α×8 nearly held a 55-code frequency error with the proportional term alone,
   so the integrator moved only 0.7 codes of it. Both logic bench cases
   failed. The stiffer gears now apply only to a restart from retained codes.

Bandwidth high at ss in the model
   The model took the dither's delay step as an eighth of the TDC step (1.9 ps
   at ss), larger than the 1 ps modulation, and read 2.57 MHz. It now takes
   the ``ref_dither`` step at each corner (1.41 ps at ss) and reads 2.29 MHz.

Relock run without a figure
   A relock run that had not settled by its last cycle stopped the model bench,
   so a circuit that could not relock gave no figure at all. Such a run now
   reads its own length, a lower bound, and the row fails with it.
