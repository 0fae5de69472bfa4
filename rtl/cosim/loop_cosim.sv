`timescale 1ps/1ps

module loop_cosim #(
  parameter int unsigned COARSE_PRESET = 32,
  parameter int unsigned FINE_PRESET = 64,
  parameter int unsigned ALPHA = 8,
  parameter int unsigned RHO = 49,
  parameter bit WAKE_GEARS = 1,
  parameter int unsigned START_CYCLES = 2
) (
  // d_cosim gives the first node of a list to the leftmost bit of the
  // vector, so both vectors ascend and node k of a list is bit k
  input  logic [0:13] in,
  output logic [0:13] out
);

  logic [0:13] in_level;
  logic        started = 1'b0;
  logic [11:0] q;
  logic [12:0] d;
  logic [0:13] out_now;
  logic [5:0]  coarse;
  logic [6:0]  fine;
  logic        lock;

  // An adc_bridge reports unknown between its two thresholds, and 0 to x to 1
  // would be two rising edges. Each input therefore keeps its last known level.
  // Levels set before time zero raise no event, so they are also read at 1 ps.
  always @(in or started)
    for (int i = 0; i < 14; i++)
      if (in[i] === 1'b0 || in[i] === 1'b1)
        in_level[i] = in[i];

  initial #1 started = 1'b1;

  // in: ref rst_n q0 .. q11
  always_comb
    for (int i = 0; i < 12; i++)
      q[i] = in_level[2 + i];

  loop_control #(
    .COARSE_PRESET(COARSE_PRESET),
    .FINE_PRESET(FINE_PRESET),
    .ALPHA(ALPHA),
    .RHO(RHO),
    .WAKE_GEARS(WAKE_GEARS),
    .START_CYCLES(START_CYCLES)
  ) control (
    .ref_clk(in_level[0]),
    .rst_n(in_level[1]),
    .q(q),
    .coarse(coarse),
    .fine(fine),
    .lock(lock)
  );

  // out: d0 .. d12 lock
  assign d = {coarse, fine};
  always_comb begin
    for (int i = 0; i < 13; i++)
      out_now[i] = d[i];
    out_now[13] = lock;
  end

  // clock to output of the logic, so that no output change shares a time
  // point with an input edge
  assign #30 out = out_now;

endmodule
