localparam int REF_PERIOD = 8000;
localparam int TDC_SETTLE = 600;

logic        ref_clk = 1'b0;
logic        rst_n = 1'b1;
logic [11:0] q = '0;
logic [5:0]  coarse;
logic [6:0]  fine;
logic        lock;
logic [2:0]  dither;

`include "check.svh"

always #(REF_PERIOD / 2) ref_clk = ~ref_clk;

function automatic logic [11:0] thermometer(int code);
  return 12'((1 << code) - 1);
endfunction

// tdc code settles shortly after each ref rising edge
task automatic convert(int code);
  @(posedge ref_clk);
  #TDC_SETTLE q = thermometer(code);
endtask

task automatic restart();
  rst_n = 1'b0;
  @(posedge ref_clk);
  #1000 rst_n = 1'b1;
endtask

task automatic finish();
  $display("checks %0d errors %0d", checks, errors);
  if (errors != 0 || checks == 0)
    $fatal(1, "bench failed");
  $finish;
endtask

// outputs are never unknown once reset has been asserted
// (reduction xor, because $isunknown of a concatenation misreads in Icarus 13)
bit reset_seen = 0;
always @(negedge rst_n) reset_seen = 1;
always @(ref_clk)
  if (reset_seen)
    check((^{coarse, fine, lock}) !== 1'bx, "output unknown");
