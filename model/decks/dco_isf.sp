dco isf: a kicked and an unkicked tank at the lock code, charge kicks into p of the first
.include @header@
.include @netlist@
.include @stdcells@
.include @root@/spice/dco.sp
.include @root@/spice/coil.sp

vsup vdd 0 {vdd}
ven ens 0 {vdd}
ren ens en 1k

* kicked tank
xbias en en vtail vnw vdd 0 bias_beta
xtank p n vtail en c0 c1 c2 c3 c4 c5 f0 f1 f2
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vdd 0 dco_tank
@load@
@drivers@

* unkicked tank, with its own bias and drivers so that the kicks reach it through no shared node
xbiasu en en vtailu vnwu vdd 0 bias_beta
xtanku pu nu vtailu en c0u c1u c2u c3u c4u c5u f0u f1u f2u
+ t1u t2u t3u t4u t5u t6u t7u t8u t9u t10u t11u t12u t13u t14u t15u vdd 0 dco_tank
@load_unkicked@
@drivers_unkicked@

* charge kicks
ikick 0 p pwl(@kicks@)

.ic v(p)=1.1 v(n)=0.2 v(pu)=1.1 v(nu)=0.2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap klu
tran @step@ @stop@ 0 @step@
let vk = v(p)-v(n)
let vu = v(pu)-v(nu)
wrdata @table@ vk vu v(pu) v(nu)
rusage all
.endc
.end
