`timescale 1ps/1ps

module tb_edge_counter;

  localparam int REF_PERIOD = 8000;

  logic        ref_clk = 1'b0;
  logic        div_clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        enable = 1'b0;
  logic [11:0] total;
  logic [11:0] count;
  logic        valid;
  logic        slip_slow;
  logic        slip_fast;

  `include "check.svh"
  int slow = 0;
  int fast = 0;
  int skew = 10;
  int jitter = 0;
  int skip = 0;
  int extra = 0;
  logic [11:0] first;

  edge_counter counter (.div_clk, .div_rst_n(rst_n), .ref_clk, .rst_n, .enable, .total, .count, .valid,
                        .slip_slow, .slip_fast);

  always #(REF_PERIOD / 2) ref_clk = !ref_clk;

  // one DIV edge a reference period at a skew from REF, with jitter, a
  // missing edge or an extra one on request; each is placed from the REF
  // edge before, so that a negative skew puts it ahead of its own REF edge
  int delay;

  always @(posedge ref_clk) begin
    delay = REF_PERIOD + skew + $urandom_range(2 * jitter) - jitter;
    fork
      begin
        #(delay);
        if (skip > 0)
          skip--;
        else begin
          div_clk = 1'b1;
          #(REF_PERIOD / 2) div_clk = 1'b0;
          if (extra > 0) begin
            extra--;
            #1000 div_clk = 1'b1;
            #1000 div_clk = 1'b0;
          end
        end
      end
    join_none
  end

  always @(negedge ref_clk) begin
    #1;
    slow += slip_slow;
    fast += slip_fast;
  end

  task automatic run(int cycles, string what);
    slow = 0;
    fast = 0;
    repeat (cycles) @(negedge ref_clk);
    #2;
    check(slow == 0 && fast == 0, $sformatf("%s: %0d slow and %0d fast slips", what, slow, fast));
  endtask

  initial begin
    #20000 rst_n = 1'b1;

    // no slip while disabled, whatever DIV does
    skew = 3000;
    run(20, "disabled");
    skew = -400;
    repeat (2) @(negedge ref_clk);
    enable = 1'b1;
    repeat (4) @(negedge ref_clk);

    // DIV edges swept through the REF rising edge with jitter
    jitter = 30;
    for (skew = -400; skew <= 400; skew += 20)
      run(10, $sformatf("skew %0d ps", skew));
    jitter = 0;
    skew = 10;
    @(negedge ref_clk);
    #2 check(valid && count == 12'd1, $sformatf("count %0d", count));

    // one missing edge, then one extra
    run(5, "before the missing edge");
    skip = 1;
    slow = 0;
    fast = 0;
    repeat (6) @(negedge ref_clk);
    #2 check(slow == 1 && fast == 0, $sformatf("missing edge: %0d slow, %0d fast", slow, fast));
    extra = 1;
    slow = 0;
    fast = 0;
    repeat (6) @(negedge ref_clk);
    #2 check(slow == 0 && fast == 1, $sformatf("extra edge: %0d slow, %0d fast", slow, fast));

    // the count over a window is the number of edges
    first = total;
    repeat (512) @(negedge ref_clk);
    #2 check(12'(total - first) == 12'd512, $sformatf("%0d edges in 512 cycles", 12'(total - first)));

    $display("checks %0d errors %0d", checks, errors);
    if (errors != 0 || checks == 0)
      $fatal(1, "bench failed");
    $finish;
  end

endmodule
