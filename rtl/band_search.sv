module band_search #(
  // reference cycles a count of the binary search
  parameter int unsigned WINDOW = 512,
  // cycles for the code register and the DCO before a count starts
  parameter int unsigned SETTLE_CYCLES = 4,
  // settled fine codes accepted for a band
  parameter int unsigned FINE_LOW = 32,
  parameter int unsigned FINE_HIGH = 95,
  // cycles in lock after the gears end over which the integrator must hold
  // within one code
  parameter int unsigned HOLD_WINDOW = 128,
  parameter int unsigned GEAR_CYCLES = 100,
  parameter int unsigned SETTLE_TIMEOUT = 4096,
  // cycles at an end of the fine range, with a count slip beyond it, that
  // show a band cannot hold the lock
  parameter int unsigned PIN_CYCLES = 64,
  parameter int unsigned MAX_MOVES = 4,
  // band step in fine codes when neither neighbour settles
  parameter int unsigned BAND_STEP = 51,
  // settled integrator at either end of the range that starts a hop
  parameter int unsigned HOP_LOW = 3,
  parameter int unsigned HOP_HIGH = 124,
  parameter int unsigned HOP_CYCLES = 16,
  parameter int unsigned HOP_MASK = 64,
  // fractional bits of the integrator
  parameter int unsigned FRACTION = 16,
  localparam int WIDTH = 7 + FRACTION
) (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        track,
  input  logic [11:0] total,
  input  logic        lock,
  // tdc code at either end of its range
  input  logic        saturated,
  // a reference cycle with no DIV edge, or with two
  input  logic        slip_slow,
  input  logic        slip_fast,
  input  logic [WIDTH-1:0] integ_now,
  output logic [5:0]  coarse,
  output logic        close,
  output logic        restart_gears,
  output logic        load,
  output logic [WIDTH-1:0] load_value,
  output logic        hop_mask,
  output logic        hop,
  output logic        done,
  output logic        fail,
  output logic [WIDTH-1:0] step_up,
  output logic [WIDTH-1:0] step_down,
  output logic [1:0]  measured
);

  localparam logic [WIDTH-1:0] MIDDLE = WIDTH'(64) << FRACTION;
  localparam logic [WIDTH-1:0] ONE_CODE = WIDTH'(1) << FRACTION;
  localparam logic [WIDTH-1:0] NOMINAL_STEP = WIDTH'(BAND_STEP) << FRACTION;

  typedef enum logic [3:0] {
    IDLE, TRIAL, SETTLE, COUNT, CENTRE, WAIT_LOCK, HOLD, UP, DOWN, RETURN, DONE, FAIL
  } state_t;

  typedef enum logic [1:0] {FOR_CENTRE, FOR_UP, FOR_DOWN, FOR_RETURN} purpose_t;

  state_t      state;
  purpose_t    purpose;
  logic [2:0]  bit_index;
  logic [5:0]  result;
  logic [5:0]  band;
  logic [12:0] timer;
  logic [11:0] snapshot;
  logic [11:0] edges;
  logic [6:0]  pinned_count;
  logic [WIDTH-1:0] hold_start;
  logic [WIDTH-1:0] settled;
  logic [WIDTH-1:0] settled_up;
  logic [WIDTH-1:0] settled_down;
  logic [2:0]  moves;
  // the band tried before this one, and the band to take wherever it settles
  logic        previous_valid;
  logic        previous_settled;
  logic [5:0]  previous_band;
  logic [6:0]  previous_code;
  logic        accept;
  logic [6:0]  code;
  logic        code_out;
  logic        upward;
  logic [5:0]  next_band;
  logic        next_exists;
  logic        pinned_low;
  logic        pinned_high;
  logic        beyond;
  logic [WIDTH:0] drift;
  logic [4:0]  hop_count;
  logic [6:0]  mask_count;
  logic        hop_low;
  logic        hop_high;
  logic [WIDTH-1:0] integ;

  // the integrator a half cycle late, so that every decision has a whole cycle
  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n)
      integ <= MIDDLE;
    else
      integ <= integ_now;
  end

  assign pinned_low = integ[WIDTH-1:FRACTION] <= 7'd1;
  assign pinned_high = integ[WIDTH-1:FRACTION] >= 7'd126;
  assign drift = integ >= hold_start ? (WIDTH+1)'(integ - hold_start) : (WIDTH+1)'(hold_start - integ);
  assign edges = total - snapshot;
  assign hop_low = integ[WIDTH-1:FRACTION] <= 7'(HOP_LOW);
  assign hop_high = integ[WIDTH-1:FRACTION] >= 7'(HOP_HIGH);
  assign hop_mask = mask_count != '0;

  // centring: the neighbour towards the middle of the fine range
  assign code = integ[WIDTH-1:FRACTION];
  assign code_out = code > 7'(FINE_HIGH) || code < 7'(FINE_LOW);
  assign upward = state == HOLD ? code > 7'(FINE_HIGH) : pinned_high;
  assign next_band = upward ? band + 1'b1 : band - 1'b1;
  assign next_exists = upward ? band != 6'd63 : band != 6'd0;

  function automatic logic [6:0] from_middle(logic [6:0] value);
    return value >= 7'd64 ? value - 7'd64 : 7'd64 - value;
  endfunction

  function automatic logic [WIDTH-1:0] clamp_code(logic signed [WIDTH+1:0] value);
    return value < 0 ? '0 : value > $signed({2'b0, {WIDTH{1'b1}}}) ? '1 : WIDTH'(value);
  endfunction

  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      purpose <= FOR_CENTRE;
      bit_index <= '0;
      result <= '0;
      band <= 6'd32;
      coarse <= 6'd32;
      timer <= '0;
      snapshot <= '0;
      pinned_count <= '0;
      beyond <= 1'b0;
      hold_start <= '0;
      settled <= '0;
      settled_up <= '0;
      settled_down <= '0;
      moves <= '0;
      previous_valid <= 1'b0;
      previous_settled <= 1'b0;
      previous_band <= '0;
      previous_code <= '0;
      accept <= 1'b0;
      close <= 1'b0;
      restart_gears <= 1'b0;
      load <= 1'b0;
      load_value <= MIDDLE;
      done <= 1'b0;
      fail <= 1'b0;
      step_up <= NOMINAL_STEP;
      step_down <= NOMINAL_STEP;
      measured <= '0;
      hop_count <= '0;
      mask_count <= '0;
      hop <= 1'b0;
    end else begin
      restart_gears <= 1'b0;
      load <= 1'b0;
      hop <= 1'b0;
      timer <= timer + 13'(timer != '1);
      pinned_count <= (pinned_low || pinned_high) ? pinned_count + 7'(pinned_count != '1) : '0;
      beyond <= (pinned_high && (beyond || slip_slow)) || (pinned_low && (beyond || slip_fast));
      if (mask_count != '0)
        mask_count <= mask_count - 1'b1;

      if (start) begin
        state <= TRIAL;
        bit_index <= 3'd5;
        result <= '0;
        moves <= '0;
        previous_valid <= 1'b0;
        accept <= 1'b0;
        close <= 1'b0;
        done <= 1'b0;
        fail <= 1'b0;
        measured <= '0;
      end else begin
        case (state)
          IDLE: ;

          // binary search with the fine code at mid-scale
          TRIAL: begin
            coarse <= result | (6'd1 << bit_index);
            load <= 1'b1;
            load_value <= MIDDLE;
            timer <= '0;
            pinned_count <= '0;
            beyond <= 1'b0;
            state <= SETTLE;
          end

          SETTLE:
            if (timer >= 13'(SETTLE_CYCLES)) begin
              snapshot <= total;
              timer <= '0;
              state <= COUNT;
            end

          // a count at or below 4.000 GHz keeps the bit
          COUNT:
            if (timer >= 13'(WINDOW - 1)) begin
              if (edges <= 12'(WINDOW))
                result <= coarse;
              else
                result <= coarse & ~(6'd1 << bit_index);
              if (bit_index == '0) begin
                band <= edges <= 12'(WINDOW) ? coarse : coarse & ~6'd1;
                state <= CENTRE;
              end else begin
                bit_index <= bit_index - 1'b1;
                state <= TRIAL;
              end
            end

          // close the loop in a band from the middle code
          CENTRE: begin
            coarse <= band;
            close <= 1'b1;
            load <= 1'b1;
            load_value <= accept ? WIDTH'(previous_code) << FRACTION : MIDDLE;
            restart_gears <= 1'b1;
            purpose <= FOR_CENTRE;
            timer <= '0;
            pinned_count <= '0;
            beyond <= 1'b0;
            state <= WAIT_LOCK;
          end

          // An integrator at an end may only be overshooting while the
          // phase returns from far off, so a band is pinned only once a
          // count slip shows the DCO beyond that end, or at the time-out.
          WAIT_LOCK:
            if ((pinned_count >= 7'(PIN_CYCLES) && beyond) || timer >= 13'(SETTLE_TIMEOUT - 1)) begin
              case (purpose)
                // a pinned band cannot hold 4.000 GHz: back to the neighbour
                // if it settled, else on while moves are left
                FOR_CENTRE:
                  if (!(pinned_low || pinned_high) || accept || !next_exists)
                    state <= FAIL;
                  else if (previous_valid && previous_band == next_band) begin
                    if (previous_settled) begin
                      band <= next_band;
                      accept <= 1'b1;
                      moves <= moves + 1'b1;
                      state <= CENTRE;
                    end else
                      state <= FAIL;
                  end else if (moves < 3'(MAX_MOVES)) begin
                    previous_valid <= 1'b1;
                    previous_settled <= 1'b0;
                    previous_band <= band;
                    band <= next_band;
                    moves <= moves + 1'b1;
                    state <= CENTRE;
                  end else
                    state <= FAIL;
                FOR_UP: state <= DOWN;
                FOR_DOWN: state <= RETURN;
                default: state <= FAIL;
              endcase
            end else if (lock && !saturated && timer >= 13'(GEAR_CYCLES)) begin
              hold_start <= integ;
              timer <= '0;
              state <= HOLD;
            end

          // the integrator holds within a code with the tdc out of saturation
          HOLD:
            if (!lock || saturated) begin
              state <= WAIT_LOCK;
            end else if (timer >= 13'(HOLD_WINDOW - 1)) begin
              if (drift > (WIDTH+1)'(ONE_CODE)) begin
                hold_start <= integ;
                timer <= '0;
              end else begin
                timer <= '0;
                case (purpose)
                  // A band step can exceed the window, so when the neighbour
                  // that would be tried next has settled on the other side,
                  // the band nearer the middle code is kept.
                  FOR_CENTRE:
                    if (code_out && !accept && next_exists
                        && previous_valid && previous_band == next_band) begin
                      if (previous_settled && from_middle(previous_code) < from_middle(code)) begin
                        band <= next_band;
                        accept <= 1'b1;
                        moves <= moves + 1'b1;
                        state <= CENTRE;
                      end else begin
                        settled <= integ;
                        state <= UP;
                      end
                    end else if (code_out && !accept && next_exists && moves < 3'(MAX_MOVES)) begin
                      previous_valid <= 1'b1;
                      previous_settled <= 1'b1;
                      previous_band <= band;
                      previous_code <= code;
                      band <= next_band;
                      moves <= moves + 1'b1;
                      state <= CENTRE;
                    end else begin
                      settled <= integ;
                      state <= UP;
                    end
                  FOR_UP: begin
                    settled_up <= integ;
                    measured[1] <= 1'b1;
                    state <= DOWN;
                  end
                  FOR_DOWN: begin
                    settled_down <= integ;
                    measured[0] <= 1'b1;
                    state <= RETURN;
                  end
                  default: state <= DONE;
                endcase
              end
            end

          // both neighbouring bands, then back
          UP:
            if (band == 6'd63)
              state <= DOWN;
            else begin
              coarse <= band + 1'b1;
              load <= 1'b1;
              load_value <= clamp_code($signed({2'b0, settled}) - $signed({2'b0, NOMINAL_STEP}));
              restart_gears <= 1'b1;
              purpose <= FOR_UP;
              timer <= '0;
              pinned_count <= '0;
              beyond <= 1'b0;
              state <= WAIT_LOCK;
            end

          DOWN:
            if (band == 6'd0)
              state <= RETURN;
            else begin
              coarse <= band - 1'b1;
              load <= 1'b1;
              load_value <= clamp_code($signed({2'b0, settled}) + $signed({2'b0, NOMINAL_STEP}));
              restart_gears <= 1'b1;
              purpose <= FOR_DOWN;
              timer <= '0;
              pinned_count <= '0;
              beyond <= 1'b0;
              state <= WAIT_LOCK;
            end

          RETURN: begin
            coarse <= band;
            load <= 1'b1;
            load_value <= settled;
            restart_gears <= 1'b1;
            purpose <= FOR_RETURN;
            timer <= '0;
            pinned_count <= '0;
            beyond <= 1'b0;
            case (measured)
              2'b11: begin
                step_up <= settled - settled_up;
                step_down <= settled_down - settled;
              end
              2'b10: begin
                step_up <= settled - settled_up;
                step_down <= settled - settled_up;
              end
              2'b01: begin
                step_up <= settled_down - settled;
                step_down <= settled_down - settled;
              end
              default: begin
                step_up <= NOMINAL_STEP;
                step_down <= NOMINAL_STEP;
              end
            endcase
            state <= WAIT_LOCK;
          end

          // band hops in service use the measured steps
          DONE: begin
            done <= 1'b1;
            if (track && mask_count == '0) begin
              hop_count <= (hop_high && coarse != 6'd63) || (hop_low && coarse != 6'd0) ? hop_count + 1'b1 : '0;
              if (hop_count >= 5'(HOP_CYCLES - 1)) begin
                hop_count <= '0;
                hop <= 1'b1;
                load <= 1'b1;
                mask_count <= 7'(HOP_MASK);
                if (hop_high) begin
                  coarse <= coarse + 1'b1;
                  load_value <= clamp_code($signed({2'b0, integ}) - $signed({2'b0, step_up}));
                  step_down <= step_up;
                end else begin
                  coarse <= coarse - 1'b1;
                  load_value <= clamp_code($signed({2'b0, integ}) + $signed({2'b0, step_down}));
                  step_up <= step_down;
                end
              end
            end else
              hop_count <= '0;
          end

          FAIL: begin
            fail <= 1'b1;
            close <= 1'b0;
            coarse <= 6'd32;
            load <= 1'b1;
            load_value <= MIDDLE;
            state <= IDLE;
          end

          default: state <= IDLE;
        endcase
      end
    end
  end

endmodule
