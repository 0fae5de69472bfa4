`timescale 1ps/1ps

module spur_lock #(
  parameter int unsigned FINE_PRESET = 38,
  parameter int unsigned ALPHA = 22,
  parameter int unsigned RHO = 44,
  parameter int unsigned LEVELS = 8,
  parameter int unsigned ALPHA_BITS = 4,
  parameter bit PROPORTIONAL_FRACTION = 1,
  // tdc step, the dither cell's step, and phase that one fine code moves DIV
  // in one reference cycle
  parameter real STEP_PS = 9.5,
  parameter real DITHER_PS = 1.19,
  parameter real GAIN_PS = 0.476,
  // fine code at which the dco runs at exactly 32 times the reference
  parameter real LOCK_CODE = 38.0,
  parameter int unsigned CYCLES = 2100
);

  localparam int PERIOD_PS = 8000;
  // the register loads on ckr falling, 12.3 ns after the conversion
  localparam real LATE = 4.3 / 8.0;

  logic        ref_clk = 1'b0;
  logic        rst_n = 1'b1;
  logic [11:0] q = 12'h03f;
  logic [5:0]  coarse;
  logic [6:0]  fine;
  logic        lock;
  logic [2:0]  level;

  real    phase = 0.0;
  integer older = FINE_PRESET;
  integer newer = FINE_PRESET;
  integer code;

  loop_control #(
    .FINE_PRESET(FINE_PRESET),
    .ALPHA(ALPHA),
    .RHO(RHO),
    .WAKE_GEARS(1'b0),
    .START_CYCLES(0),
    .LEVELS(LEVELS),
    .ALPHA_BITS(ALPHA_BITS),
    .PROPORTIONAL_FRACTION(PROPORTIONAL_FRACTION)
  ) control (
    .ref_clk(ref_clk),
    .rst_n(rst_n),
    .q(q),
    .coarse(coarse),
    .fine(fine),
    .lock(lock),
    .dither(level)
  );

  always #(PERIOD_PS / 2) ref_clk = ~ref_clk;

  // DIV phase against the boundary of codes 5 and 6 at level 0, one
  // conversion a cycle. The cell delays start by the level's units, so the
  // tdc sees the phase less that delay.
  always @(posedge ref_clk) begin
    #1;
    phase = phase - GAIN_PS * (LATE * older + (1.0 - LATE) * newer - LOCK_CODE);
    code = $rtoi($floor((phase - level * DITHER_PS) / STEP_PS)) + 6;
    code = code < 0 ? 0 : code > 12 ? 12 : code;
    q <= (13'd1 << code) - 13'd1;
    older = newer;
    newer = fine;
    $display("%0d %0d %0d %0d %0.4f", fine, code, lock, level, phase);
  end

  // a level set at time zero is no edge, so reset is pulsed
  initial begin
    #1 rst_n = 1'b0;
    #(PERIOD_PS / 4) rst_n = 1'b1;
    repeat (CYCLES) @(posedge ref_clk);
    #2 $finish;
  end

endmodule
