loop_cosim with kit cells on both sides

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice

vdd vdd 0 1.2

* reference squared by two kit inverters, as from the reference buffer
vsrc src 0 pulse(0 1.2 1n 200p 200p 3.8n 8n)
rsrc src srcr 1k
xbuf0 refb srcr vdd 0 sg13g2_inv_1
xbuf1 ref refb vdd 0 sg13g2_inv_2
vrst rst_n 0 pwl(0 0 20.5n 0 20.6n 1.2)
vbase base 0 1.2
vmid mid 0 pulse(1.2 0 69.6n 50p 50p 1u 2u)

abridge [ref rst_n base base base base base mid mid mid 0 0 0 0]
+ [dref drst dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11] input
.model input adc_bridge(in_low=0.5 in_high=0.7 rise_delay=10p fall_delay=10p)

alogic [dref drst dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11]
+ [dd0 dd1 dd2 dd3 dd4 dd5 dd6 dd7 dd8 dd9 dd10 dd11 dd12 dlock] null logic
.model logic d_cosim simulation="ivlng" sim_args=["loop_cosim.vvp"] delay=10p

aout [dd0 dd1 dd2 dd3 dd4 dd5 dd6 dd7 dd8 dd9 dd10 dd11 dd12 dlock]
+ [d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 lock] output
.model output dac_bridge(out_low=0 out_high=1.2 t_rise=30p t_fall=30p)

* code register inputs
x0 nd0 d0 vdd 0 sg13g2_inv_1
x1 nd1 d1 vdd 0 sg13g2_inv_1
x2 nd2 d2 vdd 0 sg13g2_inv_1
x3 nd3 d3 vdd 0 sg13g2_inv_1
x4 nd4 d4 vdd 0 sg13g2_inv_1
x5 nd5 d5 vdd 0 sg13g2_inv_1
x6 nd6 d6 vdd 0 sg13g2_inv_1

.control
set num_threads=1
tran 1p 100n 0 5p
wrdata loop_cosim_kit.txt v(ref) v(nd0) v(nd1) v(nd2) v(nd3) v(nd4) v(nd5) v(nd6)
.endc

.end
