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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w='0.7u*weight' ng=weight m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=sel}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=p}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=sel}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M2 l=0.13u w='0.7u*weight' ng=weight m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=sel}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=n}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=sel}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
T {varactor, inverted only while sel is low, 0.35 fF a weight at full swing. One 0.7 um finger a weight, so that every segment is the same finger repeated and the segments match at every corner} 60 -60 0 0 0.2 0.2 {}
T {same as M1} 360 -30 0 0 0.2 0.2 {}
