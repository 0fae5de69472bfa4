* rodclk analog top: every analog block, the code register in the dco
.subckt rodclk_analog ref_in clk_out sel3 en rst_n ref ckr div
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 vdd vss

* bias and reference
xbias en en vtail vnw vdd vss bias_beta
xrefbuf ref_in ref vdd vss ref_buffer
xretime ref div2 ckr en vdd vss ref_retime

* oscillator and code register
xdco p n vtail en d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 ckr rst_n vdd vss dco

* loop divider and tdc
xdiv p div2 div en vnw vdd vss div32
xtdc ref div q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 en vdd vss tdc

* output path
xout p p sel3 retimed en vnw vdd vss outdiv
xbuf retimed clk_out en vdd vss out_buffer
.ends
