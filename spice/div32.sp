* loop divider, DCO rate to the reference rate

.subckt div32 in div2 div4 div en vnw vdd vss
xfull in div2 div2b en vnw vdd vss etspc_div2

* ripple counter
xr1 div2 c1 c1b en vdd vss tspc_div2
xr2 c1 c2 c2b en vdd vss tspc_div2
xr3 c2 c3 c3b en vdd vss tspc_div2
xr4 c3 div c4b en vdd vss tspc_div2

* Clocked at a quarter of the DCO rate, the reference flop's edges trail DIV by
* three ripple stages and so track it over the corners. The inverter takes c1b,
* so c1 still drives only the next stage.
xtapn div4 c1b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xtapp div4 c1b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1

* estimated wire loads
cw0 div2 vss 2f
cw1 c1 vss 1f
cw2 c2 vss 1f
cw3 c3 vss 1f
cw4 div4 vss 2f
.ends
