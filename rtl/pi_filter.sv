module pi_filter #(
  parameter int unsigned FINE_PRESET = 64,
  // codes per tdc step in units of 1/4 code, below 256
  parameter int unsigned ALPHA = 8,
  // codes per tdc step in units of 2^-12 code, below 4096
  parameter int unsigned RHO = 49,
  // 1 after a wake-up, 0 for a start from retained codes at tracking gains
  parameter bit WAKE_GEARS = 1
) (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       run,
  input  logic [3:0] tdc,
  output logic [6:0] fine
);

  // The integrator counts in 2^-13 code. The error is a half-integer step,
  // so rho times e needs one bit below rho's own 2^-12 resolution to stay
  // exact and free of rounding bias.
  localparam int FRACTION = 13;
  localparam int INTEGER = 7;
  localparam int WIDTH = INTEGER + FRACTION;
  localparam logic [WIDTH-1:0] INTEG_MAX = '1;
  localparam logic [WIDTH-1:0] INTEG_PRESET = WIDTH'(FINE_PRESET) << FRACTION;
  localparam int GEAR_FIRST = 40;
  localparam int GEAR_LAST = 100;

  logic               saturated;
  logic [6:0]         gear_count;
  logic [1:0]         gear;
  logic signed [11:0] prop;
  logic signed [22:0] step;

  logic signed [11:0] prop_q;
  logic signed [22:0] step_q;
  logic               hold_q;

  logic [WIDTH-1:0]       integ;
  logic [FRACTION-1:0]    ds_acc;
  logic [12:0]            low_of;
  logic [12:0]            high_of;
  logic                   integ_low;
  logic                   integ_high;
  logic [WIDTH-1:0]       integ_add;
  logic [WIDTH-1:0]       integ_next;
  logic [WIDTH:0]         held_sum;
  logic signed [24:0]     prop_weighted;
  logic signed [26:0]     free_total;
  logic signed [26:0]     held_total;
  logic signed [26:0]     low_total;
  logic signed [26:0]     high_total;
  logic signed [26:0]     total;
  logic signed [13:0]     code_sum;

  // Products of every code in every gear. The error is 2e = 2 tdc - 11, odd
  // and never zero. The proportional term is in whole codes, rounded half
  // away from zero so that both signs of e give equal steps, and takes alpha
  // x4 while the tdc is saturated.
  function automatic logic [13*12-1:0] prop_table(int shift);
    int e2;
    int magnitude;
    for (int code = 0; code <= 12; code++) begin
      e2 = 2 * code - 11;
      magnitude = ((int'(ALPHA) << (code == 0 || code == 12 ? 2 : shift)) * (e2 < 0 ? -e2 : e2) + 4) / 8;
      prop_table[12 * code +: 12] = 12'(e2 < 0 ? -magnitude : magnitude);
    end
  endfunction

  function automatic logic [13*23-1:0] step_table(int shift);
    for (int code = 0; code <= 12; code++)
      step_table[23 * code +: 23] = 23'((int'(RHO) << shift) * (2 * code - 11));
  endfunction

  localparam logic [13*12-1:0] PROP_FIRST = prop_table(2);
  localparam logic [13*12-1:0] PROP_SECOND = prop_table(1);
  localparam logic [13*12-1:0] PROP_TRACK = prop_table(0);
  localparam logic [13*23-1:0] STEP_FIRST = step_table(4);
  localparam logic [13*23-1:0] STEP_SECOND = step_table(2);
  localparam logic [13*23-1:0] STEP_TRACK = step_table(0);

  assign saturated = (tdc == 4'd0) || (tdc >= 4'd12);

  // gear shift after start
  assign gear = gear_count < GEAR_FIRST ? 2'd0 : gear_count < GEAR_LAST ? 2'd1 : 2'd2;

  // products from the settled tdc code
  always_comb begin
    case (gear)
      2'd0: begin
        prop = PROP_FIRST[12 * tdc +: 12];
        step = STEP_FIRST[23 * tdc +: 23];
      end
      2'd1: begin
        prop = PROP_SECOND[12 * tdc +: 12];
        step = STEP_SECOND[23 * tdc +: 23];
      end
      default: begin
        prop = PROP_TRACK[12 * tdc +: 12];
        step = STEP_TRACK[23 * tdc +: 23];
      end
    endcase
  end

  // The integrator and the gear are steady from the rising edge on, so the
  // clamp for every code is decided early and the tdc code only selects one.
  // The half cycle after the falling edge then holds the integrator add alone.
  always_comb begin
    logic signed [22:0] code_step;
    logic signed [23:0] step_sum;
    for (int code = 0; code <= 12; code++) begin
      case (gear)
        2'd0: code_step = STEP_FIRST[23 * code +: 23];
        2'd1: code_step = STEP_SECOND[23 * code +: 23];
        default: code_step = STEP_TRACK[23 * code +: 23];
      endcase
      step_sum = $signed({4'b0, integ}) + 24'(code_step);
      low_of[code] = step_sum < 0;
      high_of[code] = step_sum > $signed({4'b0, INTEG_MAX});
    end
  end

  // capture on the falling edge of ref
  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      prop_q <= '0;
      step_q <= '0;
      hold_q <= 1'b1;
      integ_low <= 1'b0;
      integ_high <= 1'b0;
      gear_count <= WAKE_GEARS ? '0 : 7'(GEAR_LAST);
    end else if (run) begin
      prop_q <= prop;
      step_q <= step;
      hold_q <= saturated;
      integ_low <= low_of[tdc];
      integ_high <= high_of[tdc];
      if (gear_count < GEAR_LAST)
        gear_count <= gear_count + 7'd1;
    end
  end

  // integrator add and clamp
  assign integ_add = integ + WIDTH'(step_q);
  assign integ_next = hold_q     ? integ
                    : integ_low  ? '0
                    : integ_high ? INTEG_MAX
                    : integ_add;

  // First-order delta-sigma on the fraction, and the output code. The
  // integer part of integ_next + ds_acc is the integer part plus the carry,
  // so the accumulator and the proportional term (at weight 2^13) join the
  // integrator's carry chain. The half cycle from the falling edge then holds
  // one wide add before the clamps.
  assign held_sum = {1'b0, integ} + {8'b0, ds_acc};
  assign prop_weighted = {prop_q, 13'b0};
  assign free_total = $signed({6'b0, held_sum}) + 27'(step_q) + 27'(prop_weighted);
  assign held_total = $signed({6'b0, held_sum}) + 27'(prop_weighted);
  assign low_total = $signed({14'b0, ds_acc}) + 27'(prop_weighted);
  assign high_total = $signed({6'b0, {1'b0, INTEG_MAX} + {8'b0, ds_acc}}) + 27'(prop_weighted);
  assign total = hold_q     ? held_total
               : integ_low  ? low_total
               : integ_high ? high_total
               : free_total;
  assign code_sum = total[26:FRACTION];

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      integ <= INTEG_PRESET;
      ds_acc <= '0;
      fine <= 7'(FINE_PRESET);
    end else begin
      integ <= integ_next;
      ds_acc <= total[FRACTION-1:0];
      if (code_sum < 0)
        fine <= 7'd0;
      else if (code_sum > 14'sd127)
        fine <= 7'd127;
      else
        fine <= code_sum[6:0];
    end
  end

endmodule
