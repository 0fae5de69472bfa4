* behavioural dco for loop bring-up: same ports as spice/dco.sp
.subckt dco p n vtail en d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 ckr rst_n vdd vss
+ f0=4.0e9 kfine=250e3 kcoarse=11e6

* code register
aread [d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 ckr rst_n] [b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 ckd rstd] reader
ainv ckd ckb clock_inv
ar0 b0 ckb zero rstb c0 c0b flop
ar1 b1 ckb zero rstb c1 c1b flop
ar2 b2 ckb zero rstb c2 c2b flop
ar3 b3 ckb zero rstb c3 c3b flop
ar4 b4 ckb zero rstb c4 c4b flop
ar5 b5 ckb zero rstb c5 c5b flop
ar6 b6 ckb rstb zero c6 c6b flop
ar7 b7 ckb zero rstb c7 c7b flop
ar8 b8 ckb zero rstb c8 c8b flop
ar9 b9 ckb zero rstb c9 c9b flop
ar10 b10 ckb zero rstb c10 c10b flop
ar11 b11 ckb zero rstb c11 c11b flop
ar12 b12 ckb rstb zero c12 c12b flop
ainvr rstd rstb clock_inv
azero zero low
awrite [c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12] [v0 v1 v2 v3 v4 v5 v6 v7 v8 v9 v10 v11 v12] writer

* frequency and phase
bfreq fr 0 v='f0 + kfine*(v(v0)+2*v(v1)+4*v(v2)+8*v(v3)+16*v(v4)+32*v(v5)+64*v(v6)-64)
+ + kcoarse*(v(v7)+2*v(v8)+4*v(v9)+8*v(v10)+16*v(v11)+32*v(v12)-32)'
bphase 0 phase i='v(fr)*1e-9*(time > 0)'
cphase phase 0 1e-9
* a leak far below the integrating current keeps the operating point solvable
rphase phase 0 1e9
bp tp 0 v='0.6 + 0.45*sin(2*3.141592653589793*v(phase))*(v(en) > 0.6)'
bn tn 0 v='0.6 - 0.45*sin(2*3.141592653589793*v(phase))*(v(en) > 0.6)'
rp tp p 100
rn tn n 100

.model reader adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model writer dac_bridge(out_low=0 out_high=1 t_rise=20p t_fall=20p)
.model clock_inv d_inverter(rise_delay=1p fall_delay=1p)
.model flop d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=1p fall_delay=1p)
.model low d_pulldown
.ends
