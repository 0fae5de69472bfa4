module ref_monitor #(
  parameter int unsigned SILENT_CYCLES = 16
) (
  input  logic ref_clk,
  input  logic rst_n,
  input  logic div_clk,
  input  logic div_rst_n,
  output logic ref_lost
);

  localparam int WIDTH = $clog2(SILENT_CYCLES + 1);

  logic             ref_toggle;
  logic             seen_sync;
  logic             seen_last;
  logic [WIDTH-1:0] silent;

  // The toggle moves on the falling edge, so that a DIV edge within the clock
  // trees' skew of the REF rising edge never samples it on its way.
  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n)
      ref_toggle <= 1'b0;
    else
      ref_toggle <= !ref_toggle;
  end

  synchroniser toggle_sync (.clk(div_clk), .rst_n(div_rst_n), .d(ref_toggle), .q(seen_sync));

  // DIV cycles since the last reference edge
  always_ff @(posedge div_clk or negedge div_rst_n) begin
    if (!div_rst_n) begin
      seen_last <= 1'b0;
      silent <= '0;
      ref_lost <= 1'b0;
    end else begin
      seen_last <= seen_sync;
      if (seen_sync != seen_last) begin
        silent <= '0;
        ref_lost <= 1'b0;
      end else if (silent < WIDTH'(SILENT_CYCLES)) begin
        silent <= silent + 1'b1;
        if (silent == WIDTH'(SILENT_CYCLES - 1))
          ref_lost <= 1'b1;
      end
    end
  end

endmodule
