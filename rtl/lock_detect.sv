module lock_detect (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       run,
  input  logic [3:0] tdc,
  // a whole divider count lost or gained, from the edge counter
  input  logic       count_slip,
  // band hop in progress, which keeps the flag
  input  logic       mask,
  input  logic       clear,
  output logic       lock
);

  localparam logic [4:0] QUALIFY = 5'd16;

  logic       near;
  logic       saturated;
  logic       slip;
  logic [4:0] near_count;
  logic [4:0] saturated_count;
  logic [3:0] tdc_last;

  assign near = (tdc >= 4'd4) && (tdc <= 4'd7);
  assign saturated = (tdc == 4'd0) || (tdc >= 4'd12);

  // the tdc jumping between its two ends, or the DIV count off by one
  assign slip = count_slip
             || (tdc == 4'd0 && tdc_last >= 4'd12) || (tdc >= 4'd12 && tdc_last == 4'd0);

  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      lock <= 1'b0;
      near_count <= '0;
      saturated_count <= '0;
      tdc_last <= 4'd6;
    end else if (clear) begin
      lock <= 1'b0;
      near_count <= '0;
      saturated_count <= '0;
      tdc_last <= 4'd6;
    end else if (run) begin
      tdc_last <= tdc;
      near_count <= near ? near_count + 5'(near_count < QUALIFY) : '0;
      saturated_count <= saturated ? saturated_count + 5'(saturated_count < QUALIFY) : '0;

      if (!mask && (slip || (saturated && saturated_count >= QUALIFY - 5'd1)))
        lock <= 1'b0;
      else if (near && near_count >= QUALIFY - 5'd1)
        lock <= 1'b1;
    end
  end

endmodule
