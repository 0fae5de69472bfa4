* loop divider, DCO rate to the reference rate

.subckt div32 in div2 div en vnw vdd vss
xfull in div2 div2b en vnw vdd vss etspc_div2

* ripple counter
xr1 div2 c1 c1b en vdd vss tspc_div2
xr2 c1 c2 c2b en vdd vss tspc_div2
xr3 c2 c3 c3b en vdd vss tspc_div2
xr4 c3 div c4b en vdd vss tspc_div2

* estimated wire loads
cw0 div2 vss 2f
cw1 c1 vss 1f
cw2 c2 vss 1f
cw3 c3 vss 1f
.ends
