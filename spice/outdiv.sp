* output divider: E-TSPC /2/3 retimed at the DCO rate

* The flop's clock input takes the same tank node as the divider's, so it
* samples the state a whole DCO period after its launch edge, which leaves
* margin for setup and hold at 4.6 GHz where half a period would not. out
* goes to out_buffer.
.subckt outdiv in sel3 out en vnw vdd vss params: wire=1
xdiv in sel3 state en vnw vdd vss etspc_div23
xflop state in out en vnw vdd vss dco_retime

* estimated wire loads inside the drawn block, scaled by wire in margin runs
cw0 state vss {1f*wire}
cw1 in vss {2f*wire}
.ends
