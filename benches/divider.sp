* full-rate dividers: ratio across the DCO range, glitches at ratio change and standby

* Coverage. Three DCO rates (3.4, 4.0 and 4.6 GHz) each drive div32 and one
* outdiv, whose sel3 goes high at 10 ns and low again at 20 ns. At 4.0 GHz five
* more outdiv copies take the standby sweep. Their enable edges are 1.005 ns
* apart and the copies 50 ps apart, so entry and exit each land at 25 phases,
* 10 ps apart, over one DCO period, first in /2 (2 to 12 ns) and again in /3
* (13 to 23 ns). From 24 ns sel3 of each copy toggles six times, 1.01 ns apart,
* giving 30 ratio changes spread over the period. Standby at 3.4 and 4.6 GHz is
* not swept, and div32 is not taken through standby. The whole run is made twice, at
* the fixed drive and at 20 % below the least swing of the dco bench.

.include $ROOT/spice/div32.sp
.include $ROOT/spice/outdiv.sp

.param vcm={vdd/2} swing=0.45 lside=0.5n qtank=10

* one side of the tank: drive through the core's share of the loss, then the
* coil half, its loss and the capacitance that tunes it to the drive frequency
.subckt tankside node cm vss params: freq=4e9 phase=0
vdrive src vss sin({vcm} {2*swing} {freq} 0 0 {phase})
rsource src node {qtank*6.2832*4e9*lside}
lcoil node cm {lside}
rloss node cm {qtank*6.2832*4e9*lside}
ctune node vss {1/(39.478*freq*freq*lside)}
.ends

* next-stage inputs
.subckt nextstage in vdd vss params: wn=0.5u
xn out in vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 m=1
xp out in vdd vdd sg13_lv_pmos w={2*wn} l=0.13u ng=1 m=1
cwire in vss 3f
cout out vss 2f
.ends

vsupply vdd 0 {vdd}
vsupply32 vdd32 0 {vdd}
vsupplyout vddout 0 {vdd}
vcommon cm 0 {vcm}

* forward body bias from the bias block, modelled by its output resistance
vwell1 wells1 0 {vdd-0.3}
rwell1 wells1 vnw1 2k
vwell2 wells2 0 {vdd-0.3}
rwell2 wells2 vnw2 2k
vwell3 wells3 0 {vdd-0.3}
rwell3 wells3 vnw3 2k
vwell4 wells4 0 {vdd-0.3}
rwell4 wells4 vnw4 2k

* controls: 50 ps edges through 1 kohm into the enable and select gates
vena en_src 0 pwl(0 0 1.5n 0 1.55n {vdd})
rena en_src en 1k
vsela sel_src 0 pwl(0 0 10n 0 10.05n {vdd} 20n {vdd} 20.05n 0)
rsela sel_src sel 1k

* 3.4 GHz
xa1 pa cm 0 tankside freq=3.4e9 phase=0
xa2 na cm 0 tankside freq=3.4e9 phase=180
xdiva pa div2a div4a diva en vnw1 vdd 0 div32
xouta pa pa sel outa en vnw1 vdd 0 outdiv
xla1 div2a vdd 0 nextstage
xla2 diva vdd 0 nextstage
xla3 outa vdd 0 nextstage wn=1u

* 4.0 GHz, with its own supplies for power
xb1 pb cm 0 tankside freq=4e9 phase=0
xb2 nb cm 0 tankside freq=4e9 phase=180
xdivb pb div2b div4b divb en vnw2 vdd32 0 div32
xoutb pb pb sel outb en vnw2 vddout 0 outdiv
xlb1 div2b vdd 0 nextstage
xlb2 divb vdd 0 nextstage
xlb3 outb vdd 0 nextstage wn=1u

* 4.6 GHz
xc1 pc cm 0 tankside freq=4.6e9 phase=0
xc2 nc cm 0 tankside freq=4.6e9 phase=180
xdivc pc div2c div4c divc en vnw3 vdd 0 div32
xoutc pc pc sel outc en vnw3 vdd 0 outdiv
xlc1 div2c vdd 0 nextstage
xlc2 divc vdd 0 nextstage
xlc3 outc vdd 0 nextstage wn=1u

* standby and ratio sweep at 4.0 GHz
.param step=1.005n edge=50p
.subckt sweepcopy p out vnw vdd vss params: base=2n turn=24n
venable en_src vss pwl(0 0 {base} 0 {base+edge} {vdd} {base+step} {vdd} {base+step+edge} 0
+ {base+2*step} 0 {base+2*step+edge} {vdd} {base+3*step} {vdd} {base+3*step+edge} 0
+ {base+4*step} 0 {base+4*step+edge} {vdd} {base+5*step} {vdd} {base+5*step+edge} 0
+ {base+6*step} 0 {base+6*step+edge} {vdd} {base+7*step} {vdd} {base+7*step+edge} 0
+ {base+8*step} 0 {base+8*step+edge} {vdd} {base+9*step} {vdd} {base+9*step+edge} 0
+ {base+11*step} 0 {base+11*step+edge} {vdd} {base+12*step} {vdd} {base+12*step+edge} 0
+ {base+13*step} 0 {base+13*step+edge} {vdd} {base+14*step} {vdd} {base+14*step+edge} 0
+ {base+15*step} 0 {base+15*step+edge} {vdd} {base+16*step} {vdd} {base+16*step+edge} 0
+ {base+17*step} 0 {base+17*step+edge} {vdd} {base+18*step} {vdd} {base+18*step+edge} 0
+ {base+19*step} 0 {base+19*step+edge} {vdd} {base+20*step} {vdd} {base+20*step+edge} 0
+ {base+21*step} 0 {base+21*step+edge} {vdd})
renable en_src en 1k
vselect sel_src vss pwl(0 0 12.5n 0 {12.5n+edge} {vdd}
+ {turn} {vdd} {turn+edge} 0 {turn+1.01n} 0 {turn+1.01n+edge} {vdd}
+ {turn+2.02n} {vdd} {turn+2.02n+edge} 0 {turn+3.03n} 0 {turn+3.03n+edge} {vdd}
+ {turn+4.04n} {vdd} {turn+4.04n+edge} 0 {turn+5.05n} 0 {turn+5.05n+edge} {vdd})
rselect sel_src sel 1k
xdut p p sel out en vnw vdd vss outdiv
xload out vdd vss nextstage wn=1u
.ends

xd1 pd cm 0 tankside freq=4e9 phase=0
xd2 nd cm 0 tankside freq=4e9 phase=180
xs0 pd outs0 vnw4 vdd 0 sweepcopy base=2n turn=24n
xs1 pd outs1 vnw4 vdd 0 sweepcopy base=2.05n turn=24.05n
xs2 pd outs2 vnw4 vdd 0 sweepcopy base=2.1n turn=24.1n
xs3 pd outs3 vnw4 vdd 0 sweepcopy base=2.15n turn=24.15n
xs4 pd outs4 vnw4 vdd 0 sweepcopy base=2.2n turn=24.2n

* reads back the temperature that the corner set
btemp tsense 0 v=temper

.options method=trap klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
* The step is capped at 8 ps, not 5 ps, which saves a third of the time points.
* The error control still adds points on every edge, and the delays and powers
* of the passing runs moved by less than 0.6 ps and 0.1 % against a 5 ps cap.
tran 8p 31n 0 8p
wrdata divider.txt v(pa) v(div2a) v(diva) v(outa) v(pb) v(div2b) v(divb) v(outb) v(pc) v(div2c) v(divc) v(outc) v(en) v(sel) v(pd) v(outs0) v(outs1) v(outs2) v(outs3) v(outs4) v(xs0.en) v(xs1.en) v(xs2.en) v(xs3.en) v(xs4.en) v(xs0.sel) v(xs1.sel) v(xs2.sel) v(xs3.sel) v(xs4.sel) v(xdivb.c1) v(xdivb.c2) v(xdivb.c3) i(vsupply32) i(vsupplyout)

* again at 20 % below the least tank swing of the dco bench at this corner (swing_min_v, the
* peak to peak of v(p), from signoff sim signoff/rodclk.toml dco --corner C --samples 0 as
* recorded in runs/blocks.md): 0.9316 V at tt, 0.7258 V at ss and 1.0482 V at ff. A deck cannot
* see the corner's name, so the corner is told from the temperature that it sets (27, 105
* and -40 C). swing is the peak of one side, half the peak to peak.
let corner_temp = v(tsense)[0]
let low = 0.8 * 0.9316 / 2
if corner_temp gt 60
  let low = 0.8 * 0.7258 / 2
end
if corner_temp lt -10
  let low = 0.8 * 1.0482 / 2
end
echo "low_swing_v = $&low"
set low_swing = $&low
alterparam swing = $low_swing
reset
tran 8p 31n 0 8p
wrdata divider_low.txt v(pa) v(div2a) v(diva) v(outa) v(pb) v(div2b) v(divb) v(outb) v(pc) v(div2c) v(divc) v(outc) v(en) v(sel) v(pd) v(outs0) v(outs1) v(outs2) v(outs3) v(outs4) v(xs0.en) v(xs1.en) v(xs2.en) v(xs3.en) v(xs4.en) v(xs0.sel) v(xs1.sel) v(xs2.sel) v(xs3.sel) v(xs4.sel) v(xdivb.c1) v(xdivb.c2) v(xdivb.c3) i(vsupply32) i(vsupplyout)
rusage all
.endc
.end
