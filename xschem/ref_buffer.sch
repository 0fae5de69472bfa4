v {xschem version=3.4.8RC file_version=1.3
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=in}
C {opin.sym} -200 -200 0 0 {name=p2 lab=out}
C {iopin.sym} -300 -140 0 1 {name=p3 lab=vdd}
C {iopin.sym} -300 -100 0 1 {name=p4 lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=MP1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -180 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -150 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -120 0 1 {name=l3 lab=mid}
C {lab_pin.sym} 20 -150 0 1 {name=l4 lab=vdd}
T {small input stage, the pad edge is slow
and its crowbar current is paid at 125 MHz} 70 -210 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l5 lab=mid}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=vss}
T {threshold near mid-supply with MP1} 70 -60 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 400 -150 0 0 {name=MP2
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 -180 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 380 -150 0 0 {name=l10 lab=mid}
C {lab_pin.sym} 420 -120 0 1 {name=l11 lab=out}
C {lab_pin.sym} 420 -150 0 1 {name=l12 lab=vdd}
T {about 45 ps edges into the 20 fF start line} 470 -210 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN2
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 1 {name=l13 lab=out}
C {lab_pin.sym} 380 0 0 0 {name=l14 lab=mid}
C {lab_pin.sym} 420 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l16 lab=vss}
T {three times MN1} 470 -60 0 0 0.2 0.2 {}
