loop_cosim with kit cells on both sides

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice

vdd vdd 0 1.2

* reference squared by two kit inverters, as from the reference buffer, and
* the register clock from two more, as from the retiming flop
vsrc src 0 pulse(0 1.2 1n 200p 200p 3.8n 8n)
rsrc src srcr 1k
xbuf0 refb srcr vdd 0 sg13g2_inv_1
xbuf1 ref refb vdd 0 sg13g2_inv_2
xbuf2 ckrb ref vdd 0 sg13g2_inv_1
xbuf3 ckr ckrb vdd 0 sg13g2_inv_1
vrst rst_n 0 pwl(0 0 20.5n 0 20.6n 1.2)
vbase base 0 1.2
vmid mid 0 pulse(1.2 0 69.6n 50p 50p 1u 2u)

abridge [ref rst_n ckr base base base base base mid mid mid 0 0 0 0]
+ [dref drst dckr dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11] input
.model input adc_bridge(in_low=0.5 in_high=0.7 rise_delay=10p fall_delay=10p)

alogic [dref drst dckr dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11]
+ [dc0 dc1 dc2 dc3 dc4 dc5 df0 df1 df2 dt1 dt2 dt3 dt4 dt5 dt6 dt7 dt8 dt9 dt10 dt11 dt12 dt13 dt14 dt15 dlock] null logic
.model logic d_cosim simulation="ivlng" sim_args=["loop_cosim.vvp"] delay=10p

aout [dc0 dc1 dc2 dc3 dc4 dc5 df0 df1 df2 dt1 dt2 dt3 dt4 dt5 dt6 dt7 dt8 dt9 dt10 dt11 dt12 dt13 dt14 dt15 dlock]
+ [c0_n c1_n c2_n c3_n c4_n c5_n f0_n f1_n f2_n t1_n t2_n t3_n t4_n t5_n t6_n t7_n t8_n t9_n t10_n t11_n t12_n t13_n t14_n t15_n lock] output
.model output dac_bridge(out_low=0 out_high=1.2 t_rise=40p t_fall=40p)

* bank drivers
xc0 c0 c0_n vdd 0 sg13g2_inv_1
xc1 c1 c1_n vdd 0 sg13g2_inv_1
xc2 c2 c2_n vdd 0 sg13g2_inv_1
xc3 c3 c3_n vdd 0 sg13g2_inv_1
xc4 c4 c4_n vdd 0 sg13g2_inv_1
xc5 c5 c5_n vdd 0 sg13g2_inv_1
xf0 f0 f0_n vdd 0 sg13g2_inv_1
xf1 f1 f1_n vdd 0 sg13g2_inv_1
xf2 f2 f2_n vdd 0 sg13g2_inv_1
xt1 t1 t1_n vdd 0 sg13g2_inv_1
xt2 t2 t2_n vdd 0 sg13g2_inv_1
xt3 t3 t3_n vdd 0 sg13g2_inv_1
xt4 t4 t4_n vdd 0 sg13g2_inv_1
xt5 t5 t5_n vdd 0 sg13g2_inv_1
xt6 t6 t6_n vdd 0 sg13g2_inv_1
xt7 t7 t7_n vdd 0 sg13g2_inv_1
xt8 t8 t8_n vdd 0 sg13g2_inv_1
xt9 t9 t9_n vdd 0 sg13g2_inv_1
xt10 t10 t10_n vdd 0 sg13g2_inv_1
xt11 t11 t11_n vdd 0 sg13g2_inv_1
xt12 t12 t12_n vdd 0 sg13g2_inv_1
xt13 t13 t13_n vdd 0 sg13g2_inv_1
xt14 t14 t14_n vdd 0 sg13g2_inv_1
xt15 t15 t15_n vdd 0 sg13g2_inv_1

.control
set num_threads=1
set wr_singlescale
option klu
tran 1p 100n 0 5p
wrdata loop_cosim_kit.txt v(ref) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(f0) v(f1) v(f2) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15)
.endc

.end
