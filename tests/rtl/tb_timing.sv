`timescale 1ps/1ps

module tb_timing;
  `include "bench.svh"

  localparam int PRESET = 64;

  loop_control #(.FINE_PRESET(PRESET), .ALPHA(8), .RHO(49), .START_CYCLES(0)) dut (.*);

  time last_rise = 0;
  time last_fall = 0;
  int  prop;
  int  gear;

  always @(posedge ref_clk) last_rise = $time;
  always @(negedge ref_clk) last_fall = $time;

  // products move only on the falling edge, the code only on the rising one
  always @(dut.filter.prop_q or dut.filter.step_q or dut.filter.hold_q)
    if (rst_n)
      check($time == last_fall && !ref_clk, "products moved away from the falling edge");
  always @(fine)
    if (rst_n)
      check($time == last_rise && ref_clk, "code moved away from the rising edge");
  always @(lock)
    if (rst_n)
      check($time == last_fall && !ref_clk, "lock moved away from the falling edge");

  initial begin
    restart();
    wait (dut.run);

    // a code that changes after the falling edge waits for the next one
    for (int k = 0; k < 200; k++) begin
      @(posedge ref_clk);
      gear = dut.filter.gear_count;
      #TDC_SETTLE q = thermometer(k % 3 == 0 ? 7 : 4);
      @(negedge ref_clk);
      #1000 q = thermometer(k % 3 == 0 ? 0 : 12);
      prop = k % 3 == 0 ? 3 : -3;
      if (gear < 40)
        prop = prop * 4;
      else if (gear < 100)
        prop = prop * 2;
      check(dut.filter.prop_q == prop,
            $sformatf("conversion %0d captured %0d, not %0d", k, dut.filter.prop_q, prop));
      check(dut.filter.hold_q == 1'b0, "late code reached the hold flag");
    end

    // code register input stays put between rising edges whatever the tdc does
    for (int k = 0; k < 50; k++) begin
      @(posedge ref_clk);
      repeat (7) #1000 q = thermometer($urandom_range(12));
    end

    finish();
  end
endmodule
