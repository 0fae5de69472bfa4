`timescale 1ps/1ps

module tb_gear;
  `include "bench.svh"

  localparam int PRESET = 40;
  localparam int START = 3;

  loop_control #(.FINE_PRESET(PRESET), .ALPHA(8), .RHO(49), .START_CYCLES(START)) dut (.*);

  int held;
  int skipped;
  int prop;
  int step;

  initial begin
    q = thermometer(7);
    restart();

    // conversions ignored after reset
    skipped = 0;
    while (!dut.run) begin
      @(negedge ref_clk);
      #100;
      if (dut.rst_sync_n) begin
        skipped++;
        check(dut.filter.prop_q == 0 && dut.filter.hold_q, "conversion used before the start");
      end
    end
    check(skipped == START, $sformatf("%0d conversions skipped", skipped));
    check(fine == PRESET, "fine code moved before the start");

    // schedule at code 7 (2e = 3)
    for (int k = 0; k < 130; k++) begin
      if (k < 40) begin
        prop = 12;
        step = 49 * 16 * 3;
      end else if (k < 100) begin
        prop = 6;
        step = 49 * 4 * 3;
      end else begin
        prop = 3;
        step = 49 * 3;
      end
      held = dut.filter.integ;
      @(negedge ref_clk);
      #100;
      check(dut.filter.prop_q == prop && dut.filter.step_q == step,
            $sformatf("conversion %0d: proportional %0d, step %0d", k, dut.filter.prop_q, dut.filter.step_q));
      @(posedge ref_clk);
      #100;
      check(dut.filter.integ == held + step, $sformatf("conversion %0d: integrator step", k));
    end

    finish();
  end
endmodule
