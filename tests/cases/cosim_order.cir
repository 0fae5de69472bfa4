d_cosim port order

v0 n0 0 pulse(0 1.2 1n 20p 20p 100n 200n)
v1 n1 0 pulse(0 1.2 2n 20p 20p 100n 200n)
v2 n2 0 pulse(0 1.2 3n 20p 20p 100n 200n)
v3 n3 0 pulse(0 1.2 4n 20p 20p 100n 200n)

abridge [n0 n1 n2 n3] [i0 i1 i2 i3] input
.model input adc_bridge(in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p)

aorder [i0 i1 i2 i3] [o0 o1 o2 o3] null order
.model order d_cosim simulation="ivlng" sim_args=["cosim_order.vvp"] delay=10p

aout [o0 o1 o2 o3] [a0 a1 a2 a3] output
.model output dac_bridge(out_low=0 out_high=1.2 t_rise=20p t_fall=20p)

c0 a0 0 5f
c1 a1 0 5f
c2 a2 0 5f
c3 a3 0 5f

.control
set num_threads=1
option klu
tran 10p 16n
meas tran rise0 when v(a0)=0.6 rise=1
meas tran rise1 when v(a1)=0.6 rise=1
meas tran rise2 when v(a2)=0.6 rise=1
meas tran rise3 when v(a3)=0.6 rise=1
.endc

.end
