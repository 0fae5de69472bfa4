rodclk closed loop, every analog block on transistors, logic in d_cosim
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/dco.sp
.include $ROOT/spice/coil.sp
.include $ROOT/spice/div32.sp
.include $ROOT/spice/outdiv.sp
.include $ROOT/spice/tdc.sp
.include $ROOT/spice/rodclk.sp
.include $ROOT/benches/supply.sp
.include $ROOT/benches/loop_harness.sp

* Second reference edge, the first conversion that the filter uses: the first
* DIV edge at the preset codes (8.3390 ns) less the code 5 to 6 boundary of
* the tdc bench at tt, the 50 ps error, the reference buffer's delay (138.9 ps
* from the source's start) and the dither's shift of the lock point. Both edges
* are read at half of REF's peak, as measure/lock.py reads them, because DIV's
* slow edge crosses 0.6 V 2.4 ps earlier. The boundary is negative, since the
* TDC's own stop driver delays DIV by more than the lines' offset. The first
* edge, 8 ns earlier, clocks the logic's reset synchroniser.
.param boundary=-61.05p

* The dithered loop holds the mean of e at zero, so its lock point lies after
* the undithered one by the cell's delay at level 0 and about half a TDC step.
* The shift is the one measured in the first dithered run of this deck at tt
* (runs/dither.md), 3.8 ps less than the cell's delay read here on the first
* edge (51.4 ps) plus half the undithered run's fitted step (9.31 ps).
.param dither_shift=52.3p
.param tref={8.3390n-boundary-50p-138.9p-dither_shift}

* The tank starts at its steady amplitude (0.97 V differential peak) from
* half a cycle of current, which the operating point does not see.
istart xtop.p xtop.n pwl(0 0 2p 17m 123p 17m 125p 0)

* KLU finds no operating point with out_buffer on its own supply branch, so
* the supply nodes are held at the one that SPARSE finds at tt.
.ic v(vdd)=1.1942 v(xsupply.core)=1.19972

* 41 conversions, for a start that settles within one step by cycle 25 and
* then holds 16 cycles in lock
.options method=trap klu
.tran 5p 333n 0 5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(ref) v(div) v(lock) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11)
run
rusage all
wrdata lock.dat v(ref) v(div) v(lock) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11)
.endc
.end
