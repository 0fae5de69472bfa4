v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=p}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=n}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=vtail}
C {ipin.sym} -400 -210 0 0 {name=p4 lab=en}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M3 l=0.13u w=160u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=n}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=p}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=M4 l=0.13u w=160u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -230 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 280 -200 0 0 {name=l6 lab=p}
C {lab_pin.sym} 320 -170 0 0 {name=l7 lab=n}
C {lab_pin.sym} 320 -200 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=80u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l9 lab=p}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=n}
C {lab_pin.sym} 20 30 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 20 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M2 l=0.13u w=80u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l13 lab=n}
C {lab_pin.sym} 280 0 0 0 {name=l14 lab=p}
C {lab_pin.sym} 320 30 0 0 {name=l15 lab=tail}
C {lab_pin.sym} 320 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 150 0 0 {name=M5 l=0.26u w=145u ng=29 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 120 0 0 {name=l17 lab=tail}
C {lab_pin.sym} 130 150 0 0 {name=l18 lab=vtail}
C {lab_pin.sym} 170 180 0 0 {name=l19 lab=foot}
C {lab_pin.sym} 170 150 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 300 0 0 {name=M6 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 270 0 0 {name=l21 lab=foot}
C {lab_pin.sym} 130 300 0 0 {name=l22 lab=en}
C {lab_pin.sym} 170 330 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 170 300 0 0 {name=l24 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 -100 0 0 {name=C1 model=cap_cmim w=22.8u l=22.8u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -130 0 0 {name=l25 lab=p}
C {lab_pin.sym} 600 -70 0 0 {name=l26 lab=n}
T {pmos pair, twice the nmos width for equal gm} 60 -230 0 0 0.2 0.2 {}
T {same as M3} 360 -230 0 0 0.2 0.2 {}
T {nmos pair, wide for low vgs so the ss corner still oscillates on the bottom band} 60 -30 0 0 0.2 0.2 {}
T {same as M1} 360 -30 0 0 0.2 0.2 {}
T {tail, 72 times the 2u bias diode because it sits near 0.13 V drain, 2x lmin against flicker noise} 210 120 0 0 0.2 0.2 {}
T {enable switch, about 20 mV drop at 3.5 mA} 210 270 0 0 0.2 0.2 {}
T {tank cap, puts the all-off code near 4.48 GHz with 1.0 nH} 640 -130 0 0 0.2 0.2 {}
