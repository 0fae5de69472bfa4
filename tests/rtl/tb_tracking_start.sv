`timescale 1ps/1ps

module tb_tracking_start;
  `include "bench.svh"

  localparam int PRESET = 70;

  loop_control #(.FINE_PRESET(PRESET), .ALPHA(8), .RHO(49), .START_CYCLES(2), .WAKE_GEARS(0)) dut (.*);

  int held;

  initial begin
    q = thermometer(7);
    restart();
    while (!dut.run) begin
      @(negedge ref_clk);
      #100;
    end

    // tracking gains from the first conversion, code 7 (2e = 3)
    for (int k = 0; k < 20; k++) begin
      held = dut.filter.integ;
      @(negedge ref_clk);
      #100;
      check(dut.filter.prop_q == 3 && dut.filter.step_q == 49 * 3,
            $sformatf("conversion %0d: proportional %0d, step %0d", k, dut.filter.prop_q, dut.filter.step_q));
      @(posedge ref_clk);
      #100;
      check(dut.filter.integ == held + 49 * 3, $sformatf("conversion %0d: integrator step", k));
    end

    // saturation still boosts the proportional path and holds the integrator
    q = thermometer(12);
    @(negedge ref_clk);
    @(negedge ref_clk);
    #100;
    check(dut.filter.prop_q == 4 * 13 && dut.filter.hold_q, "saturated: proportional x4, integrator held");

    finish();
  end
endmodule
