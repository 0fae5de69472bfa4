* behavioural leaf cells for bring-up: same ports as the xschem cells
.subckt ref_retime ref div2 ckr en vdd vss
aread [ref div2] [data clock] reader
aflop data clock zero zero sample nsample flop
azero zero low
awrite [sample] [ckr] writer
.model reader adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model flop d_dff(clk_delay=40p set_delay=40p reset_delay=40p rise_delay=1p fall_delay=1p)
.model low d_pulldown
.model writer dac_bridge(out_low=0 out_high=1.2 t_rise=30p t_fall=30p)
.ends

.subckt ref_buffer in out vdd vss
aread [in] [level] reader
awrite [level] [out] writer
.model reader adc_bridge(in_low=0.6 in_high=0.6 rise_delay=40p fall_delay=40p)
.model writer dac_bridge(out_low=0 out_high=1.2 t_rise=30p t_fall=30p)
.ends

.subckt bias_beta en en_fbb vtail vnw vdd vss
btail bt 0 v='0.55*(v(en) > 0.6)'
rtail bt vtail 1k
bwell bw 0 v='v(vdd) - 0.3*(v(en_fbb) > 0.6)'
rwell bw vnw 1k
.ends

.subckt out_buffer in out en vdd vss
aread [in] [level] reader
awrite [level] [out] writer
.model reader adc_bridge(in_low=0.6 in_high=0.6 rise_delay=30p fall_delay=30p)
.model writer dac_bridge(out_low=0 out_high=1.2 t_rise=30p t_fall=30p)
.ends
