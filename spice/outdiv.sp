* output divider: E-TSPC /2/3 retimed at the DCO rate

* Tie in and clk to the same tank node. The flop then samples the divider
* a whole DCO period after its launch edge, which leaves margin for setup and
* hold at 4.6 GHz where half a period would not. out goes to out_buffer.
.subckt outdiv in clk sel3 out en vnw vdd vss
xdiv in sel3 state en vnw vdd vss etspc_div23
xflop state clk out en vnw vdd vss dco_retime

* estimated wire loads
cw0 state vss 1f
.ends
