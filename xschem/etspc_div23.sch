v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clock squaring} 0 -460 0 0 0.3 0.3 {}
T {first flop: next state is z1 and (wb or not sel3)} 260 -460 0 0 0.3 0.3 {}
T {select synchroniser: sel3 reaches M4 only just after a clock edge, so the ratio changes on a whole cycle} 260 620 0 0 0.3 0.3 {}
T {second flop: wb follows out one cycle later} 260 140 0 0 0.3 0.3 {}
T {n-wells on vnw for forward body bias} 0 -520 0 0 0.3 0.3 {}
T {z1 is dynamic and sags at the slow corner, so out restores it through MQ1 and MQ2 before the retiming flop and the second flop use it} 0 -560 0 0 0.3 0.3 {}
C {ipin.sym} -200 -400 0 0 {name=p1 lab=in}
C {ipin.sym} -200 -370 0 0 {name=p2 lab=sel3}
C {opin.sym} -140 -340 0 0 {name=p3 lab=out}
C {ipin.sym} -200 -310 0 0 {name=p4 lab=en}
C {ipin.sym} -200 -280 0 0 {name=p5 lab=vnw}
C {iopin.sym} -140 -250 0 0 {name=p6 lab=vdd}
C {iopin.sym} -140 -220 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 -340 0 0 {name=MC1 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {twice MC2 for a centred threshold; a sharp edge on all sixteen clocked gates holds /3 at 4.6 GHz, slow corner} 90 -400 0 0 0.2 0.2 {}
C {lab_pin.sym} 60 -370 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -340 0 0 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 60 -310 0 1 {name=l3 sig_type=std_logic lab=ck}
C {lab_pin.sym} 60 -340 0 1 {name=l4 sig_type=std_logic lab=vnw}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 -200 0 0 {name=MC2 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {small gate load on the tank} 90 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} 60 -230 0 1 {name=l5 sig_type=std_logic lab=ck}
C {lab_pin.sym} 20 -200 0 0 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 60 -170 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 60 -200 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 40 0 0 {name=MS1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {static select, minimum} 90 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 60 10 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 40 0 0 {name=l10 sig_type=std_logic lab=sel3}
C {lab_pin.sym} 60 70 0 1 {name=l11 sig_type=std_logic lab=sel2}
C {lab_pin.sym} 60 40 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 160 0 0 {name=MS2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum} 90 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 60 130 0 1 {name=l13 sig_type=std_logic lab=sel2}
C {lab_pin.sym} 20 160 0 0 {name=l14 sig_type=std_logic lab=sel3}
C {lab_pin.sym} 60 190 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 60 160 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -340 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak precharge, loses to the pull-down} 350 -400 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -370 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 -340 0 0 {name=l18 sig_type=std_logic lab=ck}
C {lab_pin.sym} 320 -310 0 1 {name=l19 sig_type=std_logic lab=x1}
C {lab_pin.sym} 320 -340 0 1 {name=l20 sig_type=std_logic lab=vnw}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -200 0 0 {name=M2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {three in series against M1, about 2:1} 350 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -230 0 1 {name=l21 sig_type=std_logic lab=x1}
C {lab_pin.sym} 280 -200 0 0 {name=l22 sig_type=std_logic lab=z1}
C {lab_pin.sym} 320 -170 0 1 {name=l23 sig_type=std_logic lab=a1}
C {lab_pin.sym} 320 -200 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -80 0 0 {name=M3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as M2} 350 -140 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -110 0 1 {name=l25 sig_type=std_logic lab=a1}
C {lab_pin.sym} 280 -80 0 0 {name=l26 sig_type=std_logic lab=wb}
C {lab_pin.sym} 320 -50 0 1 {name=l27 sig_type=std_logic lab=b1}
C {lab_pin.sym} 320 -80 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 -80 0 0 {name=M4 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as M2} 490 -140 0 0 0.2 0.2 {}
C {lab_pin.sym} 460 -110 0 1 {name=l29 sig_type=std_logic lab=a1}
C {lab_pin.sym} 420 -80 0 0 {name=l30 sig_type=std_logic lab=sel2s}
C {lab_pin.sym} 460 -50 0 1 {name=l31 sig_type=std_logic lab=b1}
C {lab_pin.sym} 460 -80 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 40 0 0 {name=M5 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as M2; ens low leaves x1 high} 350 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 10 0 1 {name=l33 sig_type=std_logic lab=b1}
C {lab_pin.sym} 280 40 0 0 {name=l34 sig_type=std_logic lab=ens}
C {lab_pin.sym} 320 70 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 40 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -340 0 0 {name=M6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {has half a cycle to precharge} 670 -400 0 0 0.2 0.2 {}
C {lab_pin.sym} 640 -370 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 -340 0 0 {name=l38 sig_type=std_logic lab=ck}
C {lab_pin.sym} 640 -310 0 1 {name=l39 sig_type=std_logic lab=y1}
C {lab_pin.sym} 640 -340 0 1 {name=l40 sig_type=std_logic lab=vnw}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -200 0 0 {name=M7 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stack discharges y1 early in the high phase} 670 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} 640 -230 0 1 {name=l41 sig_type=std_logic lab=y1}
C {lab_pin.sym} 600 -200 0 0 {name=l42 sig_type=std_logic lab=x1}
C {lab_pin.sym} 640 -170 0 1 {name=l43 sig_type=std_logic lab=s2}
C {lab_pin.sym} 640 -200 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -80 0 0 {name=M8 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as M7} 670 -140 0 0 0.2 0.2 {}
C {lab_pin.sym} 640 -110 0 1 {name=l45 sig_type=std_logic lab=s2}
C {lab_pin.sym} 600 -80 0 0 {name=l46 sig_type=std_logic lab=ck}
C {lab_pin.sym} 640 -50 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 -80 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -340 0 0 {name=M9 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {z1 carries M2 and MQ1 only} 930 -400 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 -370 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 -340 0 0 {name=l50 sig_type=std_logic lab=y1}
C {lab_pin.sym} 900 -310 0 1 {name=l51 sig_type=std_logic lab=z1}
C {lab_pin.sym} 900 -340 0 1 {name=l52 sig_type=std_logic lab=vnw}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -200 0 0 {name=M10 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stack balanced against M9} 930 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 -230 0 1 {name=l53 sig_type=std_logic lab=z1}
C {lab_pin.sym} 860 -200 0 0 {name=l54 sig_type=std_logic lab=y1}
C {lab_pin.sym} 900 -170 0 1 {name=l55 sig_type=std_logic lab=s3}
C {lab_pin.sym} 900 -200 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -80 0 0 {name=M11 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as M10} 930 -140 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 -110 0 1 {name=l57 sig_type=std_logic lab=s3}
C {lab_pin.sym} 860 -80 0 0 {name=l58 sig_type=std_logic lab=ck}
C {lab_pin.sym} 900 -50 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 -80 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 -340 0 0 {name=M12 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {long and weak: holds z1 high over a stopped clock, too slow to cut a pulse short} 1190 -400 0 0 0.2 0.2 {}
C {lab_pin.sym} 1160 -370 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 -340 0 0 {name=l62 sig_type=std_logic lab=en}
C {lab_pin.sym} 1160 -310 0 1 {name=l63 sig_type=std_logic lab=z1}
C {lab_pin.sym} 1160 -340 0 1 {name=l64 sig_type=std_logic lab=vnw}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 -200 0 0 {name=MQ1 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {out drives M14 and the retiming flop} 1190 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} 1160 -230 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 -200 0 0 {name=l66 sig_type=std_logic lab=z1}
C {lab_pin.sym} 1160 -170 0 1 {name=l67 sig_type=std_logic lab=out}
C {lab_pin.sym} 1160 -200 0 1 {name=l68 sig_type=std_logic lab=vnw}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 -80 0 0 {name=MQ2 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half of MQ1} 1190 -140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1160 -110 0 1 {name=l69 sig_type=std_logic lab=out}
C {lab_pin.sym} 1120 -80 0 0 {name=l70 sig_type=std_logic lab=z1}
C {lab_pin.sym} 1160 -50 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 -80 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 240 0 0 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak precharge, loses to M14} 350 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 210 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 240 0 0 {name=l74 sig_type=std_logic lab=ck}
C {lab_pin.sym} 320 270 0 1 {name=l75 sig_type=std_logic lab=x2}
C {lab_pin.sym} 320 240 0 1 {name=l76 sig_type=std_logic lab=vnw}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 360 0 0 {name=M14 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {2:1 over M13} 350 300 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 330 0 1 {name=l77 sig_type=std_logic lab=x2}
C {lab_pin.sym} 280 360 0 0 {name=l78 sig_type=std_logic lab=out}
C {lab_pin.sym} 320 390 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 360 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 240 0 0 {name=M15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {precharge of y2} 670 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 640 210 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 240 0 0 {name=l82 sig_type=std_logic lab=ck}
C {lab_pin.sym} 640 270 0 1 {name=l83 sig_type=std_logic lab=y2}
C {lab_pin.sym} 640 240 0 1 {name=l84 sig_type=std_logic lab=vnw}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 360 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {light node, smaller stack} 670 300 0 0 0.2 0.2 {}
C {lab_pin.sym} 640 330 0 1 {name=l85 sig_type=std_logic lab=y2}
C {lab_pin.sym} 600 360 0 0 {name=l86 sig_type=std_logic lab=x2}
C {lab_pin.sym} 640 390 0 1 {name=l87 sig_type=std_logic lab=s6}
C {lab_pin.sym} 640 360 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 480 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as M16} 670 420 0 0 0.2 0.2 {}
C {lab_pin.sym} 640 450 0 1 {name=l89 sig_type=std_logic lab=s6}
C {lab_pin.sym} 600 480 0 0 {name=l90 sig_type=std_logic lab=ck}
C {lab_pin.sym} 640 510 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 480 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 240 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {wb drives M3 only} 930 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 210 0 1 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 240 0 0 {name=l94 sig_type=std_logic lab=y2}
C {lab_pin.sym} 900 270 0 1 {name=l95 sig_type=std_logic lab=wb}
C {lab_pin.sym} 900 240 0 1 {name=l96 sig_type=std_logic lab=vnw}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 360 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stack balanced against M18} 930 300 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 330 0 1 {name=l97 sig_type=std_logic lab=wb}
C {lab_pin.sym} 860 360 0 0 {name=l98 sig_type=std_logic lab=y2}
C {lab_pin.sym} 900 390 0 1 {name=l99 sig_type=std_logic lab=s7}
C {lab_pin.sym} 900 360 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 480 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as M19} 930 420 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 450 0 1 {name=l101 sig_type=std_logic lab=s7}
C {lab_pin.sym} 860 480 0 0 {name=l102 sig_type=std_logic lab=ck}
C {lab_pin.sym} 900 510 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 480 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 720 0 0 {name=MY1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak precharge, loses to MY2} 350 660 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 690 0 1 {name=l129 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 720 0 0 {name=l130 sig_type=std_logic lab=ck}
C {lab_pin.sym} 320 750 0 1 {name=l131 sig_type=std_logic lab=xs}
C {lab_pin.sym} 320 720 0 1 {name=l132 sig_type=std_logic lab=vnw}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 840 0 0 {name=MY2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {2:1 over MY1} 350 780 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 810 0 1 {name=l133 sig_type=std_logic lab=xs}
C {lab_pin.sym} 280 840 0 0 {name=l134 sig_type=std_logic lab=sel2}
C {lab_pin.sym} 320 870 0 1 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 840 0 1 {name=l136 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 720 0 0 {name=MY3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {precharge of ys} 670 660 0 0 0.2 0.2 {}
C {lab_pin.sym} 640 690 0 1 {name=l137 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 720 0 0 {name=l138 sig_type=std_logic lab=ck}
C {lab_pin.sym} 640 750 0 1 {name=l139 sig_type=std_logic lab=ys}
C {lab_pin.sym} 640 720 0 1 {name=l140 sig_type=std_logic lab=vnw}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 840 0 0 {name=MY4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {light node, small stack} 670 780 0 0 0.2 0.2 {}
C {lab_pin.sym} 640 810 0 1 {name=l141 sig_type=std_logic lab=ys}
C {lab_pin.sym} 600 840 0 0 {name=l142 sig_type=std_logic lab=xs}
C {lab_pin.sym} 640 870 0 1 {name=l143 sig_type=std_logic lab=sy2}
C {lab_pin.sym} 640 840 0 1 {name=l144 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 960 0 0 {name=MY5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as MY4} 670 900 0 0 0.2 0.2 {}
C {lab_pin.sym} 640 930 0 1 {name=l145 sig_type=std_logic lab=sy2}
C {lab_pin.sym} 600 960 0 0 {name=l146 sig_type=std_logic lab=ck}
C {lab_pin.sym} 640 990 0 1 {name=l147 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 960 0 1 {name=l148 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 720 0 0 {name=MY6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {zs drives MY9 and MY10 only} 930 660 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 690 0 1 {name=l149 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 720 0 0 {name=l150 sig_type=std_logic lab=ys}
C {lab_pin.sym} 900 750 0 1 {name=l151 sig_type=std_logic lab=zs}
C {lab_pin.sym} 900 720 0 1 {name=l152 sig_type=std_logic lab=vnw}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 840 0 0 {name=MY7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stack balanced against MY6} 930 780 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 810 0 1 {name=l153 sig_type=std_logic lab=zs}
C {lab_pin.sym} 860 840 0 0 {name=l154 sig_type=std_logic lab=ys}
C {lab_pin.sym} 900 870 0 1 {name=l155 sig_type=std_logic lab=sy3}
C {lab_pin.sym} 900 840 0 1 {name=l156 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 960 0 0 {name=MY8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as MY7} 930 900 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 930 0 1 {name=l157 sig_type=std_logic lab=sy3}
C {lab_pin.sym} 860 960 0 0 {name=l158 sig_type=std_logic lab=ck}
C {lab_pin.sym} 900 990 0 1 {name=l159 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 960 0 1 {name=l160 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 720 0 0 {name=MY9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {static drive for the gate of M4} 1190 660 0 0 0.2 0.2 {}
C {lab_pin.sym} 1160 690 0 1 {name=l161 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 720 0 0 {name=l162 sig_type=std_logic lab=zs}
C {lab_pin.sym} 1160 750 0 1 {name=l163 sig_type=std_logic lab=sel2s}
C {lab_pin.sym} 1160 720 0 1 {name=l164 sig_type=std_logic lab=vnw}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 840 0 0 {name=MY10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half of MY9} 1190 780 0 0 0.2 0.2 {}
C {lab_pin.sym} 1160 810 0 1 {name=l165 sig_type=std_logic lab=sel2s}
C {lab_pin.sym} 1120 840 0 0 {name=l166 sig_type=std_logic lab=zs}
C {lab_pin.sym} 1160 870 0 1 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 840 0 1 {name=l168 sig_type=std_logic lab=vss}
T {enable synchroniser, as in dco_retime, so that the first state after standby is clean} 1500 140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 240 0 0 {name=ME1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak precharge, loses to ME2} 1590 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 1560 210 0 1 {name=l169 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 240 0 0 {name=l170 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1560 270 0 1 {name=l171 sig_type=std_logic lab=xe}
C {lab_pin.sym} 1560 240 0 1 {name=l172 sig_type=std_logic lab=vnw}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 360 0 0 {name=ME2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {2:1 over ME1} 1590 300 0 0 0.2 0.2 {}
C {lab_pin.sym} 1560 330 0 1 {name=l173 sig_type=std_logic lab=xe}
C {lab_pin.sym} 1520 360 0 0 {name=l174 sig_type=std_logic lab=en}
C {lab_pin.sym} 1560 390 0 1 {name=l175 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1560 360 0 1 {name=l176 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 240 0 0 {name=ME3 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {precharge of ye} 1850 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 210 0 1 {name=l177 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 240 0 0 {name=l178 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1820 270 0 1 {name=l179 sig_type=std_logic lab=ye}
C {lab_pin.sym} 1820 240 0 1 {name=l180 sig_type=std_logic lab=vnw}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 360 0 0 {name=ME4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {light node, small stack} 1850 300 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 330 0 1 {name=l181 sig_type=std_logic lab=ye}
C {lab_pin.sym} 1780 360 0 0 {name=l182 sig_type=std_logic lab=xe}
C {lab_pin.sym} 1820 390 0 1 {name=l183 sig_type=std_logic lab=se2}
C {lab_pin.sym} 1820 360 0 1 {name=l184 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 480 0 0 {name=ME5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as ME4} 1850 420 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 450 0 1 {name=l185 sig_type=std_logic lab=se2}
C {lab_pin.sym} 1780 480 0 0 {name=l186 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1820 510 0 1 {name=l187 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 480 0 1 {name=l188 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2060 240 0 0 {name=ME6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {ze drives ME10 and ME11 only} 2110 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 2080 210 0 1 {name=l189 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2040 240 0 0 {name=l190 sig_type=std_logic lab=ye}
C {lab_pin.sym} 2080 270 0 1 {name=l191 sig_type=std_logic lab=ze}
C {lab_pin.sym} 2080 240 0 1 {name=l192 sig_type=std_logic lab=vnw}
C {sg13g2_pr/sg13_lv_nmos.sym} 2060 360 0 0 {name=ME7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stack balanced against ME6} 2110 300 0 0 0.2 0.2 {}
C {lab_pin.sym} 2080 330 0 1 {name=l193 sig_type=std_logic lab=ze}
C {lab_pin.sym} 2040 360 0 0 {name=l194 sig_type=std_logic lab=ye}
C {lab_pin.sym} 2080 390 0 1 {name=l195 sig_type=std_logic lab=se3}
C {lab_pin.sym} 2080 360 0 1 {name=l196 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2060 480 0 0 {name=ME8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as ME7} 2110 420 0 0 0.2 0.2 {}
C {lab_pin.sym} 2080 450 0 1 {name=l197 sig_type=std_logic lab=se3}
C {lab_pin.sym} 2040 480 0 0 {name=l198 sig_type=std_logic lab=ck}
C {lab_pin.sym} 2080 510 0 1 {name=l199 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2080 480 0 1 {name=l200 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2320 240 0 0 {name=ME9 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {long and weak like M12} 2370 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 2340 210 0 1 {name=l201 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2300 240 0 0 {name=l202 sig_type=std_logic lab=en}
C {lab_pin.sym} 2340 270 0 1 {name=l203 sig_type=std_logic lab=ze}
C {lab_pin.sym} 2340 240 0 1 {name=l204 sig_type=std_logic lab=vnw}
C {sg13g2_pr/sg13_lv_pmos.sym} 2580 240 0 0 {name=ME10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {restores ze before M5} 2630 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 2600 210 0 1 {name=l205 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2560 240 0 0 {name=l206 sig_type=std_logic lab=ze}
C {lab_pin.sym} 2600 270 0 1 {name=l207 sig_type=std_logic lab=ens}
C {lab_pin.sym} 2600 240 0 1 {name=l208 sig_type=std_logic lab=vnw}
C {sg13g2_pr/sg13_lv_nmos.sym} 2580 360 0 0 {name=ME11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half of ME10} 2630 300 0 0 0.2 0.2 {}
C {lab_pin.sym} 2600 330 0 1 {name=l209 sig_type=std_logic lab=ens}
C {lab_pin.sym} 2560 360 0 0 {name=l210 sig_type=std_logic lab=ze}
C {lab_pin.sym} 2600 390 0 1 {name=l211 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2600 360 0 1 {name=l212 sig_type=std_logic lab=vss}
