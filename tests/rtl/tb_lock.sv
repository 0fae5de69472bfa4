`timescale 1ps/1ps

module tb_lock;
  `include "bench.svh"

  loop_control #(.START_CYCLES(0)) dut (.*);

  task automatic expect_lock(logic value, string what);
    @(negedge ref_clk);
    #100;
    check(lock === value, what);
  endtask

  initial begin
    restart();
    check(lock === 1'b0, "lock set by reset");

    // sixteen conversions in 4 to 7 in a row
    repeat (15) begin
      convert(4);
      expect_lock(1'b0, "lock before 16 conversions near the boundary");
    end
    convert(8);
    expect_lock(1'b0, "code 8 counted as near the boundary");
    for (int k = 0; k < 15; k++) begin
      convert(4 + k % 4);
      expect_lock(1'b0, "lock before 16 conversions near the boundary");
    end
    convert(7);
    expect_lock(1'b1, "no lock after 16 conversions near the boundary");

    // codes off the boundary but in range keep the flag
    repeat (20) begin
      convert(10);
      expect_lock(1'b1, "lock lost off the boundary but in range");
    end

    // sixteen saturated conversions in a row
    repeat (15) begin
      convert(12);
      expect_lock(1'b1, "lock lost before 16 saturated conversions");
    end
    convert(11);
    expect_lock(1'b1, "lock lost on code 11");
    repeat (15) begin
      convert(12);
      expect_lock(1'b1, "lock lost before 16 saturated conversions");
    end
    convert(0);
    expect_lock(1'b0, "lock held after 16 saturated conversions");

    // relock, then a jump from one end of the tdc to the other
    repeat (16) convert(5);
    expect_lock(1'b1, "no relock");
    convert(0);
    expect_lock(1'b1, "one saturated conversion cleared lock");
    convert(12);
    expect_lock(1'b0, "jump from 0 to 12 kept lock");
    repeat (16) convert(6);
    expect_lock(1'b1, "no relock");
    convert(12);
    convert(0);
    expect_lock(1'b0, "jump from 12 to 0 kept lock");

    finish();
  end
endmodule
