module edge_counter #(
  parameter int WIDTH = 12
) (
  input  logic             div_clk,
  input  logic             div_rst_n,
  input  logic             ref_clk,
  input  logic             rst_n,
  // dividers running, in the ref domain
  input  logic             enable,
  // DIV edges counted so far, and in the last reference cycle
  output logic [WIDTH-1:0] total,
  output logic [WIDTH-1:0] count,
  output logic             valid,
  // one DIV edge missing (DIV slow) or one too many (DIV fast)
  output logic             slip_slow,
  output logic             slip_fast
);

  logic [WIDTH-1:0] binary;
  logic [WIDTH-1:0] binary_next;
  logic [WIDTH-1:0] gray;
  logic [WIDTH-1:0] captured;
  logic [WIDTH-1:0] resolved;
  logic [WIDTH-1:0] decoded;
  logic [2:0]       warm;

  // gray count in the DIV domain, from a flop so that one bit moves an edge
  assign binary_next = binary + 1'b1;

  always_ff @(posedge div_clk or negedge div_rst_n) begin
    if (!div_rst_n) begin
      binary <= '0;
      gray <= '0;
    end else begin
      binary <= binary_next;
      gray <= binary_next ^ (binary_next >> 1);
    end
  end

  // In lock DIV rises within the skew of the clock trees of the REF rising
  // edge, so the count is captured on the falling edge, half a cycle from
  // any DIV edge, and given a whole cycle to resolve before it is used.
  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      captured <= '0;
      resolved <= '0;
    end else begin
      captured <= gray;
      resolved <= captured;
    end
  end

  function automatic logic [WIDTH-1:0] gray_to_binary(logic [WIDTH-1:0] gray_code);
    logic [WIDTH-1:0] binary_code;
    binary_code[WIDTH-1] = gray_code[WIDTH-1];
    for (int i = WIDTH - 2; i >= 0; i--)
      binary_code[i] = binary_code[i + 1] ^ gray_code[i];
    return binary_code;
  endfunction

  assign decoded = gray_to_binary(resolved);

  // edges a reference cycle once the pipeline holds counts of a running DIV
  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      total <= '0;
      warm <= '0;
    end else begin
      total <= decoded;
      warm <= enable ? {warm[1:0], 1'b1} : '0;
    end
  end

  assign count = decoded - total;
  assign valid = warm[2];
  assign slip_slow = valid && count == '0;
  assign slip_fast = valid && count > WIDTH'(1);

endmodule
