reference dither: delay of the start edge at each level, through the loop's own drivers

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param period=8n
.param length={17*period+0.5n}
.csparam length={length}
.csparam supply={vdd}

* the cell has its own supply, so that power_uw is the cell's alone
vsupply vdd 0 {vdd}
vcell vddcell 0 {vdd}
venable en 0 {vdd}

* reference as in the loop, with the retiming stage's input on ref
vref refsource 0 pulse(0 {vdd} 1n 100p 100p 3.9n {period})
rref refsource ref_in 50
xrefbuf ref_in ref vdd 0 ref_buffer
xretime ref 0 ckr en vdd 0 ref_retime
xregister registered ckr vdd 0 sg13g2_inv_1
cref ref 0 1.5f

* Levels for the 17 rising edges: 7 to settle, then the loop's bit-reversed
* order 0 4 2 6 1 5 3 7, then 7 down to 0, so that every level follows two
* different levels. Each change comes 300 ps after REF starts to fall, as the
* logic's flops give it, and is driven by a kit buffer as the logic's outputs are.
vlevel0 level0 0 pwl(0 {vdd} 5.3n {vdd} 5.35n 0 37.3n 0 37.35n {vdd} 77.3n {vdd} 77.35n 0 85.3n 0 85.35n {vdd}
+ 93.3n {vdd} 93.35n 0 101.3n 0 101.35n {vdd} 109.3n {vdd} 109.35n 0 117.3n 0 117.35n {vdd} 125.3n {vdd} 125.35n 0)
vlevel1 level1 0 pwl(0 {vdd} 5.3n {vdd} 5.35n 0 21.3n 0 21.35n {vdd} 37.3n {vdd} 37.35n 0 53.3n 0 53.35n {vdd}
+ 85.3n {vdd} 85.35n 0 101.3n 0 101.35n {vdd} 117.3n {vdd} 117.35n 0)
vlevel2 level2 0 pwl(0 {vdd} 5.3n {vdd} 5.35n 0 13.3n 0 13.35n {vdd} 21.3n {vdd} 21.35n 0 29.3n 0 29.35n {vdd}
+ 37.3n {vdd} 37.35n 0 45.3n 0 45.35n {vdd} 53.3n {vdd} 53.35n 0 61.3n 0 61.35n {vdd} 101.3n {vdd} 101.35n 0)
rlevel0 level0 logic0 1k
rlevel1 level1 logic1 1k
rlevel2 level2 logic2 1k
xdrive0 d0 logic0 vdd 0 sg13g2_buf_1
xdrive1 d1 logic1 vdd 0 sg13g2_buf_1
xdrive2 d2 logic2 vdd 0 sg13g2_buf_1
cd0 d0 0 2f
cd1 d1 0 2f
cd2 d2 0 2f

xdither ref start d0 d1 d2 vddcell 0 ref_dither

* the TDC's first stage with its wiring, stop held low
cstart start 0 1.5f
xstage start 0 start1 stop1 q0 en vdd 0 tdc_stage
cstart1 start1 0 1.5f
cstop1 stop1 0 1.5f
cq0 q0 0 2f
xnextn 0 start1 0 0 sg13_lv_nmos w=0.66u l=0.13u ng=1 m=1
xnextp vdd start1 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1

* reads back the temperature that the corner set
btemp temperature 0 v=temper

.options klu method=trap
.control
set num_threads=1
tran 1p $&length 0 2p
meas tran cell_current avg i(vcell)
let power_uw = -cell_current*$&supply*1e6
print power_uw
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata dither_edges.txt v(ref) v(start) v(d0) v(d1) v(d2) v(temperature)
rusage all
.endc
.end
