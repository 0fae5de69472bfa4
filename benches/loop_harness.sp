* closed-loop harness: sources, the analog top and the logic in d_cosim

* supply through the package, decoupling and grid, and controls
vsupply pad 0 {vdd}
xsupply pad vdd 0 supply_network
ven en 0 {vdd}
vrst rstsrc 0 pwl(0 0 2n 0 2.05n {vdd})
rrst rstsrc rst_n 1k
vsel sel3 0 0

* reference from a 50 ohm source with 100 ps edges
vref refsrc 0 pulse(0 {vdd} {tref} 100p 100p 3.9n 8n)
rref refsrc ref_in 50

xtop ref_in clk_out sel3 en rst_n ref ckr div
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 vdd 0 rodclk_analog
cspine clk_out 0 200f

* loop logic
aread [ref rst_n q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11] [l_ref l_rst l_q0 l_q1 l_q2 l_q3 l_q4 l_q5 l_q6 l_q7 l_q8 l_q9 l_q10 l_q11] logic_in
alogic [l_ref l_rst l_q0 l_q1 l_q2 l_q3 l_q4 l_q5 l_q6 l_q7 l_q8 l_q9 l_q10 l_q11] [l_d0 l_d1 l_d2 l_d3 l_d4 l_d5 l_d6 l_d7 l_d8 l_d9 l_d10 l_d11 l_d12 l_lock] null loop_logic
awrite [l_d0 l_d1 l_d2 l_d3 l_d4 l_d5 l_d6 l_d7 l_d8 l_d9 l_d10 l_d11 l_d12 l_lock] [d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 lock] logic_out
.model logic_in adc_bridge(in_low=0.5 in_high=0.7 rise_delay=10p fall_delay=10p)
.model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=40p t_fall=40p)
.model loop_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/loop_cosim.vvp"] delay=10p
