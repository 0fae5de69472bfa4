v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=p}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=n}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=sel}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 -200 0 0 {name=C1 model=cap_cmim w='3.85u*sqrt(weight)' l='3.85u*sqrt(weight)' m=1 spiceprefix=X}
C {lab_pin.sym} 0 -230 0 0 {name=l1 lab=p}
C {lab_pin.sym} 0 -170 0 0 {name=l2 lab=a}
C {sg13g2_pr/cap_cmim.sym} 300 -200 0 0 {name=C2 model=cap_cmim w='3.85u*sqrt(weight)' l='3.85u*sqrt(weight)' m=1 spiceprefix=X}
C {lab_pin.sym} 300 -230 0 0 {name=l3 lab=n}
C {lab_pin.sym} 300 -170 0 0 {name=l4 lab=b}
C {sg13g2_pr/sg13_lv_nmos.sym} 130 0 0 0 {name=M1 l=0.13u w='6u*weight' ng=weight m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 150 -30 0 0 {name=l5 lab=a}
C {lab_pin.sym} 110 0 0 0 {name=l6 lab=on}
C {lab_pin.sym} 150 30 0 0 {name=l7 lab=b}
C {lab_pin.sym} 150 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/rppd.sym} 500 0 0 0 {name=R1 w=0.5e-6 l='60e-6/weight' model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -30 0 0 {name=l9 lab=a}
C {lab_pin.sym} 500 30 0 0 {name=l10 lab=bias}
C {sg13g2_pr/rppd.sym} 700 0 0 0 {name=R2 w=0.5e-6 l='60e-6/weight' model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -30 0 0 {name=l11 lab=b}
C {lab_pin.sym} 700 30 0 0 {name=l12 lab=bias}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M2 l=0.13u w='0.6u*weight' ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l14 lab=sel}
C {lab_pin.sym} 20 230 0 0 {name=l15 lab=on}
C {lab_pin.sym} 20 200 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=M3 l=0.13u w='0.3u*weight' ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l17 lab=on}
C {lab_pin.sym} -20 320 0 0 {name=l18 lab=sel}
C {lab_pin.sym} 20 350 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 20 320 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 200 0 0 {name=M4 l=0.13u w='0.8u*weight' ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 280 200 0 0 {name=l22 lab=on}
C {lab_pin.sym} 320 230 0 0 {name=l23 lab=bias}
C {lab_pin.sym} 320 200 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 320 0 0 {name=M5 l=0.13u w='0.4u*weight' ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 290 0 0 {name=l25 lab=bias}
C {lab_pin.sym} 280 320 0 0 {name=l26 lab=on}
C {lab_pin.sym} 320 350 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 320 320 0 0 {name=l28 lab=vss}
T {22 fF a weight, 9 fF differential step a weight once the off-state residue is taken off, 45 % band overlap at tt} 40 -230 0 0 0.2 0.2 {}
T {same as C1} 340 -230 0 0 0.2 0.2 {}
T {switch, series Q near 18 at 6 fF of drain a weight, sized for the ss corner} 190 -30 0 0 0.2 0.2 {}
T {0.8 ns with the caps, keeps the drain reverse biased while off} 540 -60 0 0 0.2 0.2 {}
T {same as R1} 740 -30 0 0 0.2 0.2 {}
T {gate drive scaled with the switch, about 0.3 ns} 60 170 0 0 0.2 0.2 {}
T {same ratio as M2} 60 290 0 0 0.2 0.2 {}
T {bias driver scaled with the unit so the code register never sees the caps} 360 170 0 0 0.2 0.2 {}
T {same ratio as M4} 360 290 0 0 0.2 0.2 {}
