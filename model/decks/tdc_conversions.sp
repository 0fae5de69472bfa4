tdc conversions at chosen offsets, through the loop's own drivers
.include @header@
.include @netlist@
.include @stdcells@
.include @root@/spice/tdc.sp

* the drivers have their own supply
vsupply vdd 0 {vdd}
vdrivers vddrive 0 {vdd}

* Low en holds both dividers with their outputs low, so that stop rises on the
* first edge of c2 and on every fourth one after it.
venable ensource 0 pwl(0 0 0.3n 0 0.35n {vdd})
renable ensource en 1k

* reference as in the loop, with the retiming stage's input on it
vref refsource 0 pulse(0 {vdd} @ref_delay@ 100p 100p @ref_high@ @period@)
rref refsource ref_in 50
xrefbuf ref_in start vddrive 0 ref_buffer
xretime start 0 ckr en vddrive 0 ref_retime
xregister registered ckr vddrive 0 sg13g2_inv_1

* last two stages of the ripple counter, each conversion's edge placed on its own
vdiv divsource 0 pwl(@div@)
rdiv divsource c2 100
cw2 c2 0 1f
xr3 c2 c3 c3b en vddrive 0 tspc_div2
cw3 c3 0 1f
xr4 c3 stop c4b en vddrive 0 tspc_div2

xtdc start stop q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 en vdd 0 tdc

* The 5 ps step cap keeps the edges at the ports within 0.2 ps of a run capped at 2 ps.
.options klu method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 5p @stop@ 0 @max_step@
wrdata @table@ v(start) v(stop) @codes@ @taps@
rusage all
.endc
.end
