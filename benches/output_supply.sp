output path supply step: outdiv and out_buffer from an ideal tank with a step on vdd
.include $ROOT/spice/outdiv.sp

* tank swing and common mode of one corner's lock, and the step, written by measure/pattern.py
.include stimulus.sp

* ideal supply with a step of dv at 3 ns
vsupply vdd 0 pwl(0 {vdd} 3n {vdd} 3.02n {vdd+dv})
ven en 0 {vdd}
vsel sel3 0 0

* the well bias follows vdd through its own capacitor as in the top
xbias en en vtail vnw vdd 0 bias_beta

* ideal tank at the corner's common mode and swing, which does not follow the step
vp p 0 dc 0 sin({common} {swing} 4g 0 0 0)
vn n 0 dc 0 sin({common} {swing} 4g 0 0 180)
cp p 0 15f
cn n 0 15f

xout p sel3 retimed en vnw vdd 0 outdiv
xbuf retimed clk_out en vdd 0 out_buffer
cspine clk_out 0 200f

.options method=trap klu
.tran 1e-12 6n 0 1e-12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(p) v(n) v(clk_out) v(vdd) v(vnw)
run
wrdata supply_step.dat v(p) v(n) v(clk_out) v(vdd) v(vnw)
rusage all
.endc
.end
