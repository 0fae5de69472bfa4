buffer delays, edges and power

* reference: 125 MHz from the pad, 200 ps edges through 50 ohm, into the
* TDC start line and the retiming flop
vref supply_ref 0 {vdd}
rref supply_ref vdd_ref 0.1
vclk ref_src 0 pulse(0 {vdd} 1n 200p 200p 3.8n 8n)
rclk ref_src ref_pad 50
cpad ref_pad 0 200f
xref ref_pad ref_out vdd_ref 0 ref_buffer
cref ref_out 0 20f

* output: 2.000 GHz from a retiming-flop sized driver into the 200 fF spine
vout supply_out 0 {vdd}
rout supply_out vdd_out 0.1
vdrv supply_drv 0 {vdd}
vdiv div_src 0 pulse(0 {vdd} 1n 30p 30p 220p 500p)
rdiv div_src div 200
xdrvp div_n div supply_drv supply_drv sg13_lv_pmos w=2u l=0.13u
xdrvn div_n div 0 0 sg13_lv_nmos w=1u l=0.13u
cdiv div_n 0 5f
ven enable 0 pwl(0 {vdd} 20n {vdd} 20.03n 0)
xout div_n out_clk enable vdd_out 0 out_buffer
cspine out_clk 0 200f

* output: 1.333 GHz, one DCO period high in three
vout3 supply_out3 0 {vdd}
rout3 supply_out3 vdd_out3 0.1
vdiv3 div3_src 0 pulse({vdd} 0 1n 30p 30p 220p 750p)
rdiv3 div3_src div3 200
xdrvp3 div3_n div3 supply_drv supply_drv sg13_lv_pmos w=2u l=0.13u
xdrvn3 div3_n div3 0 0 sg13_lv_nmos w=1u l=0.13u
cdiv3 div3_n 0 5f
xout3 div3_n out3_clk supply_drv vdd_out3 0 out_buffer
cspine3 out3_clk 0 200f

.control
set num_threads=1
option method=trap klu
tran 1p 24n

meas tran ref_delay trig v(ref_pad) val=0.6 rise=2 targ v(ref_out) val=0.6 rise=2
meas tran ref_delay_fall trig v(ref_pad) val=0.6 fall=2 targ v(ref_out) val=0.6 fall=2
meas tran ref_rise trig v(ref_out) val=0.24 rise=2 targ v(ref_out) val=0.96 rise=2
meas tran ref_fall trig v(ref_out) val=0.96 fall=2 targ v(ref_out) val=0.24 fall=2
meas tran ref_current avg i(vref) from=1n to=17n

meas tran out_delay trig v(div_n) val=0.6 rise=20 targ v(out_clk) val=0.6 rise=20
meas tran out_delay_fall trig v(div_n) val=0.6 fall=20 targ v(out_clk) val=0.6 fall=20
meas tran out_rise trig v(out_clk) val=0.24 rise=20 targ v(out_clk) val=0.96 rise=20
meas tran out_fall trig v(out_clk) val=0.96 fall=20 targ v(out_clk) val=0.24 fall=20
meas tran out_current avg i(vout) from=5n to=15n
meas tran out3_high trig v(out3_clk) val=0.6 rise=10 targ v(out3_clk) val=0.6 fall=10
meas tran out3_current avg i(vout3) from=5n to=14n
meas tran out_idle max v(out_clk) from=21n to=24n

let supply = v(supply_ref)[0]
let ref_power_mw = -ref_current * supply * 1e3
let out_power_mw = -out_current * supply * 1e3
let out3_power_mw = -out3_current * supply * 1e3
print ref_delay ref_delay_fall ref_rise ref_fall ref_power_mw
print out_delay out_delay_fall out_rise out_fall out_power_mw out_idle
print out3_high out3_power_mw
.endc

.end
