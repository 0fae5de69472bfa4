set reference_period 8.0
set divided_period 7.0
set host_period 10.0

create_clock -name ref_clk -period $reference_period [get_ports ref_clk]
create_clock -name div_clk -period $divided_period [get_ports div_clk]
create_clock -name pclk -period $host_period [get_ports pclk]

# every crossing goes through a synchroniser or a handshake
set_clock_groups -asynchronous -group ref_clk -group div_clk -group pclk

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The TDC word settles 1.33 ns after REF rises at ss and 1.50 ns at ss and
# -40 C, so it is taken as arriving at 1.55 ns, and it holds until the next
# conversion.
set_input_delay -max 1.55 -clock ref_clk [get_ports {q[*]}]
set_input_delay -min 0.0 -clock ref_clk [get_ports {q[*]}]
set_input_delay 2.0 -clock ref_clk [get_ports {rst_n standby}]
set_input_delay 3.0 -clock pclk [get_ports {presetn psel penable pwrite paddr[*] pwdata[*]}]

# the code register loads on CKR falling, 4.3 ns after REF rises
set_output_delay -max 4.2 -clock ref_clk [get_ports {coarse[*] fine[*]}]
set_output_delay -min 0.0 -clock ref_clk [get_ports {coarse[*] fine[*]}]
set_output_delay 2.0 -clock ref_clk [get_ports {bias_en dco_en div_en fbb_en tdc_en dither[*] out_en sel3 lock cal_fail ref_lost}]
set_output_delay 3.0 -clock pclk [get_ports {prdata[*] pready pslverr}]

set_driving_cell -lib_cell sg13g2_buf_2 [all_inputs -no_clocks]
set_load 0.01 [all_outputs]
