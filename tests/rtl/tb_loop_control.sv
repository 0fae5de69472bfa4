`timescale 1ps/1ps

// drives loop_control from a file of tdc codes and writes the dither level and code of each conversion
module tb_loop_control #(
  parameter int unsigned FINE_PRESET = 64,
  parameter int unsigned ALPHA = 21,
  parameter int unsigned RHO = 42,
  parameter bit RESUME_GEARS = 1,
  parameter int unsigned INTEG_PRESET_FRACTION = 0,
  parameter int unsigned DS_PRESET = 0,
  parameter int unsigned CYCLES = 200
);

  localparam int REF_PERIOD = 8000;

  logic        ref_clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [11:0] q = '0;
  logic [5:0]  coarse;
  logic [6:0]  fine;
  logic        lock;
  logic [2:0]  dither;
  logic [2:0]  level;
  logic [3:0]  words [CYCLES];
  int          output_file;

  loop_control #(
    .COARSE_PRESET(32),
    .FINE_PRESET(FINE_PRESET),
    .ALPHA(ALPHA),
    .RHO(RHO),
    .WAKE_GEARS(0),
    .START_CYCLES(0),
    .LEVELS(8),
    .ALPHA_BITS(4),
    .PROPORTIONAL_FRACTION(1),
    .RESUME_GEARS(RESUME_GEARS),
    .INTEG_PRESET_FRACTION(INTEG_PRESET_FRACTION),
    .DS_PRESET(DS_PRESET)
  ) control (
    .ref_clk(ref_clk),
    .rst_n(rst_n),
    .q(q),
    .coarse(coarse),
    .fine(fine),
    .lock(lock),
    .dither(dither)
  );

  always #(REF_PERIOD / 2) ref_clk = !ref_clk;

  // the first conversion is the ref edge that releases the synchronised reset
  initial begin
    $readmemh("conversions.hex", words);
    output_file = $fopen("codes.txt", "w");
    repeat (2) @(posedge ref_clk);
    #1000 rst_n = 1'b1;
    @(posedge control.rst_sync_n);
    for (int k = 0; k < CYCLES; k++) begin
      q = 12'((1 << words[k]) - 1);
      level = dither;
      @(negedge ref_clk);
      @(posedge ref_clk);
      #100 $fdisplay(output_file, "%0d %0d", level, fine);
    end
    $fclose(output_file);
    $finish;
  end

endmodule
