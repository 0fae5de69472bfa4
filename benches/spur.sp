spur bench: the dco in lock with the tdc, reference dither, retiming flop and code register on its supply
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/dco.sp
.include $ROOT/spice/coil.sp
.include $ROOT/spice/div32.sp
.include $ROOT/spice/outdiv.sp
.include $ROOT/spice/tdc.sp
.include $ROOT/benches/supply.sp

* reference, retiming clock, stop, code lines and dither levels of one corner's lock,
* with the run's length and largest step, written by measure/spur.py
.include stimulus.sp

* supply through the package, decoupling and grid
vsupply pad 0 {vdd}
xsupply pad vdd 0 supply_network

* enable, and a reset that gives the register a known state before its first load
ven ensource 0 {vdd}
ren ensource en 1k
vreset resetsource 0 pwl(0 0 50p 0 80p {vdd})
rreset resetsource rst_n 1k

* bias and oscillator
xbias en en vtail vnw vdd 0 bias_beta
xdco p n vtail en d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 ckr rst_n vdd 0 dco

* The dividers load the tank as in rodclk_analog: the loop divider on p, the
* output divider with its buffer and the spine on n, their wells on vnw.
vsel sel3 0 0
xdiv p div2 div4 div en vnw vdd 0 div32
xout n sel3 retimed en vnw vdd 0 outdiv
xbuf retimed clk_out en vdd 0 out_buffer
cspine clk_out 0 200f

* The tank starts near its amplitude from half a cycle of current, which the
* operating point does not see.
istart p n pwl(0 0 2p 17m 123p 17m 125p 0)

* reference from a 50 ohm source with 100 ps edges
rref refsource ref_in 50
xrefbuf ref_in ref vdd 0 ref_buffer

* retiming clock and stop as the loop's dividers give them, from sources off the ip's supply
rclock clocksource div4 100
cclock div4 0 3f
rstop stopsource stop 100
cstop stop 0 3f

* reference dither ahead of the tdc's start, as in the loop, and the retiming
* flop on ref itself
xdither ref start level0 level1 level2 vdd 0 ref_dither
xtdc start stop q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 en vdd 0 tdc
xretime ref div4 ckr en vdd 0 ref_retime
cckr ckr 0 5f

* level lines from the logic's flops
rlevel0 level0source level0 1k
rlevel1 level1source level1 1k
rlevel2 level2source level2 1k

* code lines from the logic's flops
rd0 d0source d0 1k
rd1 d1source d1 1k
rd2 d2source d2 1k
rd3 d3source d3 1k
rd4 d4source d4 1k
rd5 d5source d5 1k
rd6 d6source d6 1k
rd7 d7source d7 1k
rd8 d8source d8 1k
rd9 d9source d9 1k
rd10 d10source d10 1k
rd11 d11source d11 1k
rd12 d12source d12 1k

* The largest step is given, since the simulator's own step control lets the
* tank's phase error grow between source corners.
.options klu method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(p) v(n) v(vdd) v(ckr) v(ref) v(stop) v(start)
tran $&maxstep $&length 0 $&maxstep
rusage all
wrdata spur.dat v(p) v(n) v(vdd) v(ckr) v(ref) v(stop) v(start)
.endc
.end
