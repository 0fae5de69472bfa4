`timescale 1ps/1ps

module tb_ref_monitor;

  localparam int REF_PERIOD = 8000;
  localparam int DIV_PERIOD = 7990;

  logic ref_clk = 1'b0;
  logic div_clk = 1'b0;
  logic rst_n = 1'b0;
  logic ref_on = 1'b1;
  logic ref_lost;

  `include "check.svh"
  int div_cycles = 0;
  int lost_at;

  ref_monitor monitor (.ref_clk, .rst_n, .div_clk, .div_rst_n(rst_n), .ref_lost);

  // DIV drifts slowly through every phase of REF
  always #(REF_PERIOD / 2) if (ref_on) ref_clk = !ref_clk;
  always #(DIV_PERIOD / 2) div_clk = !div_clk;
  always @(posedge div_clk) div_cycles++;

  initial begin
    #20000 rst_n = 1'b1;

    // never lost with REF running, at every phase against DIV
    repeat (1000) begin
      @(posedge div_clk);
      #1 check(!ref_lost, "ref_lost with the reference running");
    end

    // lost after 16 DIV cycles of silence and the synchroniser
    @(negedge ref_clk);
    ref_on = 1'b0;
    lost_at = div_cycles;
    wait (ref_lost);
    check(div_cycles - lost_at >= 16 && div_cycles - lost_at <= 19,
          $sformatf("ref_lost after %0d DIV cycles", div_cycles - lost_at));
    repeat (100) @(posedge div_clk);
    #1 check(ref_lost, "ref_lost cleared without a reference");

    // cleared within the synchroniser once REF returns
    ref_on = 1'b1;
    lost_at = div_cycles;
    wait (!ref_lost);
    check(div_cycles - lost_at <= 4, $sformatf("ref_lost held %0d DIV cycles", div_cycles - lost_at));
    repeat (200) begin
      @(posedge div_clk);
      #1 check(!ref_lost, "ref_lost after the reference returned");
    end

    $display("checks %0d errors %0d", checks, errors);
    if (errors != 0 || checks == 0)
      $fatal(1, "bench failed");
    $finish;
  end

endmodule
