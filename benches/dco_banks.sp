* tank with one kit inverter on each bank line, and the code register and decoder as
* XSPICE gates, ports as dco
.subckt dco_banks p n vtail en d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 ckr rst_n vdd vss
xtank p n vtail en c0 c1 c2 c3 c4 c5 f0 f1 f2
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vdd vss dco_tank

* bank drivers, the register's output stage
xc0 c0 c0_n vdd vss sg13g2_inv_1
xc1 c1 c1_n vdd vss sg13g2_inv_1
xc2 c2 c2_n vdd vss sg13g2_inv_1
xc3 c3 c3_n vdd vss sg13g2_inv_1
xc4 c4 c4_n vdd vss sg13g2_inv_1
xc5 c5 c5_n vdd vss sg13g2_inv_1
xf0 f0 f0_n vdd vss sg13g2_inv_1
xf1 f1 f1_n vdd vss sg13g2_inv_1
xf2 f2 f2_n vdd vss sg13g2_inv_1
xt1 t1 t1_n vdd vss sg13g2_inv_1
xt2 t2 t2_n vdd vss sg13g2_inv_1
xt3 t3 t3_n vdd vss sg13g2_inv_1
xt4 t4 t4_n vdd vss sg13g2_inv_1
xt5 t5 t5_n vdd vss sg13g2_inv_1
xt6 t6 t6_n vdd vss sg13g2_inv_1
xt7 t7 t7_n vdd vss sg13g2_inv_1
xt8 t8 t8_n vdd vss sg13g2_inv_1
xt9 t9 t9_n vdd vss sg13g2_inv_1
xt10 t10 t10_n vdd vss sg13g2_inv_1
xt11 t11 t11_n vdd vss sg13g2_inv_1
xt12 t12 t12_n vdd vss sg13g2_inv_1
xt13 t13 t13_n vdd vss sg13g2_inv_1
xt14 t14 t14_n vdd vss sg13g2_inv_1
xt15 t15 t15_n vdd vss sg13g2_inv_1

* inputs
aread [d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 ckr rst_n]
+ [l_d0 l_d1 l_d2 l_d3 l_d4 l_d5 l_d6 l_d7 l_d8 l_d9 l_d10 l_d11 l_d12 l_ckr l_rst_n] bank_in
aclock l_ckr l_clk bank_gate
areset l_rst_n l_reset bank_gate

* code register, loads on the falling edge of ckr; fine[6] and coarse[5] stored inverted
* so that reset gives the middle code
ar0 l_d0 l_clk null l_reset l_f0 l_f0_n bank_flop
ar1 l_d1 l_clk null l_reset l_f1 l_f1_n bank_flop
ar2 l_d2 l_clk null l_reset l_f2 l_f2_n bank_flop
ar3 l_d3 l_clk null l_reset l_b0 l_b0_n bank_flop
ar4 l_d4 l_clk null l_reset l_b1 l_b1_n bank_flop
ar5 l_d5 l_clk null l_reset l_b2 l_b2_n bank_flop
ar7 l_d7 l_clk null l_reset l_c0 l_c0_n bank_flop
ar8 l_d8 l_clk null l_reset l_c1 l_c1_n bank_flop
ar9 l_d9 l_clk null l_reset l_c2 l_c2_n bank_flop
ar10 l_d10 l_clk null l_reset l_c3 l_c3_n bank_flop
ar11 l_d11 l_clk null l_reset l_c4 l_c4_n bank_flop
ai6 l_d6 l_d6_n bank_gate
ar6 l_d6_n l_clk null l_reset l_b3_n l_t8 bank_flop
ai12 l_d12 l_d12_n bank_gate
ar12 l_d12_n l_clk null l_reset l_c5_n l_c5 bank_flop

* thermometer decoder, fine[6:3] to t1..t15, as in the dco subcircuit
av1 [l_b1_n l_b0_n] l_v1 bank_nand
av3 [l_b1_n l_b0_n] l_v3 bank_nor
au1 [l_b2 l_v1] l_u1_n bank_nor
au2 [l_b2 l_b1] l_u2_n bank_nor
au3 [l_b2 l_v3] l_u3_n bank_nor
au5 [l_b2 l_v1] l_u5_n bank_nand
au6 [l_b2 l_b1] l_u6_n bank_nand
au7 [l_b2 l_v3] l_u7_n bank_nand
ad1 [l_b3_n l_u1_n] l_t1 bank_nand
ad2 [l_b3_n l_u2_n] l_t2 bank_nand
ad3 [l_b3_n l_u3_n] l_t3 bank_nand
ad4 [l_b3_n l_b2_n] l_t4 bank_nand
ad5 [l_b3_n l_u5_n] l_t5 bank_nand
ad6 [l_b3_n l_u6_n] l_t6 bank_nand
ad7 [l_b3_n l_u7_n] l_t7 bank_nand
ad9 [l_b3_n l_u1_n] l_t9 bank_nor
ad10 [l_b3_n l_u2_n] l_t10 bank_nor
ad11 [l_b3_n l_u3_n] l_t11 bank_nor
ad12 [l_b3_n l_b2_n] l_t12 bank_nor
ad13 [l_b3_n l_u5_n] l_t13 bank_nor
ad14 [l_b3_n l_u6_n] l_t14 bank_nor
ad15 [l_b3_n l_u7_n] l_t15 bank_nor

* the drivers' inputs take each line's complement
ao0 l_c0 l_c0_drive bank_gate
ao1 l_c1 l_c1_drive bank_gate
ao2 l_c2 l_c2_drive bank_gate
ao3 l_c3 l_c3_drive bank_gate
ao4 l_c4 l_c4_drive bank_gate
ao5 l_c5 l_c5_drive bank_gate
ao6 l_f0 l_f0_drive bank_gate
ao7 l_f1 l_f1_drive bank_gate
ao8 l_f2 l_f2_drive bank_gate
ao9 l_t1 l_t1_drive bank_gate
ao10 l_t2 l_t2_drive bank_gate
ao11 l_t3 l_t3_drive bank_gate
ao12 l_t4 l_t4_drive bank_gate
ao13 l_t5 l_t5_drive bank_gate
ao14 l_t6 l_t6_drive bank_gate
ao15 l_t7 l_t7_drive bank_gate
ao16 l_t8 l_t8_drive bank_gate
ao17 l_t9 l_t9_drive bank_gate
ao18 l_t10 l_t10_drive bank_gate
ao19 l_t11 l_t11_drive bank_gate
ao20 l_t12 l_t12_drive bank_gate
ao21 l_t13 l_t13_drive bank_gate
ao22 l_t14 l_t14_drive bank_gate
ao23 l_t15 l_t15_drive bank_gate
awrite [l_c0_drive l_c1_drive l_c2_drive l_c3_drive l_c4_drive l_c5_drive l_f0_drive l_f1_drive
+ l_f2_drive l_t1_drive l_t2_drive l_t3_drive l_t4_drive l_t5_drive l_t6_drive l_t7_drive l_t8_drive
+ l_t9_drive l_t10_drive l_t11_drive l_t12_drive l_t13_drive l_t14_drive l_t15_drive]
+ [c0_n c1_n c2_n c3_n c4_n c5_n f0_n f1_n f2_n t1_n t2_n t3_n t4_n t5_n t6_n t7_n t8_n
+ t9_n t10_n t11_n t12_n t13_n t14_n t15_n] bank_out

* the bridges' and gates' delays stand for the kit register's clock to output and
* the decoder, 0.36 to 0.51 ns from the fall of ckr
.model bank_in adc_bridge(in_low=0.5 in_high=0.7 rise_delay=10p fall_delay=10p)
.model bank_out dac_bridge(out_low=0 out_high={vdd} t_rise=40p t_fall=40p)
.model bank_gate d_inverter(rise_delay=20p fall_delay=20p)
.model bank_nand d_nand(rise_delay=30p fall_delay=30p)
.model bank_nor d_nor(rise_delay=30p fall_delay=30p)
.model bank_flop d_dff(clk_delay=250p set_delay=100p reset_delay=100p rise_delay=20p fall_delay=20p)
.ends
