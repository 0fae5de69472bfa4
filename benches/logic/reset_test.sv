`timescale 1ps/1ps

module reset_test;

  localparam int REF_HALF = 4000;
  localparam int DIV_HALF = 3990;
  localparam int PCLK_HALF = 10000;
  localparam int OUTPUTS = 32 + 1 + 1 + 6 + 7 + 3 + 10;

  logic        ref_clk = 1'b0;
  logic        div_clk = 1'b0;
  logic        pclk = 1'b0;
  logic        rst_n = 1'bx;
  logic        presetn = 1'bx;
  logic        standby = 1'bx;
  logic [11:0] q = 'x;
  // the APB bus is idle in reset, every other input unknown
  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'bx;
  logic [7:0]  paddr = 'x;
  logic [31:0] pwdata = 'x;
  logic [31:0] prdata;
  logic        pready;
  logic        pslverr;
  logic [5:0]  coarse;
  logic [6:0]  fine;
  logic        bias_en;
  logic        dco_en;
  logic        div_en;
  logic        fbb_en;
  logic        tdc_en;
  logic [2:0]  dither;
  logic        out_en;
  logic        sel3;
  logic        lock;
  logic        cal_fail;
  logic        ref_lost;

  logic [OUTPUTS-1:0] outputs;
  logic [OUTPUTS-1:0] unknown = '0;
  bit                 armed = 0;
  int                 samples = 0;

  rodclk_ctrl dut (.*);

  always #REF_HALF ref_clk = !ref_clk;
  always #DIV_HALF div_clk = !div_clk;
  always #PCLK_HALF pclk = !pclk;

  assign outputs = {prdata, pready, pslverr, coarse, fine, dither, bias_en, dco_en, div_en, fbb_en, tdc_en,
                    out_en, sel3, lock, cal_fail, ref_lost};

  // every output bit at every edge of every clock once reset is applied
  always @(ref_clk or div_clk or pclk or outputs)
    if (armed) begin
      samples++;
      for (int i = 0; i < OUTPUTS; i++)
        if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
          unknown[i] = 1'b1;
    end

  // random conversions after each rising edge, unknown during reset
  always @(posedge ref_clk)
    if (rst_n === 1'b1)
      #600 q = 12'((1 << $urandom_range(12)) - 1);

  task automatic apb_read(logic [7:0] address);
    @(negedge pclk);
    psel = 1'b1;
    pwrite = 1'b0;
    paddr = address;
    @(negedge pclk);
    penable = 1'b1;
    @(negedge pclk);
    psel = 1'b0;
    penable = 1'b0;
  endtask

  initial begin
    // both resets applied
    #1234;
    rst_n = 1'b0;
    presetn = 1'b0;
    #1 armed = 1;
    #20000;
    standby = 1'b0;
    pwrite = 1'b0;
    paddr = '0;
    pwdata = '0;
    #40000;
    rst_n = 1'b1;
    presetn = 1'b1;

    // calibration against random codes, register reads, then the ref
    // domain reset alone in the middle of a run
    repeat (3000) @(posedge ref_clk);
    for (int address = 0; address <= 'h20; address += 4)
      apb_read(8'(address));
    #3333 rst_n = 1'b0;
    #20000 rst_n = 1'b1;
    repeat (2000) @(posedge ref_clk);
    for (int address = 0; address <= 'h20; address += 4)
      apb_read(8'(address));

    $display("samples %0d", samples);
    for (int i = 0; i < OUTPUTS; i++)
      if (unknown[i])
        $display("unknown output bit %0d", i);
    $display("logic.reset_unknowns = %0d", $countones(unknown));
    $finish;
  end

endmodule
