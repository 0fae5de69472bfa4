.subckt dco_tank p n vtail en c0 c1 c2 c3 c4 c5 f0 f1 f2
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vdd vss

* core and tank
xcore p n vtail en vdd vss dco_core
xcoil p n vss coil

* coarse bank
xc0 p n c0 vdd vss dco_coarse_unit weight=1
xc1 p n c1 vdd vss dco_coarse_unit weight=2
xc2 p n c2 vdd vss dco_coarse_unit weight=4
xc3 p n c3 vdd vss dco_coarse_unit weight=8
xc4 p n c4 vdd vss dco_coarse_unit weight=16
xc5 p n c5 vdd vss dco_coarse_unit weight=32

* fine bank, binary part
xf0 p n f0 vdd vss dco_fine_unit weight=1
xf1 p n f1 vdd vss dco_fine_unit weight=2
xf2 p n f2 vdd vss dco_fine_unit weight=4

* fine bank, thermometer part
xt1 p n t1 vdd vss dco_fine_unit weight=8
xt2 p n t2 vdd vss dco_fine_unit weight=8
xt3 p n t3 vdd vss dco_fine_unit weight=8
xt4 p n t4 vdd vss dco_fine_unit weight=8
xt5 p n t5 vdd vss dco_fine_unit weight=8
xt6 p n t6 vdd vss dco_fine_unit weight=8
xt7 p n t7 vdd vss dco_fine_unit weight=8
xt8 p n t8 vdd vss dco_fine_unit weight=8
xt9 p n t9 vdd vss dco_fine_unit weight=8
xt10 p n t10 vdd vss dco_fine_unit weight=8
xt11 p n t11 vdd vss dco_fine_unit weight=8
xt12 p n t12 vdd vss dco_fine_unit weight=8
xt13 p n t13 vdd vss dco_fine_unit weight=8
xt14 p n t14 vdd vss dco_fine_unit weight=8
xt15 p n t15 vdd vss dco_fine_unit weight=8
.ends

* tank with its code register and decoder on the dco supply
.subckt dco p n vtail en d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 ckr rst_n vdd vss
xtank p n vtail en c0 c1 c2 c3 c4 c5 f0 f1 f2
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vdd vss dco_tank

* code register, loads on the falling edge of ckr
xck clk ckr vdd vss sg13g2_inv_1
xr0 f0 f0_n clk d0 rst_n vdd vss sg13g2_dfrbp_1
xr1 f1 f1_n clk d1 rst_n vdd vss sg13g2_dfrbp_1
xr2 f2 f2_n clk d2 rst_n vdd vss sg13g2_dfrbp_1
xr3 b0 b0_n clk d3 rst_n vdd vss sg13g2_dfrbp_1
xr4 b1 b1_n clk d4 rst_n vdd vss sg13g2_dfrbp_1
xr5 b2 b2_n clk d5 rst_n vdd vss sg13g2_dfrbp_1
xr7 c0 c0_n clk d7 rst_n vdd vss sg13g2_dfrbp_1
xr8 c1 c1_n clk d8 rst_n vdd vss sg13g2_dfrbp_1
xr9 c2 c2_n clk d9 rst_n vdd vss sg13g2_dfrbp_1
xr10 c3 c3_n clk d10 rst_n vdd vss sg13g2_dfrbp_1
xr11 c4 c4_n clk d11 rst_n vdd vss sg13g2_dfrbp_1

* fine[6] and coarse[5] are stored inverted so that reset gives the middle code
xi6 d6_n d6 vdd vss sg13g2_inv_1
xr6 b3_n t8 clk d6_n rst_n vdd vss sg13g2_dfrbp_1
xi12 d12_n d12 vdd vss sg13g2_inv_1
xr12 c5_n c5 clk d12_n rst_n vdd vss sg13g2_dfrbp_1

* thermometer decoder, fine[6:3] to t1..t15
xv1 v1 b1_n b0_n vdd vss sg13g2_nand2_1
xv3 v3 b1_n b0_n vdd vss sg13g2_nor2_1

xu1 u1_n b2 v1 vdd vss sg13g2_nor2_1
xu2 u2_n b2 b1 vdd vss sg13g2_nor2_1
xu3 u3_n b2 v3 vdd vss sg13g2_nor2_1
xu5 u5_n b2 v1 vdd vss sg13g2_nand2_1
xu6 u6_n b2 b1 vdd vss sg13g2_nand2_1
xu7 u7_n b2 v3 vdd vss sg13g2_nand2_1

xd1 t1 b3_n u1_n vdd vss sg13g2_nand2_1
xd2 t2 b3_n u2_n vdd vss sg13g2_nand2_1
xd3 t3 b3_n u3_n vdd vss sg13g2_nand2_1
xd4 t4 b3_n b2_n vdd vss sg13g2_nand2_1
xd5 t5 b3_n u5_n vdd vss sg13g2_nand2_1
xd6 t6 b3_n u6_n vdd vss sg13g2_nand2_1
xd7 t7 b3_n u7_n vdd vss sg13g2_nand2_1
xd9 t9 b3_n u1_n vdd vss sg13g2_nor2_1
xd10 t10 b3_n u2_n vdd vss sg13g2_nor2_1
xd11 t11 b3_n u3_n vdd vss sg13g2_nor2_1
xd12 t12 b3_n b2_n vdd vss sg13g2_nor2_1
xd13 t13 b3_n u5_n vdd vss sg13g2_nor2_1
xd14 t14 b3_n u6_n vdd vss sg13g2_nor2_1
xd15 t15 b3_n u7_n vdd vss sg13g2_nor2_1
.ends
