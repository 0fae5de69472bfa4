* behavioural loop divider for bring-up: same ports as spice/div32.sp
.subckt div32 in div2 div4 div en vnw vdd vss
aread [in] [clock] reader
ahalf clock half by2
aquarter half quarter by2
athirtytwo half slow by16
awrite [half quarter slow] [div2 div4 div] writer
.model reader adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model by2 d_fdiv(div_factor=2 high_cycles=1 i_count=0 rise_delay=15p fall_delay=15p)
.model by16 d_fdiv(div_factor=16 high_cycles=8 i_count=0 rise_delay=30p fall_delay=30p)
.model writer dac_bridge(out_low=0 out_high=1.2 t_rise=30p t_fall=30p)
.ends

* behavioural output divider
.subckt outdiv in sel3 out en vnw vdd vss
aread [in] [clock] reader
ahalf clock half by2
awrite [half] [out] writer
.model reader adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model by2 d_fdiv(div_factor=2 high_cycles=1 i_count=0 rise_delay=20p fall_delay=20p)
.model writer dac_bridge(out_low=0 out_high=1.2 t_rise=30p t_fall=30p)
.ends
