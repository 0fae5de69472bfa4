module regs #(
  parameter logic [7:0]  ALPHA_RESET = 8'd22,
  parameter logic [12:0] RHO_RESET = 13'd45,
  // fractional bits of the integrator
  parameter int unsigned FRACTION = 16,
  localparam int WIDTH = 7 + FRACTION
) (
  input  logic        pclk,
  input  logic        presetn,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,

  // ref domain side of the transfer
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        ref_lost,
  input  logic        lock,
  input  logic        cal_fail,
  input  logic        in_standby,
  input  logic        calibrated,
  input  logic [3:0]  state_code,
  input  logic [5:0]  coarse,
  input  logic [6:0]  fine,
  input  logic [7:0]  alpha,
  input  logic [12:0] rho,
  input  logic [WIDTH-1:0] step_up,
  input  logic [WIDTH-1:0] step_down,
  input  logic [1:0]  steps_measured,
  input  logic signed [15:0] response,
  input  logic [5:0]  fault_events,
  output logic        standby,
  output logic        sel3,
  output logic        calibrate,
  output logic        gain_override,
  output logic        hop_enable,
  output logic        dither_enable,
  output logic [7:0]  alpha_set,
  output logic [12:0] rho_set
);

  localparam logic [7:0] CONTROL = 8'h00;
  localparam logic [7:0] STATUS = 8'h04;
  localparam logic [7:0] CODES = 8'h08;
  localparam logic [7:0] GAINS = 8'h0c;
  localparam logic [7:0] GAIN_SET = 8'h10;
  localparam logic [7:0] BAND_STEPS = 8'h14;
  localparam logic [7:0] RESPONSE = 8'h18;
  localparam logic [7:0] FAULTS = 8'h1c;

  localparam int CONFIG_WIDTH = 1 + 1 + 1 + 1 + 1 + 8 + 13 + 1 + 6;
  localparam int REPORT_WIDTH = 1 + 1 + 1 + 1 + 4 + 6 + 7 + 8 + 13 + 10 + 10 + 2 + 16 + 6;

  // pclk domain registers
  logic        control_standby;
  logic        control_sel3;
  logic        control_gain_override;
  logic        control_hop_enable;
  logic        control_dither_enable;
  logic        calibrate_toggle;
  logic [7:0]  alpha_field;
  logic [12:0] rho_field;
  logic        clear_toggle;
  logic [5:0]  clear_mask;

  logic                    request;
  logic                    acknowledge;
  logic                    acknowledge_sync;
  logic                    request_sync;
  logic [CONFIG_WIDTH-1:0] config_bus;
  logic [CONFIG_WIDTH-1:0] config_sent;
  logic [CONFIG_WIDTH-1:0] config_ref;
  logic [REPORT_WIDTH-1:0] report_bus;
  logic [REPORT_WIDTH-1:0] report_ref;
  logic [REPORT_WIDTH-1:0] report;
  logic                    ref_lost_pclk;

  logic [31:0] response_word;
  logic        write;
  logic        read;
  logic        mapped;

  // report fields
  logic        report_lock;
  logic        report_cal_fail;
  logic        report_standby;
  logic        report_calibrated;
  logic [3:0]  report_state;
  logic [5:0]  report_coarse;
  logic [6:0]  report_fine;
  logic [7:0]  report_alpha;
  logic [12:0] report_rho;
  logic [9:0]  report_step_up;
  logic [9:0]  report_step_down;
  logic [1:0]  report_measured;
  logic [15:0] report_response;
  logic [5:0]  report_faults;

  // ref domain
  logic        calibrate_seen;
  logic        clear_seen;
  logic [5:0]  faults;

  // APB
  assign write = psel && penable && pwrite;
  assign read = psel && !pwrite;
  assign pready = 1'b1;
  assign mapped = paddr[1:0] == 2'b00 && paddr <= FAULTS;
  assign pslverr = psel && penable && !mapped;

  assign config_bus = {control_standby, control_gain_override, control_hop_enable, control_dither_enable,
                       calibrate_toggle, alpha_field, rho_field, clear_toggle, clear_mask};

  assign {report_lock, report_cal_fail, report_standby, report_calibrated, report_state, report_coarse,
          report_fine, report_alpha, report_rho, report_step_up, report_step_down, report_measured,
          report_response, report_faults} = report;

  always_ff @(posedge pclk or negedge presetn) begin
    if (!presetn) begin
      control_standby <= 1'b0;
      control_sel3 <= 1'b0;
      control_gain_override <= 1'b0;
      control_hop_enable <= 1'b1;
      control_dither_enable <= 1'b1;
      calibrate_toggle <= 1'b0;
      alpha_field <= ALPHA_RESET;
      rho_field <= RHO_RESET;
      clear_toggle <= 1'b0;
      clear_mask <= '0;
    end else if (write) begin
      case (paddr)
        CONTROL: begin
          control_standby <= pwdata[0];
          control_sel3 <= pwdata[1];
          control_gain_override <= pwdata[3];
          control_hop_enable <= pwdata[4];
          control_dither_enable <= pwdata[5];
          if (pwdata[2])
            calibrate_toggle <= !calibrate_toggle;
        end
        GAIN_SET: begin
          alpha_field <= pwdata[7:0];
          rho_field <= pwdata[28:16];
        end
        FAULTS: begin
          clear_mask <= pwdata[5:0];
          clear_toggle <= !clear_toggle;
        end
        default: ;
      endcase
    end
  end

  assign response_word = {{16{report_response[15]}}, report_response};

  always_comb begin
    prdata = '0;
    if (read)
      case (paddr)
        CONTROL: prdata = {26'b0, control_dither_enable, control_hop_enable, control_gain_override, 1'b0,
                           control_sel3, control_standby};
        STATUS: prdata = {20'b0, report_state, 3'b0, report_calibrated, report_standby, ref_lost_pclk,
                          report_cal_fail, report_lock && !ref_lost_pclk};
        CODES: prdata = {17'b0, report_fine, 2'b0, report_coarse};
        GAINS: prdata = {3'b0, report_rho, 8'b0, report_alpha};
        GAIN_SET: prdata = {3'b0, rho_field, 8'b0, alpha_field};
        BAND_STEPS: prdata = {report_measured, 4'b0, report_step_down, 6'b0, report_step_up};
        RESPONSE: prdata = response_word;
        FAULTS: prdata = {26'b0, report_faults};
        default: ;
      endcase
  end

  assign sel3 = control_sel3;

  // Multi-bit crossing by request and acknowledge toggles. Each side holds
  // its bus from its own toggle until the other side has answered, so no bus
  // is sampled while it moves. The pclk side starts a new transfer as soon as
  // one ends, and the status reads at most a few reference cycles old.
  synchroniser acknowledge_sync_flops (.clk(pclk), .rst_n(presetn), .d(acknowledge), .q(acknowledge_sync));
  synchroniser ref_lost_sync (.clk(pclk), .rst_n(presetn), .d(ref_lost), .q(ref_lost_pclk));

  always_ff @(posedge pclk or negedge presetn) begin
    if (!presetn) begin
      request <= 1'b0;
      config_sent <= '0;
      report <= '0;
    end else if (acknowledge_sync == request) begin
      report <= report_ref;
      config_sent <= config_bus;
      request <= !request;
    end
  end

  synchroniser request_sync_flops (.clk(ref_clk), .rst_n(rst_n), .d(request), .q(request_sync));

  assign report_bus = {lock, cal_fail, in_standby, calibrated, state_code, coarse, fine, alpha, rho,
                       step_up[WIDTH-1:FRACTION-3], step_down[WIDTH-1:FRACTION-3], steps_measured, response, faults};

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      acknowledge <= 1'b0;
      config_ref <= {1'b0, 1'b0, 1'b1, 1'b1, 1'b0, ALPHA_RESET, RHO_RESET, 1'b0, 6'b0};
      report_ref <= '0;
    end else if (request_sync != acknowledge) begin
      config_ref <= config_sent;
      report_ref <= report_bus;
      acknowledge <= request_sync;
    end
  end

  assign {standby, gain_override, hop_enable, dither_enable, calibrate_seen, alpha_set, rho_set, clear_seen} =
    config_ref[CONFIG_WIDTH-1:6];

  // calibration request and fault clearing, from their toggles
  logic calibrate_last;
  logic clear_last;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      calibrate_last <= 1'b0;
      clear_last <= 1'b0;
      faults <= '0;
    end else begin
      calibrate_last <= calibrate_seen;
      clear_last <= clear_seen;
      faults <= (faults & ~(clear_seen != clear_last ? config_ref[5:0] : 6'b0)) | fault_events;
    end
  end

  assign calibrate = calibrate_seen != calibrate_last;

endmodule
