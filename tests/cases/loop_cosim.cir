loop_cosim digital bench

* reference and reset
vref ref 0 pulse(0 1.2 1n 50p 50p 3.95n 8n)
vrst rst_n 0 pwl(0 0 20.5n 0 20.55n 1.2)

* tdc word: code 8 to 201.6 ns, code 5 to 401.6 ns, then code 12
vbase base 0 1.2
vmid mid 0 pulse(1.2 0 201.6n 50p 50p 200n 2u)
vtop top 0 pulse(0 1.2 401.6n 50p 50p 1u 2u)

* bridges take the input window of a kit inverter
abridge [ref rst_n base base base base base mid mid mid top top top top]
+ [dref drst dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11] input
.model input adc_bridge(in_low=0.5 in_high=0.7 rise_delay=10p fall_delay=10p)

alogic [dref drst dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11]
+ [dd0 dd1 dd2 dd3 dd4 dd5 dd6 dd7 dd8 dd9 dd10 dd11 dd12 dlock] null logic
.model logic d_cosim simulation="ivlng" sim_args=["loop_cosim.vvp"] delay=10p

aout [dd0 dd1 dd2 dd3 dd4 dd5 dd6 dd7 dd8 dd9 dd10 dd11 dd12 dlock]
+ [d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 lock] output
.model output dac_bridge(out_low=0 out_high=1.2 t_rise=30p t_fall=30p)

* code register inputs
c0 d0 0 5f
c1 d1 0 5f
c2 d2 0 5f
c3 d3 0 5f
c4 d4 0 5f
c5 d5 0 5f
c6 d6 0 5f
c7 d7 0 5f
c8 d8 0 5f
c9 d9 0 5f
c10 d10 0 5f
c11 d11 0 5f
c12 d12 0 5f
clock lock 0 5f

.control
set num_threads=1
tran 10p 560n
wrdata loop_cosim.txt v(ref) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(lock)
.endc

.end
