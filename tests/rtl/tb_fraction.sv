`timescale 1ps/1ps

module tb_fraction;
  `include "bench.svh"

  localparam int PRESET = 40;

  loop_control #(.FINE_PRESET(PRESET), .RHO(1), .START_CYCLES(0)) dut (.*);

  int held;
  int moved;
  int steps;

  initial begin
    restart();
    repeat (110) convert(12);

    // rho = 1 moves the integrator by 2^-12 code per unit of e
    for (int code = 1; code <= 11; code++) begin
      convert(code);
      @(negedge ref_clk);
      @(posedge ref_clk);
      held = dut.filter.integ;
      #100;
      moved = dut.filter.integ;
      check(moved - held == 2 * code - 11,
            $sformatf("code %0d moved the integrator by %0d/8192", code, moved - held));
    end

    // the integrator reaches the next whole code on exactly the right half step
    convert(12);
    repeat (3) @(posedge ref_clk);
    #100;
    held = dut.filter.integ;
    steps = 8192 - held % 8192;
    repeat (steps - 1) convert(6);
    @(negedge ref_clk);
    @(posedge ref_clk);
    #100;
    check(dut.filter.integ == held + steps - 1, "half steps lost");
    check(dut.filter.integ / 8192 == held / 8192, "carried into the integer part too early");
    convert(6);
    @(negedge ref_clk);
    @(posedge ref_clk);
    #100;
    check(dut.filter.integ / 8192 == held / 8192 + 1, "no carry into the integer part");

    finish();
  end
endmodule
