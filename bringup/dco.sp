* behavioural dco tank for loop bring-up: same ports as dco_tank of spice/dco.sp
.subckt dco_tank p n vtail en c0 c1 c2 c3 c4 c5 f0 f1 f2
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vdd vss
+ kfine=250e3 kcoarse=11e6

* code from the bank lines
bfine fine 0 v='(v(f0)>0.6)+2*(v(f1)>0.6)+4*(v(f2)>0.6)
+ + 8*((v(t1)>0.6)+(v(t2)>0.6)+(v(t3)>0.6)+(v(t4)>0.6)+(v(t5)>0.6)+(v(t6)>0.6)+(v(t7)>0.6)+(v(t8)>0.6)+(v(t9)>0.6)+(v(t10)>0.6)+(v(t11)>0.6)+(v(t12)>0.6)+(v(t13)>0.6)+(v(t14)>0.6)+(v(t15)>0.6))'
bcoarse coarse 0 v='(v(c0)>0.6)+2*(v(c1)>0.6)+4*(v(c2)>0.6)+8*(v(c3)>0.6)+16*(v(c4)>0.6)+32*(v(c5)>0.6)'

* frequency and phase, 4.000 GHz at the typical lock codes
bfreq fr 0 v='4e9 + kfine*(v(fine)-38) + kcoarse*(v(coarse)-34)'
bphase 0 phase i='v(fr)*1e-9*(time > 0)'
cphase phase 0 1e-9
* a leak far below the integrating current keeps the operating point solvable
rphase phase 0 1e9
bp tp 0 v='0.6 + 0.45*sin(2*3.141592653589793*v(phase))*(v(en) > 0.6)'
bn tn 0 v='0.6 - 0.45*sin(2*3.141592653589793*v(phase))*(v(en) > 0.6)'
rp tp p 100
rn tn n 100
.ends
