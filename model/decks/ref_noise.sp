reference noise: the reference buffer held at its trip point, loaded by the retiming stage and the tdc's first stage
.include @header@
.include @netlist@
.include @stdcells@

vsup vdd 0 {vdd}
ven ens 0 {vdd}
ren ens en 1k

vrefin refin 0 dc 0.6 ac 1
xrefbuf refin refout vdd 0 ref_buffer
xrefretime refout 0 refckr en vdd 0 ref_retime
xrefstage refout 0 refstart refstop refq en vdd 0 tdc_stage
cstartwire refout 0 2f

* SPARSE, since KLU breaks the noise analysis
.control
set num_threads=1
dc vrefin 0 1.3 5m
let half = v(vdd)[0] / 2
meas dc trip find v(refin) when v(refout)=$&half
alter vrefin dc = $&trip
noise v(refout) vrefin dec 10 1e4 @reference_band@
print inoise_total
rusage all
.endc
.end
