`timescale 1ps/1ps

module loop_cosim #(
  parameter int unsigned COARSE_PRESET = 32,
  parameter int unsigned FINE_PRESET = 64,
  parameter int unsigned ALPHA = 8,
  parameter int unsigned RHO = 49,
  parameter bit WAKE_GEARS = 1,
  parameter int unsigned START_CYCLES = 2,
  parameter int unsigned GEAR_FIRST = 40,
  parameter int unsigned GEAR_LAST = 100,
  parameter int unsigned ALPHA_SHIFT_FIRST = 2,
  parameter int unsigned RHO_SHIFT_FIRST = 4,
  parameter int unsigned ALPHA_SHIFT_SECOND = 1,
  parameter int unsigned RHO_SHIFT_SECOND = 2,
  // 8 with ALPHA_BITS 4 and PROPORTIONAL_FRACTION 1 for the dithered loop,
  // which adds the three dither lines after lock
  parameter int unsigned LEVELS = 1,
  parameter int unsigned ALPHA_BITS = 2,
  parameter bit PROPORTIONAL_FRACTION = 0,
  // the resume gears of rodclk_ctrl from the first conversion, and the
  // integrator fraction and delta-sigma state at reset (loop_control)
  parameter bit RESUME_GEARS = 0,
  parameter int unsigned INTEG_PRESET_FRACTION = 0,
  parameter int unsigned DS_PRESET = 0,
  localparam int OUTPUTS = LEVELS > 1 ? 28 : 25
) (
  // d_cosim gives the first node of a list to the leftmost bit of the
  // vector, so both vectors ascend and node k of a list is bit k
  input  logic [0:14]         in,
  output logic [0:OUTPUTS-1]  out
);

  localparam int INPUTS = 15;
  localparam int LINES = 24;

  logic [0:INPUTS-1] in_level;
  logic              started = 1'b0;
  logic [11:0]       q;
  logic [5:0]        coarse;
  logic [6:0]        fine;
  logic              lock;
  logic [2:0]        dither;
  logic [12:0]       held = {6'(COARSE_PRESET), 7'(FINE_PRESET)};
  logic              ckr_armed = 1'b0;
  logic [LINES-1:0]  line;
  logic [0:OUTPUTS-1] out_now;

  // An adc_bridge reports unknown between its two thresholds, and 0 to x to 1
  // would be two rising edges. Each input therefore keeps its last known level.
  // Levels set before time zero raise no event, so they are also read at 1 ps.
  always @(in or started)
    for (int i = 0; i < INPUTS; i++)
      if (in[i] === 1'b0 || in[i] === 1'b1)
        in_level[i] = in[i];

  initial #1 started = 1'b1;

  // in: ref rst_n ckr q0 .. q11
  always_comb
    for (int i = 0; i < 12; i++)
      q[i] = in_level[3 + i];

  loop_control #(
    .COARSE_PRESET(COARSE_PRESET),
    .FINE_PRESET(FINE_PRESET),
    .ALPHA(ALPHA),
    .RHO(RHO),
    .WAKE_GEARS(WAKE_GEARS),
    .START_CYCLES(START_CYCLES),
    .GEAR_FIRST(GEAR_FIRST),
    .GEAR_LAST(GEAR_LAST),
    .ALPHA_SHIFT_FIRST(ALPHA_SHIFT_FIRST),
    .RHO_SHIFT_FIRST(RHO_SHIFT_FIRST),
    .ALPHA_SHIFT_SECOND(ALPHA_SHIFT_SECOND),
    .RHO_SHIFT_SECOND(RHO_SHIFT_SECOND),
    .LEVELS(LEVELS),
    .ALPHA_BITS(ALPHA_BITS),
    .PROPORTIONAL_FRACTION(PROPORTIONAL_FRACTION),
    .RESUME_GEARS(RESUME_GEARS),
    .INTEG_PRESET_FRACTION(INTEG_PRESET_FRACTION),
    .DS_PRESET(DS_PRESET)
  ) control (
    .ref_clk(in_level[0]),
    .rst_n(in_level[1]),
    .q(q),
    .coarse(coarse),
    .fine(fine),
    .lock(lock),
    .dither(dither)
  );

  // The dco's code register and thermometer decoder, which the closed-loop
  // decks hold here to save their 536 transistors. It loads on the falling
  // edge of ckr as the kit register does, and starts from the retained codes,
  // because a closed-loop run begins after standby, never at power-on. The
  // first known level of ckr is no edge.
  always @(posedge in_level[2])
    ckr_armed <= 1'b1;

  always @(negedge in_level[2])
    if (ckr_armed)
      held <= {coarse, fine};

  // bank lines: coarse[5:0], fine[2:0], then thermometer levels 1 to 15 of fine[6:3]
  assign line[5:0] = held[12:7];
  assign line[8:6] = held[2:0];

  for (genvar level = 1; level < 16; level++) begin : thermometer
    assign line[8 + level] = held[6:3] >= 4'(level);
  end

  // out: the complement of each bank line for its kit inverter, then lock,
  // then the dither level's bits 0 to 2 as they drive the delay cell
  always_comb begin
    for (int i = 0; i < LINES; i++)
      out_now[i] = ~line[i];
    out_now[LINES] = lock;
    for (int i = LINES + 1; i < OUTPUTS; i++)
      out_now[i] = dither[i - LINES - 1];
  end

  // clock to output of the logic and the register, so that no output change
  // shares a time point with an input edge
  assign #30 out = out_now;

endmodule
