`timescale 1ps/1ps

module tb_equivalence;
  `include "bench.svh"

  localparam int UNITS = 4;
  localparam int CYCLES = 40000;

  logic [5:0] coarse_new [UNITS];
  logic [6:0] fine_new [UNITS];
  logic       lock_new [UNITS];
  logic [5:0] coarse_old [UNITS];
  logic [6:0] fine_old [UNITS];
  logic       lock_old [UNITS];

  // the presets of the transistor benches, the defaults, a late start, and
  // gains large enough to clamp
  loop_control #(.COARSE_PRESET(34), .FINE_PRESET(38), .ALPHA(8), .RHO(49), .WAKE_GEARS(0), .START_CYCLES(0))
    new0 (.ref_clk, .rst_n, .q, .coarse(coarse_new[0]), .fine(fine_new[0]), .lock(lock_new[0]));
  loop_control_landed #(.COARSE_PRESET(34), .FINE_PRESET(38), .ALPHA(8), .RHO(49), .WAKE_GEARS(0), .START_CYCLES(0))
    old0 (.ref_clk, .rst_n, .q, .coarse(coarse_old[0]), .fine(fine_old[0]), .lock(lock_old[0]));
  loop_control new1 (.ref_clk, .rst_n, .q, .coarse(coarse_new[1]), .fine(fine_new[1]), .lock(lock_new[1]));
  loop_control_landed old1 (.ref_clk, .rst_n, .q, .coarse(coarse_old[1]), .fine(fine_old[1]), .lock(lock_old[1]));
  loop_control #(.COARSE_PRESET(45), .FINE_PRESET(30), .START_CYCLES(1))
    new2 (.ref_clk, .rst_n, .q, .coarse(coarse_new[2]), .fine(fine_new[2]), .lock(lock_new[2]));
  loop_control_landed #(.COARSE_PRESET(45), .FINE_PRESET(30), .START_CYCLES(1))
    old2 (.ref_clk, .rst_n, .q, .coarse(coarse_old[2]), .fine(fine_old[2]), .lock(lock_old[2]));
  loop_control #(.FINE_PRESET(120), .ALPHA(200), .RHO(4000), .START_CYCLES(0))
    new3 (.ref_clk, .rst_n, .q, .coarse(coarse_new[3]), .fine(fine_new[3]), .lock(lock_new[3]));
  loop_control_landed #(.FINE_PRESET(120), .ALPHA(200), .RHO(4000), .START_CYCLES(0))
    old3 (.ref_clk, .rst_n, .q, .coarse(coarse_old[3]), .fine(fine_old[3]), .lock(lock_old[3]));

  assign coarse = coarse_new[0];
  assign fine = fine_new[0];
  assign lock = lock_new[0];

  int mismatches = 0;
  int saturated = 0;
  int code = 6;
  int run_left = 0;

  // both edges, every unit
  always @(ref_clk)
    #3000 for (int unit = 0; unit < UNITS; unit++) begin
      check(coarse_new[unit] === coarse_old[unit] && fine_new[unit] === fine_old[unit]
            && lock_new[unit] === lock_old[unit],
            $sformatf("unit %0d: new %0d/%0d/%0b, landed %0d/%0d/%0b", unit, coarse_new[unit],
                      fine_new[unit], lock_new[unit], coarse_old[unit], fine_old[unit], lock_old[unit]));
    end

  initial begin
    restart();

    // random walks near the boundary, saturated runs at either end, jumps
    // between the ends, and a reset in the middle
    for (int k = 0; k < CYCLES; k++) begin
      if (run_left == 0) begin
        case ($urandom_range(5))
          0: code = 0;
          1: code = 12;
          2: code = $urandom_range(12);
          default: code = $urandom_range(7, 4);
        endcase
        run_left = $urandom_range(40, 1);
      end else begin
        run_left--;
        if (code != 0 && code != 12)
          code = code + $urandom_range(2) - 1;
        code = code < 0 ? 0 : code > 12 ? 12 : code;
      end
      saturated += code == 0 || code == 12;
      convert(code);
      if (k == CYCLES / 2) begin
        @(negedge ref_clk);
        #1500 rst_n = 1'b0;
        #5000 rst_n = 1'b1;
      end
    end

    $display("conversions %0d saturated %0d", CYCLES, saturated);
    check(saturated > CYCLES / 10, "too few saturated conversions");
    finish();
  end
endmodule
