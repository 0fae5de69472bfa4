`timescale 1ps/1ps

// The deck drives node k of the input list high at k + 1 ns, and output bit i
// rises at 10 + i ns.
module order_down (
  input  logic [3:0] in,
  output logic [3:0] out
);
  for (genvar i = 0; i < 4; i++) begin : bits
    always @(posedge in[i]) $display("order: in[%0d] rose at %0t ps", i, $time);
    initial begin
      out[i] = 1'b0;
      #(10000 + 1000 * i) out[i] = 1'b1;
    end
  end
endmodule

module order_up (
  input  logic [0:3] in,
  output logic [0:3] out
);
  for (genvar i = 0; i < 4; i++) begin : bits
    always @(posedge in[i]) $display("order: in[%0d] rose at %0t ps", i, $time);
    initial begin
      out[i] = 1'b0;
      #(10000 + 1000 * i) out[i] = 1'b1;
    end
  end
endmodule
