tdc transfer over a swept stop-to-start offset, through the loop's own drivers

.include $ROOT/spice/tdc.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* The stop edge moves 5 ps later every reference cycle. Each conversion costs about
* 7 to 9 s of CPU, so each corner sweeps only its own linear range and three or four
* conversions beyond either end of it, where two are needed to show saturation. The
* corner is told from its supply (1.14 V at ss, 1.2 V at tt, 1.26 V at ff), and any
* other supply takes the tt sweep, which tdc_saturates shows to be too short if the
* range has moved out of it.

* The cycle is 6 ns rather than 8 ns, because the 5 ps step cap makes every
* nanosecond cost about 1 s of CPU. REF and stop are high for 2 ns, where the
* conversion has ended by 1.5 ns at ss, and then low for 4 ns as in the loop, where
* the lines' falling edges and the sense amplifiers' precharge take about 3.2 ns
* at ss. The code must still hold from 1.5 ns to 4.5 ns after REF.
.param period=6n
.param loop_period=8n
.param increment=5p
.param low={(loop_period+increment)/2}
.param high={period+increment-low}
.param first={vdd < 1.17 ? -185p : vdd > 1.23 ? -95p : -140p}
.param conversions={vdd < 1.17 ? 39 : vdd > 1.23 ? 24 : 32}
.param length={period*conversions+1n}
.csparam length={length}
.csparam supply={vdd}
.csparam period={period}
.csparam loop_period={loop_period}

* the drivers have their own supply, so that power_uw is the tdc's alone
vsupply vdd 0 {vdd}
vdrivers vddrive 0 {vdd}

* Low en holds the divider with its output low. It rises while c3 is still low,
* so stop rises on the first c3 edge and every run starts in one phase.
venable ensource 0 pwl(0 0 0.3n 0 0.35n {vdd})
renable ensource en 1k

* reference, with the retiming stage's input on ref
vref refsource 0 pulse(0 {vdd} 1n 100p 100p {high-100p} {period})
rref refsource ref_in 50
xrefbuf ref_in start vddrive 0 ref_buffer

* The retiming stage's clock is held low rather than run at 1 GHz, which would
* add time points through the whole sweep. Held low or high, it moves the ref edge
* by less than 0.1 ps.
xretime start 0 ckr en vddrive 0 ref_retime

* register clock input
xregister registered ckr vddrive 0 sg13g2_inv_1

* Last stage of the ripple counter, with one input pulse for each edge of stop.
* The input's last 4 ns before each rising edge of stop are those of the loop,
* because the stage's delay depends on how long its dynamic nodes have floated.
* In a 5 ns cycle at 50 % duty, stop came 0.16 ps early at ss.
vdivrise divsource divfall pulse(0 {vdd} {1n+first} 40p 40p {high/2-40p} {period+increment})
vdivfall divfall 0 pulse(0 {vdd} {1n+first+high} 40p 40p {low/2-40p} {period+increment})
rdiv divsource c3 100
cw3 c3 0 1f
xr4 c3 stop c4b en vddrive 0 tspc_div2

xtdc start stop q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 en vdd 0 tdc

* The 5 ps step cap keeps the edges at the ports within 0.2 ps of a run capped at
* 2 ps. Without it, even with trtol=1, the driven edges came out up to 1.7 ps off,
* and the offset moved by 1 to 8 ps instead of 5 from one conversion to the next.
.options klu method=trap
.control
set num_threads=1
tran 5p $&length 0 5p
rusage all

* power at 125 MHz
* The loop's cycle has 2 ns more of the quiet time after a conversion than this
* one, so the current of every whole conversion here is spread over 8 ns, and the
* quiet current, read before the last conversion's falling edges, fills the rest.
let quiet_start = $&length - $&period + 1.6n
let quiet_end = quiet_start + 0.3n
meas tran sweep_current avg i(vsupply) from=1n to=$&length
meas tran quiet_current avg i(vsupply) from=$&quiet_start to=$&quiet_end
let loop_current = (sweep_current*$&period + quiet_current*($&loop_period - $&period))/$&loop_period
let power_uw = -loop_current*$&supply*1e6
print power_uw
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata tdc_transfer.txt v(start) v(stop) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11)
.endc
.end
