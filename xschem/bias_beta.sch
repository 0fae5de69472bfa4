v {xschem version=3.4.8RC file_version=1.3
}
G {}
K {}
V {}
S {}
E {}
T {beta multiplier} 0 -560 0 0 0.4 0.4 {}
T {output branch} 600 -560 0 0 0.4 0.4 {}
T {start-up} 0 60 0 0 0.4 0.4 {}
T {enable} 600 60 0 0 0.4 0.4 {}
T {well bias} 1200 -560 0 0 0.4 0.4 {}
T {The taps of the well divider are equal rppd units, so vdd - vnw is a
quarter of the supply at every process and temperature corner.} 1200 -640 0 0 0.25 0.25 {}
C {ipin.sym} -300 -600 0 0 {name=p1 lab=en}
C {ipin.sym} -300 -560 0 0 {name=p2 lab=en_fbb}
C {opin.sym} -200 -600 0 0 {name=p3 lab=vtail}
C {opin.sym} -200 -560 0 0 {name=p4 lab=vnw}
C {iopin.sym} -300 -500 0 1 {name=p5 lab=vdd}
C {iopin.sym} -300 -460 0 1 {name=p6 lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MP1
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=vp}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=vn}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=vdd}
T {mirror into the diode, long for flicker and supply rejection} 70 -460 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 300 -400 0 0 {name=MP2
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 -430 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 280 -400 0 0 {name=l6 lab=vp}
C {lab_pin.sym} 320 -370 0 1 {name=l7 lab=vp}
C {lab_pin.sym} 320 -400 0 1 {name=l8 lab=vdd}
T {diode, 25 uA a branch} 370 -460 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 -250 0 0 {name=MN1
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -280 0 1 {name=l9 lab=vn}
C {lab_pin.sym} -20 -250 0 0 {name=l10 lab=vn}
C {lab_pin.sym} 20 -220 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 -250 0 1 {name=l12 lab=vss}
T {unit device, 0.5u like the mirror} 70 -310 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 300 -250 0 0 {name=MN2
l=0.5u
w=16u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 -280 0 1 {name=l13 lab=vp}
C {lab_pin.sym} 280 -250 0 0 {name=l14 lab=vn}
C {lab_pin.sym} 320 -220 0 1 {name=l15 lab=vr}
C {lab_pin.sym} 320 -250 0 1 {name=l16 lab=vss}
T {K = 8 against MN1 for lower supply sensitivity} 370 -310 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 320 -120 0 0 {name=R1
w=0.5e-6
l=12.3e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 320 -150 0 1 {name=l17 lab=vr}
C {lab_pin.sym} 320 -90 0 1 {name=l18 lab=vss}
T {sets about 25 uA a branch} 390 -150 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 600 -400 0 0 {name=MP3
l=0.5u
w=16u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 -430 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 580 -400 0 0 {name=l20 lab=vp}
C {lab_pin.sym} 620 -370 0 1 {name=l21 lab=vtail}
C {lab_pin.sym} 620 -400 0 1 {name=l22 lab=vdd}
T {4x MP2 for 100 uA} 670 -460 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 600 -250 0 0 {name=MN3
l=0.26u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -280 0 1 {name=l23 lab=vtail}
C {lab_pin.sym} 580 -250 0 0 {name=l24 lab=vtail}
C {lab_pin.sym} 620 -220 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 620 -250 0 1 {name=l26 lab=vss}
T {diode mirrored by the DCO tail,
kept out of the core so the tail's load cannot upset it} 670 -310 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MP4
l=5u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 170 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l28 lab=en_n}
C {lab_pin.sym} 20 230 0 1 {name=l29 lab=kick}
C {lab_pin.sym} 20 200 0 1 {name=l30 lab=vdd}
T {weak pull-up, about 1 uA} 70 140 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 350 0 0 {name=MN4
l=0.26u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 320 0 1 {name=l31 lab=kick}
C {lab_pin.sym} -20 350 0 0 {name=l32 lab=vn}
C {lab_pin.sym} 20 380 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 20 350 0 1 {name=l34 lab=vss}
T {senses the core, outruns MP4 many times} 70 290 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 300 350 0 0 {name=MN5
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 320 0 1 {name=l35 lab=vp}
C {lab_pin.sym} 280 350 0 0 {name=l36 lab=kick}
C {lab_pin.sym} 320 380 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 320 350 0 1 {name=l38 lab=vss}
T {pulls vp down until the core runs} 370 290 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=MP5
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 170 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 580 200 0 0 {name=l40 lab=en}
C {lab_pin.sym} 620 230 0 1 {name=l41 lab=en_n}
C {lab_pin.sym} 620 200 0 1 {name=l42 lab=vdd}
T {enable inverter} 670 140 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 600 350 0 0 {name=MN6
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 320 0 1 {name=l43 lab=en_n}
C {lab_pin.sym} 580 350 0 0 {name=l44 lab=en}
C {lab_pin.sym} 620 380 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 620 350 0 1 {name=l46 lab=vss}
T {enable inverter} 670 290 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 900 200 0 0 {name=MP6
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 170 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 880 200 0 0 {name=l48 lab=en}
C {lab_pin.sym} 920 230 0 1 {name=l49 lab=vp}
C {lab_pin.sym} 920 200 0 1 {name=l50 lab=vdd}
T {holds the mirror off} 970 140 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 900 350 0 0 {name=MN7
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 320 0 1 {name=l51 lab=vn}
C {lab_pin.sym} 880 350 0 0 {name=l52 lab=en_n}
C {lab_pin.sym} 920 380 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 920 350 0 1 {name=l54 lab=vss}
T {holds the core off} 970 290 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1200 350 0 0 {name=MN8
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 320 0 1 {name=l55 lab=vtail}
C {lab_pin.sym} 1180 350 0 0 {name=l56 lab=en_n}
C {lab_pin.sym} 1220 380 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 1220 350 0 1 {name=l58 lab=vss}
T {discharges the tail gate} 1270 290 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MN9
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 170 0 1 {name=l59 lab=kick}
C {lab_pin.sym} 1180 200 0 0 {name=l60 lab=en_n}
C {lab_pin.sym} 1220 230 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 1220 200 0 1 {name=l62 lab=vss}
T {keeps MN5 off in standby} 1270 140 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 1200 -460 0 0 {name=R2
w=0.5e-6
l=50e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1200 -490 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1200 -430 0 1 {name=l64 lab=vnw}
T {upper quarter of the divider} 1270 -490 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 1200 -360 0 0 {name=R3
w=0.5e-6
l=50e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1200 -390 0 1 {name=l65 lab=vnw}
C {lab_pin.sym} 1200 -330 0 1 {name=l66 lab=tap1}
T {unit as R2 for ratio matching} 1270 -390 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 1200 -260 0 0 {name=R4
w=0.5e-6
l=50e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1200 -290 0 1 {name=l67 lab=tap1}
C {lab_pin.sym} 1200 -230 0 1 {name=l68 lab=tap2}
T {unit as R2} 1270 -290 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 1200 -160 0 0 {name=R5
w=0.5e-6
l=50e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1200 -190 0 1 {name=l69 lab=tap2}
C {lab_pin.sym} 1200 -130 0 1 {name=l70 lab=tap3}
T {unit as R2} 1270 -190 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -250 0 0 {name=MN10
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 -280 0 1 {name=l71 lab=tap3}
C {lab_pin.sym} 1480 -250 0 0 {name=l72 lab=en}
C {lab_pin.sym} 1520 -220 0 1 {name=l73 lab=tap4}
C {lab_pin.sym} 1520 -250 0 1 {name=l74 lab=vss}
T {divider off in standby, wide so its
on-resistance stays small against the units} 1570 -310 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -100 0 0 {name=MN11
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 -130 0 1 {name=l75 lab=tap4}
C {lab_pin.sym} 1480 -100 0 0 {name=l76 lab=en_fbb}
C {lab_pin.sym} 1520 -70 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 1520 -100 0 1 {name=l78 lab=vss}
T {divider off without body bias} 1570 -160 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -450 0 0 {name=MP7
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1520 -480 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 1480 -450 0 0 {name=l80 lab=en}
C {lab_pin.sym} 1520 -420 0 1 {name=l81 lab=vnw}
C {lab_pin.sym} 1520 -450 0 1 {name=l82 lab=vdd}
T {wells to vdd in standby} 1570 -510 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -450 0 0 {name=MP8
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1820 -480 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 1780 -450 0 0 {name=l84 lab=en_fbb}
C {lab_pin.sym} 1820 -420 0 1 {name=l85 lab=vnw}
C {lab_pin.sym} 1820 -450 0 1 {name=l86 lab=vdd}
T {wells to vdd without body bias} 1870 -510 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 1800 -250 0 0 {name=C1
model=cap_cmim
w=26e-6
l=26e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1800 -280 0 1 {name=l87 lab=vnw}
C {lab_pin.sym} 1800 -220 0 1 {name=l88 lab=vdd}
T {1 pF to vdd, so the wells follow supply steps
and divider switching} 1870 -280 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 900 -250 0 0 {name=C2
model=cap_cmim
w=36e-6
l=36e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 900 -280 0 1 {name=l89 lab=vtail}
C {lab_pin.sym} 900 -220 0 1 {name=l90 lab=vss}
T {2 pF holds the tail gate against the
tank's second harmonic on its drain} 970 -280 0 0 0.2 0.2 {}
