v {xschem version=3.4.8RC file_version=1.3
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=in}
C {opin.sym} -300 -300 0 0 {name=p2 lab=out}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=d0}
C {ipin.sym} -400 -230 0 0 {name=p4 lab=d1}
C {ipin.sym} -400 -200 0 0 {name=p5 lab=d2}
C {iopin.sym} -400 -160 0 1 {name=p6 lab=vdd}
C {iopin.sym} -400 -130 0 1 {name=p7 lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=MP1
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -180 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -150 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -120 0 1 {name=l3 lab=node}
C {lab_pin.sym} 20 -150 0 1 {name=l4 lab=vdd}
T {restores the node while REF is low, which lasts 4 ns,
so it is kept small for the load on ref} 70 -210 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1
l=0.26u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l5 lab=node}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=vss}
T {twice minimum length: of the pull-downs tried, a weak long one
gave the step that spreads most like the TDC step over corners} 70 -60 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 400 -150 0 0 {name=MP2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 -180 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 380 -150 0 0 {name=l10 lab=node}
C {lab_pin.sym} 420 -120 0 1 {name=l11 lab=out}
C {lab_pin.sym} 420 -150 0 1 {name=l12 lab=vdd}
T {twice MN2: the start edge at least as sharp as ref_buffer's} 470 -210 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 1 {name=l13 lab=out}
C {lab_pin.sym} 380 0 0 0 {name=l14 lab=node}
C {lab_pin.sym} 420 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l16 lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MC0P
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 270 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} -20 300 0 0 {name=l18 lab=d0}
C {lab_pin.sym} 20 330 0 1 {name=l19 lab=s0}
C {lab_pin.sym} 20 300 0 1 {name=l20 lab=vdd}
T {control inverter, width in the bit's weight} 70 240 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 450 0 0 {name=MC0N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 420 0 1 {name=l21 lab=s0}
C {lab_pin.sym} -20 450 0 0 {name=l22 lab=d0}
C {lab_pin.sym} 20 480 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 20 450 0 1 {name=l24 lab=vss}
T {holds the units' channels at vss through the REF edge} 70 390 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=MC1P
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 270 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 380 300 0 0 {name=l26 lab=d1}
C {lab_pin.sym} 420 330 0 1 {name=l27 lab=s1}
C {lab_pin.sym} 420 300 0 1 {name=l28 lab=vdd}

C {sg13g2_pr/sg13_lv_nmos.sym} 400 450 0 0 {name=MC1N
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 420 0 1 {name=l29 lab=s1}
C {lab_pin.sym} 380 450 0 0 {name=l30 lab=d1}
C {lab_pin.sym} 420 480 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 420 450 0 1 {name=l32 lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=MC2P
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 270 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 780 300 0 0 {name=l34 lab=d2}
C {lab_pin.sym} 820 330 0 1 {name=l35 lab=s2}
C {lab_pin.sym} 820 300 0 1 {name=l36 lab=vdd}

C {sg13g2_pr/sg13_lv_nmos.sym} 800 450 0 0 {name=MC2N
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 420 0 1 {name=l37 lab=s2}
C {lab_pin.sym} 780 450 0 0 {name=l38 lab=d2}
C {lab_pin.sym} 820 480 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 820 450 0 1 {name=l40 lab=vss}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=MU0a
l=0.29u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 670 0 1 {name=l41 lab=s0}
C {lab_pin.sym} -20 700 0 0 {name=l42 lab=node}
C {lab_pin.sym} 20 730 0 1 {name=l43 lab=s0}
C {lab_pin.sym} 20 700 0 1 {name=l44 lab=vss}
T {unit load: gate on the node, channel on the bit's line, inverted
only while the line is low. 0.29u long for a level of about 1.05 ps at tt,
0.98 of s/8, which centres the ratio between ss and ff} 70 640 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 400 700 0 0 {name=MU1a
l=0.29u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 670 0 1 {name=l45 lab=s1}
C {lab_pin.sym} 380 700 0 0 {name=l46 lab=node}
C {lab_pin.sym} 420 730 0 1 {name=l47 lab=s1}
C {lab_pin.sym} 420 700 0 1 {name=l48 lab=vss}
T {binary weights by repeated units, so that the bits match} 470 580 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 800 700 0 0 {name=MU1b
l=0.29u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 670 0 1 {name=l49 lab=s1}
C {lab_pin.sym} 780 700 0 0 {name=l50 lab=node}
C {lab_pin.sym} 820 730 0 1 {name=l51 lab=s1}
C {lab_pin.sym} 820 700 0 1 {name=l52 lab=vss}

C {sg13g2_pr/sg13_lv_nmos.sym} 1200 700 0 0 {name=MU2a
l=0.29u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 670 0 1 {name=l53 lab=s2}
C {lab_pin.sym} 1180 700 0 0 {name=l54 lab=node}
C {lab_pin.sym} 1220 730 0 1 {name=l55 lab=s2}
C {lab_pin.sym} 1220 700 0 1 {name=l56 lab=vss}

C {sg13g2_pr/sg13_lv_nmos.sym} 1600 700 0 0 {name=MU2b
l=0.29u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 670 0 1 {name=l57 lab=s2}
C {lab_pin.sym} 1580 700 0 0 {name=l58 lab=node}
C {lab_pin.sym} 1620 730 0 1 {name=l59 lab=s2}
C {lab_pin.sym} 1620 700 0 1 {name=l60 lab=vss}

C {sg13g2_pr/sg13_lv_nmos.sym} 2000 700 0 0 {name=MU2c
l=0.29u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2020 670 0 1 {name=l61 lab=s2}
C {lab_pin.sym} 1980 700 0 0 {name=l62 lab=node}
C {lab_pin.sym} 2020 730 0 1 {name=l63 lab=s2}
C {lab_pin.sym} 2020 700 0 1 {name=l64 lab=vss}

C {sg13g2_pr/sg13_lv_nmos.sym} 2400 700 0 0 {name=MU2d
l=0.29u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2420 670 0 1 {name=l65 lab=s2}
C {lab_pin.sym} 2380 700 0 0 {name=l66 lab=node}
C {lab_pin.sym} 2420 730 0 1 {name=l67 lab=s2}
C {lab_pin.sym} 2420 700 0 1 {name=l68 lab=vss}

