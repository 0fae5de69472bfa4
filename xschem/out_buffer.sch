v {xschem version=3.4.8RC file_version=1.3
}
G {}
K {}
V {}
S {}
E {}
T {The gate comes first so that a low enable holds every stage at a rail.} 0 -380 0 0 0.25 0.25 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=in}
C {opin.sym} -200 -300 0 0 {name=p2 lab=out}
C {ipin.sym} -300 -260 0 0 {name=p3 lab=en}
C {iopin.sym} -300 -200 0 1 {name=p4 lab=vdd}
C {iopin.sym} -300 -160 0 1 {name=p5 lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MP1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=gated_n}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=vdd}
T {nand2, light load on the retiming flop} 70 -260 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=MP2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 -230 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 280 -200 0 0 {name=l6 lab=en}
C {lab_pin.sym} 320 -170 0 1 {name=l7 lab=gated_n}
C {lab_pin.sym} 320 -200 0 1 {name=l8 lab=vdd}
T {nand2 enable} 370 -260 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 -50 0 0 {name=MN1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -80 0 1 {name=l9 lab=gated_n}
C {lab_pin.sym} -20 -50 0 0 {name=l10 lab=in}
C {lab_pin.sym} 20 -20 0 1 {name=l11 lab=stack}
C {lab_pin.sym} 20 -50 0 1 {name=l12 lab=vss}
T {series pair, as strong as one PMOS} 70 -110 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 70 0 1 {name=l13 lab=stack}
C {lab_pin.sym} -20 100 0 0 {name=l14 lab=en}
C {lab_pin.sym} 20 130 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=l16 lab=vss}
T {enable at the rail side} 70 40 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=MP3
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 -230 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 580 -200 0 0 {name=l18 lab=gated_n}
C {lab_pin.sym} 620 -170 0 1 {name=l19 lab=stage1}
C {lab_pin.sym} 620 -200 0 1 {name=l20 lab=vdd}
T {taper of about 3 a stage} 670 -260 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 600 -50 0 0 {name=MN3
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -80 0 1 {name=l21 lab=stage1}
C {lab_pin.sym} 580 -50 0 0 {name=l22 lab=gated_n}
C {lab_pin.sym} 620 -20 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 620 -50 0 1 {name=l24 lab=vss}
T {taper of about 3 a stage} 670 -110 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 900 -200 0 0 {name=MP4
l=0.13u
w=6u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 -230 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 880 -200 0 0 {name=l26 lab=stage1}
C {lab_pin.sym} 920 -170 0 1 {name=l27 lab=stage2}
C {lab_pin.sym} 920 -200 0 1 {name=l28 lab=vdd}
T {taper of about 3 a stage} 970 -260 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 900 -50 0 0 {name=MN4
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 -80 0 1 {name=l29 lab=stage2}
C {lab_pin.sym} 880 -50 0 0 {name=l30 lab=stage1}
C {lab_pin.sym} 920 -20 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 920 -50 0 1 {name=l32 lab=vss}
T {taper of about 3 a stage} 970 -110 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=MP5
l=0.13u
w=20u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -230 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1180 -200 0 0 {name=l34 lab=stage2}
C {lab_pin.sym} 1220 -170 0 1 {name=l35 lab=out}
C {lab_pin.sym} 1220 -200 0 1 {name=l36 lab=vdd}
T {about 55 ps edges into the 200 fF spine} 1270 -260 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -50 0 0 {name=MN5
l=0.13u
w=10u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -80 0 1 {name=l37 lab=out}
C {lab_pin.sym} 1180 -50 0 0 {name=l38 lab=stage2}
C {lab_pin.sym} 1220 -20 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1220 -50 0 1 {name=l40 lab=vss}
T {half the PMOS width for equal edges} 1270 -110 0 0 0.2 0.2 {}
