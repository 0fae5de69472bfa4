`timescale 1ps/1ps

module tb_error;
  `include "bench.svh"

  localparam int PRESET = 64;

  loop_control #(.FINE_PRESET(PRESET), .START_CYCLES(0)) dut (.*);

  // alpha of 1.75 codes a step, whose products need rounding
  logic [5:0] odd_coarse;
  logic [6:0] odd_fine;
  logic       odd_lock;
  loop_control #(.FINE_PRESET(PRESET), .ALPHA(7), .START_CYCLES(0)) odd (
    .ref_clk(ref_clk),
    .rst_n(rst_n),
    .q(q),
    .coarse(odd_coarse),
    .fine(odd_fine),
    .lock(odd_lock)
  );

  int e2;
  int magnitude;

  initial begin
    // error of every code odd and never zero, seen in both products
    restart();
    repeat (110) convert(12);
    for (int code = 0; code <= 12; code++) begin
      convert(code);
      @(negedge ref_clk);
      #100;
      e2 = 2 * code - 11;
      check(dut.filter.step_q == 49 * e2 && dut.filter.step_q != 0,
            $sformatf("code %0d: integral step %0d", code, dut.filter.step_q));
      check(dut.filter.prop_q != 0 && (dut.filter.prop_q > 0) == (e2 > 0),
            $sformatf("code %0d: proportional term %0d", code, dut.filter.prop_q));
    end

    // a late DIV (code above 5.5) raises the fine code, an early one lowers it
    for (int code = 0; code <= 12; code++) begin
      restart();
      repeat (6) convert(code);
      @(posedge ref_clk);
      #100;
      if (code > 5)
        check(fine > PRESET, $sformatf("code %0d left fine at %0d", code, fine));
      else
        check(fine < PRESET, $sformatf("code %0d left fine at %0d", code, fine));
    end

    // proportional term rounded half away from zero, equal for both signs
    repeat (110) convert(12);
    for (int code = 0; code <= 12; code++) begin
      convert(code);
      @(negedge ref_clk);
      #100;
      e2 = 2 * code - 11;
      magnitude = ((code == 0 || code == 12 ? 28 : 7) * (e2 < 0 ? -e2 : e2) + 4) / 8;
      check(odd.filter.prop_q == (e2 < 0 ? -magnitude : magnitude),
            $sformatf("alpha 1.75, code %0d: proportional term %0d", code, odd.filter.prop_q));
    end

    finish();
  end
endmodule
