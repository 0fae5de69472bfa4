loop_cosim digital bench

* reference, register clock 300 ps behind it, and reset
vref ref 0 pulse(0 1.2 1n 50p 50p 3.95n 8n)
vckr ckr 0 pulse(0 1.2 1.3n 50p 50p 3.95n 8n)
vrst rst_n 0 pwl(0 0 20.5n 0 20.55n 1.2)

* tdc word: code 8 to 201.6 ns, code 5 to 401.6 ns, then code 12
vbase base 0 1.2
vmid mid 0 pulse(1.2 0 201.6n 50p 50p 200n 2u)
vtop top 0 pulse(0 1.2 401.6n 50p 50p 1u 2u)

* bridges take the input window of a kit inverter
abridge [ref rst_n ckr base base base base base mid mid mid top top top top]
+ [dref drst dckr dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11] input
.model input adc_bridge(in_low=0.5 in_high=0.7 rise_delay=10p fall_delay=10p)

alogic [dref drst dckr dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11]
+ [dc0 dc1 dc2 dc3 dc4 dc5 df0 df1 df2 dt1 dt2 dt3 dt4 dt5 dt6 dt7 dt8 dt9 dt10 dt11 dt12 dt13 dt14 dt15 dlock] null logic
.model logic d_cosim simulation="ivlng" sim_args=["loop_cosim.vvp"] delay=10p

aout [dc0 dc1 dc2 dc3 dc4 dc5 df0 df1 df2 dt1 dt2 dt3 dt4 dt5 dt6 dt7 dt8 dt9 dt10 dt11 dt12 dt13 dt14 dt15 dlock]
+ [c0_n c1_n c2_n c3_n c4_n c5_n f0_n f1_n f2_n t1_n t2_n t3_n t4_n t5_n t6_n t7_n t8_n t9_n t10_n t11_n t12_n t13_n t14_n t15_n lock] output
.model output dac_bridge(out_low=0 out_high=1.2 t_rise=30p t_fall=30p)

* bank driver inputs
cc0 c0_n 0 5f
cc1 c1_n 0 5f
cc2 c2_n 0 5f
cc3 c3_n 0 5f
cc4 c4_n 0 5f
cc5 c5_n 0 5f
cf0 f0_n 0 5f
cf1 f1_n 0 5f
cf2 f2_n 0 5f
ct1 t1_n 0 5f
ct2 t2_n 0 5f
ct3 t3_n 0 5f
ct4 t4_n 0 5f
ct5 t5_n 0 5f
ct6 t6_n 0 5f
ct7 t7_n 0 5f
ct8 t8_n 0 5f
ct9 t9_n 0 5f
ct10 t10_n 0 5f
ct11 t11_n 0 5f
ct12 t12_n 0 5f
ct13 t13_n 0 5f
ct14 t14_n 0 5f
ct15 t15_n 0 5f
clock lock 0 5f

.control
set num_threads=1
set wr_singlescale
option klu
tran 10p 560n
wrdata loop_cosim.txt v(ref) v(c0_n) v(c1_n) v(c2_n) v(c3_n) v(c4_n) v(c5_n) v(f0_n) v(f1_n) v(f2_n) v(t1_n) v(t2_n) v(t3_n) v(t4_n) v(t5_n) v(t6_n) v(t7_n) v(t8_n) v(t9_n) v(t10_n) v(t11_n) v(t12_n) v(t13_n) v(t14_n) v(t15_n) v(lock)
.endc

.end
