`timescale 1ps/1ps

module tb_delta_sigma;
  `include "bench.svh"

  // fractions in 2^-13 code, each set by one conversion of e = +1/2 at rho
  localparam int COUNT = 7;
  localparam logic [7*13-1:0] FRACTIONS = {13'd1, 13'd1000, 13'd2731, 13'd4096, 13'd4097, 13'd6000, 13'd8191};
  localparam int WINDOW = 4096;
  localparam int PRESET = 40;
  localparam int SATURATED_PROP = 52;

  logic [5:0] coarse_of [COUNT];
  logic [6:0] fine_of [COUNT];
  logic       lock_of [COUNT];
  int         carries [COUNT];
  real        expected;
  int         carry;

  function automatic int fraction(int n);
    return FRACTIONS[13 * (COUNT - 1 - n) +: 13];
  endfunction

  for (genvar n = 0; n < COUNT; n++) begin : units
    loop_control #(
      .FINE_PRESET(PRESET),
      .RHO(FRACTIONS[13 * (COUNT - 1 - n) +: 13]),
      .START_CYCLES(0)
    ) dut (
      .ref_clk(ref_clk),
      .rst_n(rst_n),
      .q(q),
      .coarse(coarse_of[n]),
      .fine(fine_of[n]),
      .lock(lock_of[n])
    );
  end

  assign coarse = coarse_of[0];
  assign fine = fine_of[0];
  assign lock = lock_of[0];

  initial begin
    restart();

    // past the gear shift with the integrator held
    repeat (110) convert(12);

    // one step of 2^-13 times rho
    convert(6);

    // hold the fraction and count carries
    convert(12);
    repeat (2) @(posedge ref_clk);
    #100;
    for (int n = 0; n < COUNT; n++)
      carries[n] = 0;
    for (int k = 0; k < WINDOW; k++) begin
      for (int n = 0; n < COUNT; n++) begin
        carry = fine_of[n] - PRESET - SATURATED_PROP;
        check(carry == 0 || carry == 1, $sformatf("fraction %0d: fine %0d", fraction(n), fine_of[n]));
        carries[n] += carry;
      end
      @(posedge ref_clk);
      #100;
    end

    for (int n = 0; n < COUNT; n++) begin
      expected = fraction(n) * WINDOW / 8192.0;
      $display("fraction %0d/8192: %0d carries in %0d cycles, %0.1f expected",
               fraction(n), carries[n], WINDOW, expected);
      check(carries[n] >= expected - 1.0 && carries[n] <= expected + 1.0,
            $sformatf("fraction %0d: %0d carries", fraction(n), carries[n]));
    end

    finish();
  end
endmodule
