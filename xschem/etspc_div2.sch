v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clock squaring} 0 -460 0 0 0.3 0.3 {}
T {ratioed input stage} 260 -460 0 0 0.3 0.3 {}
T {precharged stage} 520 -460 0 0 0.3 0.3 {}
T {output stage} 780 -460 0 0 0.3 0.3 {}
T {standby hold} 1040 -460 0 0 0.3 0.3 {}
T {buffers} 1300 -460 0 0 0.3 0.3 {}
T {n-wells on vnw for forward body bias} 0 -520 0 0 0.3 0.3 {}
C {ipin.sym} -200 -400 0 0 {name=p1 lab=in}
C {opin.sym} -140 -400 0 0 {name=p2 lab=out}
C {opin.sym} -140 -370 0 0 {name=p3 lab=outb}
C {ipin.sym} -200 -340 0 0 {name=p4 lab=en}
C {ipin.sym} -200 -310 0 0 {name=p5 lab=vnw}
C {iopin.sym} -140 -280 0 0 {name=p6 lab=vdd}
C {iopin.sym} -140 -250 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 -340 0 0 {name=MC1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {twice MC2 for a centred threshold on the tank swing} 90 -400 0 0 0.2 0.2 {}
C {lab_pin.sym} 60 -370 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -340 0 0 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 60 -310 0 1 {name=l3 sig_type=std_logic lab=ck}
C {lab_pin.sym} 60 -340 0 1 {name=l4 sig_type=std_logic lab=vnw}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 -200 0 0 {name=MC2 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {small gate load on the tank} 90 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} 60 -230 0 1 {name=l5 sig_type=std_logic lab=ck}
C {lab_pin.sym} 20 -200 0 0 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 60 -170 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 60 -200 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -340 0 0 {name=M1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak precharge, loses to the pull-down} 350 -400 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -370 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 -340 0 0 {name=l10 sig_type=std_logic lab=ck}
C {lab_pin.sym} 320 -310 0 1 {name=l11 sig_type=std_logic lab=x}
C {lab_pin.sym} 320 -340 0 1 {name=l12 sig_type=std_logic lab=vnw}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -200 0 0 {name=M2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {2:1 over M1 with M3 in series} 350 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -230 0 1 {name=l13 sig_type=std_logic lab=x}
C {lab_pin.sym} 280 -200 0 0 {name=l14 sig_type=std_logic lab=z}
C {lab_pin.sym} 320 -170 0 1 {name=l15 sig_type=std_logic lab=s1}
C {lab_pin.sym} 320 -200 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -80 0 0 {name=M3 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as M2; en low leaves x high} 350 -140 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -110 0 1 {name=l17 sig_type=std_logic lab=s1}
C {lab_pin.sym} 280 -80 0 0 {name=l18 sig_type=std_logic lab=en}
C {lab_pin.sym} 320 -50 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 -80 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -340 0 0 {name=M4 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {has half a cycle to precharge} 610 -400 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 -370 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 -340 0 0 {name=l22 sig_type=std_logic lab=ck}
C {lab_pin.sym} 580 -310 0 1 {name=l23 sig_type=std_logic lab=y}
C {lab_pin.sym} 580 -340 0 1 {name=l24 sig_type=std_logic lab=vnw}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -200 0 0 {name=M5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stack discharges y early in the high phase} 610 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 -230 0 1 {name=l25 sig_type=std_logic lab=y}
C {lab_pin.sym} 540 -200 0 0 {name=l26 sig_type=std_logic lab=x}
C {lab_pin.sym} 580 -170 0 1 {name=l27 sig_type=std_logic lab=s2}
C {lab_pin.sym} 580 -200 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -80 0 0 {name=M6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as M5} 610 -140 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 -110 0 1 {name=l29 sig_type=std_logic lab=s2}
C {lab_pin.sym} 540 -80 0 0 {name=l30 sig_type=std_logic lab=ck}
C {lab_pin.sym} 580 -50 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 -80 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -340 0 0 {name=M7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {raises z within the high phase} 870 -400 0 0 0.2 0.2 {}
C {lab_pin.sym} 840 -370 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 -340 0 0 {name=l34 sig_type=std_logic lab=y}
C {lab_pin.sym} 840 -310 0 1 {name=l35 sig_type=std_logic lab=z}
C {lab_pin.sym} 840 -340 0 1 {name=l36 sig_type=std_logic lab=vnw}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -200 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stack balanced against M7} 870 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} 840 -230 0 1 {name=l37 sig_type=std_logic lab=z}
C {lab_pin.sym} 800 -200 0 0 {name=l38 sig_type=std_logic lab=y}
C {lab_pin.sym} 840 -170 0 1 {name=l39 sig_type=std_logic lab=s3}
C {lab_pin.sym} 840 -200 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -80 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as M8} 870 -140 0 0 0.2 0.2 {}
C {lab_pin.sym} 840 -110 0 1 {name=l41 sig_type=std_logic lab=s3}
C {lab_pin.sym} 800 -80 0 0 {name=l42 sig_type=std_logic lab=ck}
C {lab_pin.sym} 840 -50 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 -80 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -340 0 0 {name=M10 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum: holds z high once the clock stops} 1130 -400 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 -370 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 -340 0 0 {name=l46 sig_type=std_logic lab=en}
C {lab_pin.sym} 1100 -310 0 1 {name=l47 sig_type=std_logic lab=z}
C {lab_pin.sym} 1100 -340 0 1 {name=l48 sig_type=std_logic lab=vnw}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 -340 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives the ripple stage and the reference flop} 1390 -400 0 0 0.2 0.2 {}
C {lab_pin.sym} 1360 -370 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 -340 0 0 {name=l50 sig_type=std_logic lab=z}
C {lab_pin.sym} 1360 -310 0 1 {name=l51 sig_type=std_logic lab=out}
C {lab_pin.sym} 1360 -340 0 1 {name=l52 sig_type=std_logic lab=vnw}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 -200 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half of M11} 1390 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} 1360 -230 0 1 {name=l53 sig_type=std_logic lab=out}
C {lab_pin.sym} 1320 -200 0 0 {name=l54 sig_type=std_logic lab=z}
C {lab_pin.sym} 1360 -170 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1360 -200 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -340 0 0 {name=M13 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {light complement output} 1650 -400 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -370 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 -340 0 0 {name=l58 sig_type=std_logic lab=out}
C {lab_pin.sym} 1620 -310 0 1 {name=l59 sig_type=std_logic lab=outb}
C {lab_pin.sym} 1620 -340 0 1 {name=l60 sig_type=std_logic lab=vnw}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -200 0 0 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half of M13} 1650 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -230 0 1 {name=l61 sig_type=std_logic lab=outb}
C {lab_pin.sym} 1580 -200 0 0 {name=l62 sig_type=std_logic lab=out}
C {lab_pin.sym} 1620 -170 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 -200 0 1 {name=l64 sig_type=std_logic lab=vss}
T {dummy input} 1820 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 -340 0 0 {name=MD1 l=0.13u w=6.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {with MC1, about the width of the output divider's two clock inverters on the other tank node} 1910 -400 0 0 0.2 0.2 {}
C {lab_pin.sym} 1880 -370 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1840 -340 0 0 {name=l66 sig_type=std_logic lab=in}
C {lab_pin.sym} 1880 -310 0 1 {name=l67 sig_type=std_logic lab=dummy}
C {lab_pin.sym} 1880 -340 0 1 {name=l68 sig_type=std_logic lab=vnw}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 -200 0 0 {name=MD2 l=0.13u w=3.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half of MD1} 1910 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} 1880 -230 0 1 {name=l69 sig_type=std_logic lab=dummy}
C {lab_pin.sym} 1840 -200 0 0 {name=l70 sig_type=std_logic lab=in}
C {lab_pin.sym} 1880 -170 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1880 -200 0 1 {name=l72 sig_type=std_logic lab=vss}
