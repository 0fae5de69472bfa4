tdc transfer over a swept stop-to-start offset

.include $ROOT/spice/tdc.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* The stop edge moves 5 ps later every reference cycle. The sweep runs past both
* ends of the range at the slow corner, where the step is largest.
.param period=8n
.param first=-50p
.param increment=5p
.param conversions=46
.param length={period*conversions+1n}
.csparam length={length}
.csparam supply={vdd}

vsupply vdd 0 {vdd}
venable en 0 {vdd}

* reference and divider edges
vref refsource 0 pulse(0 {vdd} 1n 40p 40p {period/2-40p} {period})
rref refsource start 100
vdiv divsource 0 pulse(0 {vdd} {1n+first} 40p 40p {period/2-40p} {period+increment})
rdiv divsource stop 100

xtdc start stop q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 en vdd 0 tdc

.control
set num_threads=1
* Tightening trtol keeps the line delays within 0.5 ps of a 2 ps fixed-step run,
* at a third of its cost.
option method=trap trtol=1
tran 10p $&length 0 1n
meas tran supply_current avg i(vsupply)
let power_uw = -supply_current*$&supply*1e6
print power_uw
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata tdc_transfer.txt v(start) v(stop) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11)
.endc
.end
