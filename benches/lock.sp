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

* first reference edge, placed for a 50 ps error at the first conversion from
* a 14 ns start-up run of this deck (bringup/compose.py 5)
.param tref=8.5632n

.save v(ref) v(div) v(lock) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11)
.ic v(xtop.p)=1.0 v(xtop.n)=0.2
.options method=trap
.tran 5p 392n 0 5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
run
rusage time
wrdata lock.dat v(ref) v(div) v(lock) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11)
.endc
.end
