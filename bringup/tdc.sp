* behavioural vernier tdc for bring-up: same ports as spice/tdc.sp
* start is delayed 10 ps a stage and sampled by stop, so q(k) = 1 when
* stop lags start by more than k steps
.subckt tdc start stop q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 en vdd vss
aread [start stop] [s0 clock] reader
ad1 s0 s1 step
ad2 s1 s2 step
ad3 s2 s3 step
ad4 s3 s4 step
ad5 s4 s5 step
ad6 s5 s6 step
ad7 s6 s7 step
ad8 s7 s8 step
ad9 s8 s9 step
ad10 s9 s10 step
ad11 s10 s11 step
ad12 s11 s12 step
af1 s1 clock zero zero b0 nb0 flop
af2 s2 clock zero zero b1 nb1 flop
af3 s3 clock zero zero b2 nb2 flop
af4 s4 clock zero zero b3 nb3 flop
af5 s5 clock zero zero b4 nb4 flop
af6 s6 clock zero zero b5 nb5 flop
af7 s7 clock zero zero b6 nb6 flop
af8 s8 clock zero zero b7 nb7 flop
af9 s9 clock zero zero b8 nb8 flop
af10 s10 clock zero zero b9 nb9 flop
af11 s11 clock zero zero b10 nb10 flop
af12 s12 clock zero zero b11 nb11 flop
azero zero low
awrite [b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11] [q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11] writer
.model reader adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model step d_buffer(rise_delay=10p fall_delay=10p)
.model flop d_dff(clk_delay=300p set_delay=300p reset_delay=300p rise_delay=1p fall_delay=1p)
.model low d_pulldown
.model writer dac_bridge(out_low=0 out_high=1.2 t_rise=30p t_fall=30p)
.ends
