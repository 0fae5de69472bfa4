dco codes: tank frequency at chosen codes, tail bias from bias_beta, kit drivers on the bank lines
.include @header@
.include @netlist@
.include @stdcells@
.include @root@/spice/dco.sp
.include @root@/spice/coil.sp

vsup vdd 0 {vdd}
ven ens 0 {vdd}
ren ens en 1k
xbias en en vtail vnw vdd 0 bias_beta

xtank p n vtail en c0 c1 c2 c3 c4 c5 f0 f1 f2
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vdd 0 dco_tank

* the dividers' load on each side at this corner
@load@

* bank drivers, one kit inverter a line as the register's output stage
@drivers@
.ic v(p)=1.1 v(n)=0.2

btemp tsense 0 v=temper

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap klu
tran 5p @stop@ 0 5p
let vd = v(p)-v(n)
let idd = -i(vsup)
wrdata @table@ vd idd tsense
rusage all
@other_run@
.endc
.end
