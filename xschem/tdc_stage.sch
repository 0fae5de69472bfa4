v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1
l=0.13u
w=0.66u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {start line: pulls down on the REF edge, sets the slow delay} -60 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M2
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {start line: reset only, sized to finish the falling edge within 2.5 ns at ss} 540 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M3
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {start line: reset only, matches M2} 1140 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=M4
l=0.13u
w=1.32u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {start line: drives the rising edge, twice M1 for PMOS mobility} 1740 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=M5
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {stop line: wider than M1, so about 10 ps faster a stage} -60 265 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 220 0 0 {name=M6
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {stop line: reset into the gate of M8, done within 2.5 ns at ss} 540 265 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 220 0 0 {name=M7
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {stop line: reset into the next clock load, matches M6} 1140 265 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 220 0 0 {name=M8
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {stop line: drives the next clock load and stage} 1740 265 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=M9
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {enable: wide so it adds little to the stack} -60 485 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 440 0 0 {name=M10
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {clock: fast turn-on sets the sampling instant} 540 485 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 440 0 0 {name=M11
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {input: small, loads and kicks the start line little} 1140 485 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 440 0 0 {name=M12
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {input: matches M11} 1740 485 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=M13
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {regeneration: strong against M15, so no stable mid state} -60 705 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 660 0 0 {name=M14
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {regeneration: matches M13} 540 705 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 660 0 0 {name=M15
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {regeneration: holds the losing side high} 1140 705 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 660 0 0 {name=M16
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {regeneration: matches M15} 1740 705 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 880 0 0 {name=M17
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {precharge: 4 ns available, kept small for the clock load} -60 925 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 880 0 0 {name=M18
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {precharge: matches M17} 540 925 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 880 0 0 {name=M19
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {always on: keeps the decided side discharged when the inputs reverse} 1140 925 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 880 0 0 {name=M20
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {latch: minimum, drives one logic input} 1740 925 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=M21
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {latch: minimum} -60 1145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1100 0 0 {name=M22
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {latch: minimum} 540 1145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1100 0 0 {name=M23
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {latch: minimum} 1140 1145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1100 0 0 {name=M24
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {latch: minimum} 1740 1145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1320 0 0 {name=M25
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {latch: minimum} -60 1365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1320 0 0 {name=M26
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {latch: minimum} 540 1365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1320 0 0 {name=M27
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {latch: minimum} 1140 1365 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 2 0 {name=l1 sig_type=std_logic lab=start_delayed}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=start_in}
C {lab_pin.sym} 20 30 2 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 -30 2 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 30 2 0 {name=l6 sig_type=std_logic lab=start_delayed}
C {lab_pin.sym} 580 0 0 0 {name=l7 sig_type=std_logic lab=start_in}
C {lab_pin.sym} 620 0 2 0 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 -30 2 0 {name=l9 sig_type=std_logic lab=start_out}
C {lab_pin.sym} 1180 0 0 0 {name=l10 sig_type=std_logic lab=start_delayed}
C {lab_pin.sym} 1220 30 2 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 0 2 0 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 -30 2 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 30 2 0 {name=l14 sig_type=std_logic lab=start_out}
C {lab_pin.sym} 1780 0 0 0 {name=l15 sig_type=std_logic lab=start_delayed}
C {lab_pin.sym} 1820 0 2 0 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 190 2 0 {name=l17 sig_type=std_logic lab=stop_delayed}
C {lab_pin.sym} -20 220 0 0 {name=l18 sig_type=std_logic lab=stop_in}
C {lab_pin.sym} 20 250 2 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 220 2 0 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 190 2 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 250 2 0 {name=l22 sig_type=std_logic lab=stop_delayed}
C {lab_pin.sym} 580 220 0 0 {name=l23 sig_type=std_logic lab=stop_in}
C {lab_pin.sym} 620 220 2 0 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 190 2 0 {name=l25 sig_type=std_logic lab=stop_out}
C {lab_pin.sym} 1180 220 0 0 {name=l26 sig_type=std_logic lab=stop_delayed}
C {lab_pin.sym} 1220 250 2 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 220 2 0 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 190 2 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 250 2 0 {name=l30 sig_type=std_logic lab=stop_out}
C {lab_pin.sym} 1780 220 0 0 {name=l31 sig_type=std_logic lab=stop_delayed}
C {lab_pin.sym} 1820 220 2 0 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 410 2 0 {name=l33 sig_type=std_logic lab=foot}
C {lab_pin.sym} -20 440 0 0 {name=l34 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 470 2 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 440 2 0 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 410 2 0 {name=l37 sig_type=std_logic lab=tail}
C {lab_pin.sym} 580 440 0 0 {name=l38 sig_type=std_logic lab=stop_in}
C {lab_pin.sym} 620 470 2 0 {name=l39 sig_type=std_logic lab=foot}
C {lab_pin.sym} 620 440 2 0 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 410 2 0 {name=l41 sig_type=std_logic lab=left}
C {lab_pin.sym} 1180 440 0 0 {name=l42 sig_type=std_logic lab=start_out}
C {lab_pin.sym} 1220 470 2 0 {name=l43 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1220 440 2 0 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 410 2 0 {name=l45 sig_type=std_logic lab=right}
C {lab_pin.sym} 1780 440 0 0 {name=l46 sig_type=std_logic lab=start_delayed}
C {lab_pin.sym} 1820 470 2 0 {name=l47 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1820 440 2 0 {name=l48 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 630 2 0 {name=l49 sig_type=std_logic lab=outn}
C {lab_pin.sym} -20 660 0 0 {name=l50 sig_type=std_logic lab=outp}
C {lab_pin.sym} 20 690 2 0 {name=l51 sig_type=std_logic lab=left}
C {lab_pin.sym} 20 660 2 0 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 630 2 0 {name=l53 sig_type=std_logic lab=outp}
C {lab_pin.sym} 580 660 0 0 {name=l54 sig_type=std_logic lab=outn}
C {lab_pin.sym} 620 690 2 0 {name=l55 sig_type=std_logic lab=right}
C {lab_pin.sym} 620 660 2 0 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 630 2 0 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 690 2 0 {name=l58 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1180 660 0 0 {name=l59 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1220 660 2 0 {name=l60 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 630 2 0 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 690 2 0 {name=l62 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1780 660 0 0 {name=l63 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1820 660 2 0 {name=l64 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 850 2 0 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 910 2 0 {name=l66 sig_type=std_logic lab=outn}
C {lab_pin.sym} -20 880 0 0 {name=l67 sig_type=std_logic lab=stop_in}
C {lab_pin.sym} 20 880 2 0 {name=l68 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 850 2 0 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 910 2 0 {name=l70 sig_type=std_logic lab=outp}
C {lab_pin.sym} 580 880 0 0 {name=l71 sig_type=std_logic lab=stop_in}
C {lab_pin.sym} 620 880 2 0 {name=l72 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 850 2 0 {name=l73 sig_type=std_logic lab=left}
C {lab_pin.sym} 1180 880 0 0 {name=l74 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 910 2 0 {name=l75 sig_type=std_logic lab=right}
C {lab_pin.sym} 1220 880 2 0 {name=l76 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 850 2 0 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 910 2 0 {name=l78 sig_type=std_logic lab=q}
C {lab_pin.sym} 1780 880 0 0 {name=l79 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1820 880 2 0 {name=l80 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1070 2 0 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1130 2 0 {name=l82 sig_type=std_logic lab=q}
C {lab_pin.sym} -20 1100 0 0 {name=l83 sig_type=std_logic lab=qb}
C {lab_pin.sym} 20 1100 2 0 {name=l84 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 1070 2 0 {name=l85 sig_type=std_logic lab=q}
C {lab_pin.sym} 580 1100 0 0 {name=l86 sig_type=std_logic lab=outn}
C {lab_pin.sym} 620 1130 2 0 {name=l87 sig_type=std_logic lab=set}
C {lab_pin.sym} 620 1100 2 0 {name=l88 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1070 2 0 {name=l89 sig_type=std_logic lab=set}
C {lab_pin.sym} 1180 1100 0 0 {name=l90 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1220 1130 2 0 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1100 2 0 {name=l92 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 1070 2 0 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 1130 2 0 {name=l94 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1780 1100 0 0 {name=l95 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1820 1100 2 0 {name=l96 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1290 2 0 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1350 2 0 {name=l98 sig_type=std_logic lab=qb}
C {lab_pin.sym} -20 1320 0 0 {name=l99 sig_type=std_logic lab=q}
C {lab_pin.sym} 20 1320 2 0 {name=l100 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 1290 2 0 {name=l101 sig_type=std_logic lab=qb}
C {lab_pin.sym} 580 1320 0 0 {name=l102 sig_type=std_logic lab=outp}
C {lab_pin.sym} 620 1350 2 0 {name=l103 sig_type=std_logic lab=reset}
C {lab_pin.sym} 620 1320 2 0 {name=l104 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1290 2 0 {name=l105 sig_type=std_logic lab=reset}
C {lab_pin.sym} 1180 1320 0 0 {name=l106 sig_type=std_logic lab=q}
C {lab_pin.sym} 1220 1350 2 0 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1320 2 0 {name=l108 sig_type=std_logic lab=vss}
C {ipin.sym} -200 -160 0 0 {name=p1 lab=start_in}
C {ipin.sym} -50 -160 0 0 {name=p2 lab=stop_in}
C {opin.sym} 100 -160 0 0 {name=p3 lab=start_out}
C {opin.sym} 250 -160 0 0 {name=p4 lab=stop_out}
C {opin.sym} -200 -200 0 0 {name=p5 lab=q}
C {ipin.sym} -50 -200 0 0 {name=p6 lab=en}
C {iopin.sym} 100 -200 0 0 {name=p7 lab=vdd}
C {iopin.sym} 250 -200 0 0 {name=p8 lab=vss}
