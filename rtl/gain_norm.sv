module gain_norm #(
  parameter int unsigned REPEATS = 128,
  // code offset in 1/16 code, applied for one dither rotation up, two down,
  // and one up
  parameter int unsigned STEP = 8,
  // closed-loop cycles between patterns
  parameter int unsigned RECENTRE = 8,
  // Each pattern starts from a phase moved by up to SHIFTS - 1 cycles of
  // SHIFT_STEP (in 1/16 code), alternately up and down. In lock the phase
  // rests within a few hundredths of a step, and patterns from one phase read
  // the dithered detector's eighth-step thresholds with a bias.
  parameter int unsigned SHIFTS = 16,
  parameter int unsigned SHIFT_STEP = 4,
  // G at the typical corner, steps a cycle per code, in 1e-6
  parameter longint unsigned GAIN_NOMINAL = 55100,
  // targets of G alpha in 1e-3 and of G rho in 1e-6
  parameter longint unsigned ALPHA_GAIN = 72,
  parameter longint unsigned RHO_GAIN = 600,
  // fractional bits of alpha
  parameter int unsigned ALPHA_BITS = 4
) (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [3:0]  tdc,
  input  logic [2:0]  level,
  output logic        open,
  output logic signed [8:0] offset,
  output logic        done,
  output logic        fail,
  output logic [7:0]  alpha,
  output logic [12:0] rho,
  output logic signed [15:0] response
);

  // A pattern's response, summed over conversions 3 to 34 after its first
  // offset with weights -1 then +1, is 2048 G x (offset in codes) in 1/16
  // step, whatever part of a cycle the code register waits before it loads.
  localparam longint SCALE = 2048 * longint'(REPEATS) * longint'(STEP) / 16;
  localparam int RESPONSE_NOMINAL = int'((longint'(GAIN_NOMINAL) * SCALE + 500_000) / 1_000_000);
  localparam int ALPHA_NUMERATOR = int'(((longint'(ALPHA_GAIN) << ALPHA_BITS) * SCALE + 500) / 1000);
  localparam int RHO_NUMERATOR = int'((4096 * longint'(RHO_GAIN) * SCALE + 500_000) / 1_000_000);
  localparam int ROTATION = 8;
  localparam int PATTERN = 4 * ROTATION;
  localparam int DELAY = 3;

  typedef enum logic [3:0] {IDLE, CLOSED, SHIFT, OPEN, CHECK, DIVIDE_ALPHA, DIVIDE_RHO, DONE, FAIL} state_t;

  state_t             state;
  logic [7:0]         repeat_count;
  logic [7:0]         cycle;
  logic [7:0]         shift_cycles;
  logic               measured;
  logic               saturated;
  logic               saturated_seen;
  logic signed [8:0]  error;
  logic signed [8:0]  error_q;
  logic signed [1:0]  weight;
  logic signed [1:0]  weight_q;

  logic [4:0]         divide_count;
  logic [19:0]        quotient;
  logic [15:0]        remainder;
  logic [15:0]        divisor;
  logic [16:0]        trial;
  logic [19:0]        result;

  assign saturated = tdc == 4'd0 || tdc >= 4'd12;
  assign shift_cycles = 8'(repeat_count % 8'(SHIFTS));

  // the dithered error in 1/16 step, as the filter forms it
  assign error = 9'sd16 * ($signed({5'b0, tdc}) - 9'sd6) + $signed({5'b0, level, 1'b0});

  // conversions 3 to 18 after the first offset read the phase below its start
  assign weight = state != OPEN || cycle < 8'(DELAY) || cycle >= 8'(DELAY + PATTERN) ? 2'sd0
                : cycle < 8'(DELAY + PATTERN / 2) ? -2'sd1 : 2'sd1;

  assign trial = {remainder, quotient[19]} - {1'b0, divisor};
  assign result = {quotient[18:0], !trial[16]};

  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      repeat_count <= '0;
      cycle <= '0;
      measured <= 1'b0;
      open <= 1'b0;
      offset <= '0;
      error_q <= '0;
      weight_q <= '0;
      saturated_seen <= 1'b0;
      response <= '0;
      done <= 1'b0;
      fail <= 1'b0;
      alpha <= '0;
      rho <= '0;
      divide_count <= '0;
      quotient <= '0;
      remainder <= '0;
      divisor <= '0;
    end else begin
      // A rising code moves DIV earlier and the tdc down, so the phase falls
      // during the first two rotations.
      error_q <= error;
      weight_q <= weight;
      response <= response + 16'(weight_q * error_q);
      if (weight != 0 && saturated)
        saturated_seen <= 1'b1;

      if (start) begin
        state <= CLOSED;
        repeat_count <= '0;
        cycle <= '0;
        measured <= 1'b0;
        open <= 1'b0;
        offset <= '0;
        saturated_seen <= 1'b0;
        response <= '0;
        done <= 1'b0;
        fail <= 1'b0;
      end else begin
        case (state)
          IDLE: ;

          // The loop opens one cycle before the first offset, so that no
          // proportional term remains in the code.
          CLOSED: begin
            cycle <= cycle + 1'b1;
            if (cycle == 8'(RECENTRE - 1)) begin
              cycle <= '0;
              if (measured)
                state <= CHECK;
              else begin
                open <= 1'b1;
                state <= SHIFT;
              end
            end
          end

          // the shift ends with one cycle at no offset
          SHIFT: begin
            cycle <= cycle + 1'b1;
            if (cycle < shift_cycles)
              offset <= repeat_count[$clog2(SHIFTS)] ? -9'(SHIFT_STEP) : 9'(SHIFT_STEP);
            else begin
              offset <= '0;
              cycle <= '0;
              state <= OPEN;
            end
          end

          OPEN: begin
            cycle <= cycle + 1'b1;
            if (cycle < 8'(ROTATION) || (cycle >= 8'(3 * ROTATION) && cycle < 8'(PATTERN)))
              offset <= 9'(STEP);
            else if (cycle < 8'(3 * ROTATION))
              offset <= -9'(STEP);
            else
              offset <= '0;

            if (cycle == 8'(PATTERN + 1))
              open <= 1'b0;
            if (cycle == 8'(DELAY + PATTERN)) begin
              cycle <= '0;
              repeat_count <= repeat_count + 1'b1;
              measured <= repeat_count == 8'(REPEATS - 1);
              state <= CLOSED;
            end
          end

          // gain within 0.5 to 2 times nominal, then alpha and rho by division
          CHECK:
            if (saturated_seen || response < $signed(16'(RESPONSE_NOMINAL / 2))
                || response > $signed(16'(2 * RESPONSE_NOMINAL)))
              state <= FAIL;
            else begin
              divisor <= 16'(2 * response);
              quotient <= 20'(2 * ALPHA_NUMERATOR) + 20'(response);
              remainder <= '0;
              divide_count <= '0;
              state <= DIVIDE_ALPHA;
            end

          // restoring division, rounded to nearest
          DIVIDE_ALPHA, DIVIDE_RHO: begin
            divide_count <= divide_count + 1'b1;
            quotient <= result;
            remainder <= trial[16] ? {remainder[14:0], quotient[19]} : trial[15:0];
            if (divide_count == 5'd19) begin
              divide_count <= '0;
              remainder <= '0;
              if (state == DIVIDE_ALPHA) begin
                alpha <= result == '0 ? 8'd1 : result > 20'd255 ? 8'd255 : 8'(result);
                quotient <= 20'(2 * RHO_NUMERATOR) + 20'(response);
                state <= DIVIDE_RHO;
              end else begin
                rho <= result == '0 ? 13'd1 : result > 20'd8191 ? 13'd8191 : 13'(result);
                state <= DONE;
              end
            end
          end

          DONE: done <= 1'b1;

          FAIL: begin
            fail <= 1'b1;
            state <= IDLE;
          end

          default: state <= IDLE;
        endcase
      end
    end
  end

endmodule
