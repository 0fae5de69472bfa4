module output_gate (
  input  logic out_clk,
  input  logic rst_n,
  input  logic enable,
  output logic gate
);

  logic first;

  // Both flops take the falling edge of the output divider, so the gate
  // moves while the output is low and every pulse keeps its whole width.
  always_ff @(negedge out_clk or negedge rst_n) begin
    if (!rst_n) begin
      first <= 1'b0;
      gate <= 1'b0;
    end else begin
      first <= enable;
      gate <= first;
    end
  end

endmodule
