`timescale 1ps/1ps

module tb_saturation;
  `include "bench.svh"

  localparam int PRESET = 64;

  loop_control #(.FINE_PRESET(PRESET), .ALPHA(8), .RHO(49), .START_CYCLES(0)) dut (.*);

  int held;
  int carry;
  int expected_prop;

  // proportional term of one conversion, integrator held, and the code
  // made of the two
  task automatic saturate(int code, int cycles, int prop);
    convert(code);
    @(negedge ref_clk);
    @(posedge ref_clk);
    #100;
    held = dut.filter.integ;
    repeat (cycles) begin
      convert(code);
      @(negedge ref_clk);
      #100;
      check(dut.filter.prop_q == prop,
            $sformatf("code %0d gave a proportional term of %0d", code, dut.filter.prop_q));
      check(dut.filter.hold_q == 1'b1, $sformatf("code %0d did not hold the integrator", code));
      @(posedge ref_clk);
      #100;
      check(dut.filter.integ == held, $sformatf("code %0d moved the integrator", code));
      carry = fine - prop - held / 8192;
      check(carry == 0 || carry == 1, $sformatf("code %0d gave fine %0d", code, fine));
    end
  endtask

  initial begin
    restart();

    // first gear: alpha x4 already, saturation adds nothing
    repeat (10) convert(7);
    saturate(12, 10, 52);
    saturate(0, 10, -44);

    // second gear: saturation takes alpha to x4, not x8
    while (dut.filter.gear_count < 50)
      convert(5);
    saturate(12, 10, 52);

    // tracking: alpha x4 while saturated, x1 just inside the range
    while (dut.filter.gear_count < 100)
      convert(6);
    saturate(12, 10, 52);
    saturate(0, 10, -44);
    convert(11);
    @(negedge ref_clk);
    #100;
    check(dut.filter.prop_q == 11, "code 11 is not tracking gain");
    check(dut.filter.hold_q == 1'b0, "code 11 held the integrator");
    held = dut.filter.integ;
    @(posedge ref_clk);
    #100;
    check(dut.filter.integ == held + 49 * 11, "integrator did not resume after saturation");

    finish();
  end
endmodule
