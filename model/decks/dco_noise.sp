dco noise: device noise currents into p and n with the tank held at points along the cycle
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
cp p 0 15f
cn n 0 15f
@drivers@

* The sources hold p and n where the cycle puts them, and their currents are the
* noise that the devices inject into each node.
vholdp p 0 dc 0.6 ac 1
vholdn n 0 dc 0.6
hsensep sensep 0 vholdp 1
hsensen sensen 0 vholdn 1
esum sensesum 0 poly(2) sensep 0 sensen 0 0 1 1

* SPARSE, since KLU breaks the noise analysis
.control
set num_threads=1
set filetype=ascii
* Each operating point starts from gmin stepping, which at tt halved this deck's
* CPU and moved its white phase noise by 0.07 % (runs/model.md).
option noopiter
@runs@
rusage all
.endc
.end
