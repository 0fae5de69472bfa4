v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input latch} 260 -460 0 0 0.3 0.3 {}
T {precharged stage} 520 -460 0 0 0.3 0.3 {}
T {output stage} 780 -460 0 0 0.3 0.3 {}
T {standby hold} 1040 -460 0 0 0.3 0.3 {}
T {buffers} 1300 -460 0 0 0.3 0.3 {}
C {ipin.sym} -200 -400 0 0 {name=p1 lab=in}
C {opin.sym} -140 -400 0 0 {name=p2 lab=out}
C {opin.sym} -140 -370 0 0 {name=p3 lab=outb}
C {ipin.sym} -200 -340 0 0 {name=p4 lab=en}
C {iopin.sym} -140 -310 0 0 {name=p5 lab=vdd}
C {iopin.sym} -140 -280 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -340 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {series pair sized for the pull-up} 350 -400 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -370 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 -340 0 0 {name=l2 sig_type=std_logic lab=z}
C {lab_pin.sym} 320 -310 0 1 {name=l3 sig_type=std_logic lab=m}
C {lab_pin.sym} 320 -340 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -220 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same as M1} 350 -280 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -250 0 1 {name=l5 sig_type=std_logic lab=m}
C {lab_pin.sym} 280 -220 0 0 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 320 -190 0 1 {name=l7 sig_type=std_logic lab=x}
C {lab_pin.sym} 320 -220 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -100 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {a quarter cycle at 2 GHz is ample} 350 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -130 0 1 {name=l9 sig_type=std_logic lab=x}
C {lab_pin.sym} 280 -100 0 0 {name=l10 sig_type=std_logic lab=z}
C {lab_pin.sym} 320 -70 0 1 {name=l11 sig_type=std_logic lab=s1}
C {lab_pin.sym} 320 -100 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 20 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as M3; en low leaves x high} 350 -40 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -10 0 1 {name=l13 sig_type=std_logic lab=s1}
C {lab_pin.sym} 280 20 0 0 {name=l14 sig_type=std_logic lab=en}
C {lab_pin.sym} 320 50 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 20 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -340 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {precharge over half a cycle} 610 -400 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 -370 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 -340 0 0 {name=l18 sig_type=std_logic lab=in}
C {lab_pin.sym} 580 -310 0 1 {name=l19 sig_type=std_logic lab=y}
C {lab_pin.sym} 580 -340 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -200 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stack sized for the evaluate edge} 610 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 -230 0 1 {name=l21 sig_type=std_logic lab=y}
C {lab_pin.sym} 540 -200 0 0 {name=l22 sig_type=std_logic lab=x}
C {lab_pin.sym} 580 -170 0 1 {name=l23 sig_type=std_logic lab=s2}
C {lab_pin.sym} 580 -200 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -80 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as M6} 610 -140 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 -110 0 1 {name=l25 sig_type=std_logic lab=s2}
C {lab_pin.sym} 540 -80 0 0 {name=l26 sig_type=std_logic lab=in}
C {lab_pin.sym} 580 -50 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 -80 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -340 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives z and the output inverter} 870 -400 0 0 0.2 0.2 {}
C {lab_pin.sym} 840 -370 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 -340 0 0 {name=l30 sig_type=std_logic lab=y}
C {lab_pin.sym} 840 -310 0 1 {name=l31 sig_type=std_logic lab=z}
C {lab_pin.sym} 840 -340 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -200 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stack balanced against M8} 870 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} 840 -230 0 1 {name=l33 sig_type=std_logic lab=z}
C {lab_pin.sym} 800 -200 0 0 {name=l34 sig_type=std_logic lab=y}
C {lab_pin.sym} 840 -170 0 1 {name=l35 sig_type=std_logic lab=s3}
C {lab_pin.sym} 840 -200 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -80 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as M9} 870 -140 0 0 0.2 0.2 {}
C {lab_pin.sym} 840 -110 0 1 {name=l37 sig_type=std_logic lab=s3}
C {lab_pin.sym} 800 -80 0 0 {name=l38 sig_type=std_logic lab=in}
C {lab_pin.sym} 840 -50 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 -80 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -340 0 0 {name=M11 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum: holds z high once the clock stops} 1130 -400 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 -370 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 -340 0 0 {name=l42 sig_type=std_logic lab=en}
C {lab_pin.sym} 1100 -310 0 1 {name=l43 sig_type=std_logic lab=z}
C {lab_pin.sym} 1100 -340 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 -340 0 0 {name=M12 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {clocks the next stage or the TDC} 1390 -400 0 0 0.2 0.2 {}
C {lab_pin.sym} 1360 -370 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 -340 0 0 {name=l46 sig_type=std_logic lab=z}
C {lab_pin.sym} 1360 -310 0 1 {name=l47 sig_type=std_logic lab=out}
C {lab_pin.sym} 1360 -340 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 -200 0 0 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half of M12} 1390 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} 1360 -230 0 1 {name=l49 sig_type=std_logic lab=out}
C {lab_pin.sym} 1320 -200 0 0 {name=l50 sig_type=std_logic lab=z}
C {lab_pin.sym} 1360 -170 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1360 -200 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -340 0 0 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {complement output, light load only} 1650 -400 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -370 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 -340 0 0 {name=l54 sig_type=std_logic lab=out}
C {lab_pin.sym} 1620 -310 0 1 {name=l55 sig_type=std_logic lab=outb}
C {lab_pin.sym} 1620 -340 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -200 0 0 {name=M15 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum} 1650 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -230 0 1 {name=l57 sig_type=std_logic lab=outb}
C {lab_pin.sym} 1580 -200 0 0 {name=l58 sig_type=std_logic lab=out}
C {lab_pin.sym} 1620 -170 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 -200 0 1 {name=l60 sig_type=std_logic lab=vss}
