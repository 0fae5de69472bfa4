v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {input stage: 2x the NMOS for PMOS mobility} -60 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M2
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {input stage: matches M1, opens while the clock is low} 540 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {input stage: minimum, ref is slow} 1140 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=M4
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {precharge: 500 ps of clock low is ample} -60 265 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 220 0 0 {name=M5
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {evaluate: stacked, so twice minimum} 540 265 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 220 0 0 {name=M6
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {evaluate: matches M5} 1140 265 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=M7
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {output stage: drives the NOR below} -60 485 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 440 0 0 {name=M8
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {output stage: stacked, twice minimum} 540 485 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 440 0 0 {name=M9
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {output stage: matches M8} 1140 485 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 660 0 0 {name=M10
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {enable inverter: static, minimum} -60 705 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 660 0 0 {name=M11
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {enable inverter: static, minimum} 540 705 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 660 0 0 {name=M12
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {output: series pair into the code register's clock net, about 40 fF} 1140 705 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 880 0 0 {name=M13
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {output: matches M12} -60 925 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 880 0 0 {name=M14
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {output: falling ckr loads the code register} 540 925 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 880 0 0 {name=M15
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {output: holds ckr low in standby only} 1140 925 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 2 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 30 2 0 {name=l2 sig_type=std_logic lab=stack}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=ref}
C {lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -30 2 0 {name=l5 sig_type=std_logic lab=stack}
C {lab_pin.sym} 620 30 2 0 {name=l6 sig_type=std_logic lab=sampled}
C {lab_pin.sym} 580 0 0 0 {name=l7 sig_type=std_logic lab=clock}
C {lab_pin.sym} 620 0 2 0 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 -30 2 0 {name=l9 sig_type=std_logic lab=sampled}
C {lab_pin.sym} 1180 0 0 0 {name=l10 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1220 30 2 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 0 2 0 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 190 2 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 250 2 0 {name=l14 sig_type=std_logic lab=precharged}
C {lab_pin.sym} -20 220 0 0 {name=l15 sig_type=std_logic lab=clock}
C {lab_pin.sym} 20 220 2 0 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 190 2 0 {name=l17 sig_type=std_logic lab=precharged}
C {lab_pin.sym} 580 220 0 0 {name=l18 sig_type=std_logic lab=sampled}
C {lab_pin.sym} 620 250 2 0 {name=l19 sig_type=std_logic lab=middle}
C {lab_pin.sym} 620 220 2 0 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 190 2 0 {name=l21 sig_type=std_logic lab=middle}
C {lab_pin.sym} 1180 220 0 0 {name=l22 sig_type=std_logic lab=clock}
C {lab_pin.sym} 1220 250 2 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 220 2 0 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 410 2 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 470 2 0 {name=l26 sig_type=std_logic lab=held}
C {lab_pin.sym} -20 440 0 0 {name=l27 sig_type=std_logic lab=precharged}
C {lab_pin.sym} 20 440 2 0 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 410 2 0 {name=l29 sig_type=std_logic lab=held}
C {lab_pin.sym} 580 440 0 0 {name=l30 sig_type=std_logic lab=clock}
C {lab_pin.sym} 620 470 2 0 {name=l31 sig_type=std_logic lab=lower}
C {lab_pin.sym} 620 440 2 0 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 410 2 0 {name=l33 sig_type=std_logic lab=lower}
C {lab_pin.sym} 1180 440 0 0 {name=l34 sig_type=std_logic lab=precharged}
C {lab_pin.sym} 1220 470 2 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 440 2 0 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 630 2 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 690 2 0 {name=l38 sig_type=std_logic lab=disable}
C {lab_pin.sym} -20 660 0 0 {name=l39 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 660 2 0 {name=l40 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 630 2 0 {name=l41 sig_type=std_logic lab=disable}
C {lab_pin.sym} 580 660 0 0 {name=l42 sig_type=std_logic lab=en}
C {lab_pin.sym} 620 690 2 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 660 2 0 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 630 2 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 690 2 0 {name=l46 sig_type=std_logic lab=pullup}
C {lab_pin.sym} 1180 660 0 0 {name=l47 sig_type=std_logic lab=disable}
C {lab_pin.sym} 1220 660 2 0 {name=l48 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 850 2 0 {name=l49 sig_type=std_logic lab=pullup}
C {lab_pin.sym} 20 910 2 0 {name=l50 sig_type=std_logic lab=ckr}
C {lab_pin.sym} -20 880 0 0 {name=l51 sig_type=std_logic lab=held}
C {lab_pin.sym} 20 880 2 0 {name=l52 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 850 2 0 {name=l53 sig_type=std_logic lab=ckr}
C {lab_pin.sym} 580 880 0 0 {name=l54 sig_type=std_logic lab=held}
C {lab_pin.sym} 620 910 2 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 880 2 0 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 850 2 0 {name=l57 sig_type=std_logic lab=ckr}
C {lab_pin.sym} 1180 880 0 0 {name=l58 sig_type=std_logic lab=disable}
C {lab_pin.sym} 1220 910 2 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 880 2 0 {name=l60 sig_type=std_logic lab=vss}
C {ipin.sym} -200 -160 0 0 {name=p1 lab=ref}
C {ipin.sym} -50 -160 0 0 {name=p2 lab=clock}
C {opin.sym} 100 -160 0 0 {name=p3 lab=ckr}
C {ipin.sym} 250 -160 0 0 {name=p4 lab=en}
C {iopin.sym} -200 -200 0 0 {name=p5 lab=vdd}
C {iopin.sym} -50 -200 0 0 {name=p6 lab=vss}
