module rodclk_ctrl #(
  // gear schedule after a band load of calibration or a hop
  parameter int unsigned GEAR_FIRST = 40,
  parameter int unsigned GEAR_LAST = 100,
  parameter int unsigned ALPHA_SHIFT_FIRST = 1,
  parameter int unsigned RHO_SHIFT_FIRST = 3,
  parameter int unsigned ALPHA_SHIFT_SECOND = 0,
  parameter int unsigned RHO_SHIFT_SECOND = 1,
  parameter int unsigned ALPHA_SHIFT_SATURATED = 2,
  // Gear schedule after a resume from retained codes (standby exit or the
  // reference's return). The codes then carry the drift of the pause, up to
  // 25 fine codes over 40 C, which alpha x4 at a saturated conversion cannot
  // hold at ff, so the resume gears are stiffer and saturate at alpha x8.
  parameter int unsigned RESUME_GEAR_FIRST = 60,
  parameter int unsigned RESUME_GEAR_LAST = 120,
  parameter int unsigned RESUME_ALPHA_SHIFT_FIRST = 2,
  parameter int unsigned RESUME_RHO_SHIFT_FIRST = 5,
  parameter int unsigned RESUME_ALPHA_SHIFT_SECOND = 0,
  parameter int unsigned RESUME_RHO_SHIFT_SECOND = 1,
  parameter int unsigned RESUME_ALPHA_SHIFT_SATURATED = 3,
  // gains of the loop before normalisation, alpha in 1/16 code
  parameter logic [7:0]  ALPHA_CALIBRATION = 8'd22,
  parameter logic [12:0] RHO_CALIBRATION = 13'd45
) (
  input  logic        ref_clk,
  input  logic        div_clk,
  input  logic        rst_n,
  input  logic        standby,
  input  logic [11:0] q,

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

  output logic [5:0]  coarse,
  output logic [6:0]  fine,
  output logic        bias_en,
  output logic        dco_en,
  output logic        div_en,
  output logic        fbb_en,
  output logic        tdc_en,
  output logic [2:0]  dither,
  output logic        out_en,
  output logic        sel3,
  output logic        lock,
  output logic        cal_fail,
  output logic        ref_lost
);

  localparam int LEVELS = 8;
  localparam int ALPHA_BITS = 4;
  localparam int FRACTION = 16;
  localparam int WIDTH = 7 + FRACTION;

  logic [1:0]  reset_sync;
  logic        rst_sync_n;
  logic        div_rst_n;
  logic [3:0]  tdc;
  logic        tdc_low;
  logic        tdc_high;
  logic        tdc_saturated;

  logic        standby_register;
  logic        standby_ref;
  logic        calibrate;
  logic        gain_override;
  logic        hop_enable;
  logic        dither_enable;
  logic        dither_on;
  logic [2:0]  dither_count;
  logic [2:0]  dither_next;
  logic [2:0]  level;
  logic [6:0]  fine_report;
  logic [7:0]  alpha_set;
  logic [12:0] rho_set;

  logic        ref_lost_ref;
  logic        ref_lost_last;
  logic        ref_return;

  logic [11:0] edge_total;
  logic [11:0] edge_count;
  logic        edge_valid;
  logic        slip_slow;
  logic        slip_fast;

  logic        search_start;
  logic        gain_start;
  logic        loop_enable;
  logic        sequence_restart;
  logic        calibrated;
  logic        in_standby;
  logic [3:0]  state_code;

  logic [5:0]  search_coarse;
  logic        search_close;
  logic        search_restart;
  logic        search_load;
  logic [WIDTH-1:0] search_load_value;
  logic        hop_mask;
  logic        hop;
  logic        search_done;
  logic        search_fail;
  logic [WIDTH-1:0] step_up;
  logic [WIDTH-1:0] step_down;
  logic [1:0]  steps_measured;

  logic        gain_open;
  logic signed [8:0] gain_offset;
  logic        gain_done;
  logic        gain_fail;
  logic [7:0]  alpha_measured;
  logic [12:0] rho_measured;
  logic signed [15:0] response;

  logic        run;
  logic [7:0]  alpha;
  logic [12:0] rho;
  logic        steer;
  logic signed [25:0] steer_step;
  logic [WIDTH-1:0] integ;
  logic        lock_ref;
  logic        lock_last;
  logic        clear_lock;
  logic [5:0]  fault_events;

  // reset release on a ref rising edge, and on a DIV edge for the DIV domain
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n)
      reset_sync <= '0;
    else
      reset_sync <= {reset_sync[0], 1'b1};
  end
  assign rst_sync_n = reset_sync[1];

  synchroniser div_reset (.clk(div_clk), .rst_n(rst_n), .d(1'b1), .q(div_rst_n));

  tdc_count count (.q(q), .tdc(tdc));

  // the count's ends straight from the word, so that the band search has its
  // decision within the half cycle to the falling edge
  assign tdc_low = q == '0;
  assign tdc_high = q == '1;
  assign tdc_saturated = tdc_low || tdc_high;

  // standby pin or register, and the reference monitor, into the ref domain
  synchroniser standby_sync (.clk(ref_clk), .rst_n(rst_sync_n), .d(standby || standby_register), .q(standby_ref));
  synchroniser lost_sync (.clk(ref_clk), .rst_n(rst_sync_n), .d(ref_lost), .q(ref_lost_ref));

  always_ff @(posedge ref_clk or negedge rst_sync_n) begin
    if (!rst_sync_n)
      ref_lost_last <= 1'b0;
    else
      ref_lost_last <= ref_lost_ref;
  end
  assign ref_return = ref_lost_last && !ref_lost_ref;

  ref_monitor monitor (
    .ref_clk(ref_clk),
    .rst_n(rst_sync_n),
    .div_clk(div_clk),
    .div_rst_n(div_rst_n),
    .ref_lost(ref_lost)
  );

  edge_counter counter (
    .div_clk(div_clk),
    .div_rst_n(div_rst_n),
    .ref_clk(ref_clk),
    .rst_n(rst_sync_n),
    .enable(div_en),
    .total(edge_total),
    .count(edge_count),
    .valid(edge_valid),
    .slip_slow(slip_slow),
    .slip_fast(slip_fast)
  );

  sequencer control (
    .ref_clk(ref_clk),
    .rst_n(rst_sync_n),
    .standby(standby_ref),
    .calibrate(calibrate),
    .search_done(search_done),
    .search_fail(search_fail),
    .gain_done(gain_done),
    .gain_fail(gain_fail),
    .bias_en(bias_en),
    .dco_en(dco_en),
    .div_en(div_en),
    .tdc_en(tdc_en),
    .out_en(out_en),
    .search_start(search_start),
    .gain_start(gain_start),
    .loop_enable(loop_enable),
    .restart_gears(sequence_restart),
    .calibrated(calibrated),
    .cal_fail(cal_fail),
    .in_standby(in_standby),
    .state_code(state_code)
  );

  // The well bias is enabled with the DCO, not the dividers, because its
  // ladder settles with a time constant of about 21 ns at ss and needs the
  // amplitude wait before the dividers start.
  assign fbb_en = dco_en;

  // Dither level in bit-reversed order, moved on the falling edge so that it
  // is steady at the next conversion and at the capture that follows it.
  // Off, it rests at the middle level, where the error is tdc - 5.5.
  // The register's enable is taken on the falling edge too, because the
  // filter forms its products from the level over the cycle that follows.
  // The port has flops of its own, which keep the products' fanout off it.
  assign dither_next = dither_count + 1'b1;

  always_ff @(negedge ref_clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      dither_count <= '0;
      dither_on <= 1'b1;
      dither <= '0;
    end else begin
      dither_count <= dither_next;
      dither_on <= dither_enable;
      dither <= dither_enable ? {dither_next[0], dither_next[1], dither_next[2]} : 3'(LEVELS / 2);
    end
  end
  assign level = dither_on ? {dither_count[0], dither_count[1], dither_count[2]} : 3'(LEVELS / 2);

  band_search #(.FRACTION(FRACTION)) search (
    .ref_clk(ref_clk),
    .rst_n(rst_sync_n),
    .start(search_start),
    .track(calibrated && hop_enable && run),
    .total(edge_total),
    .lock(lock_ref),
    .saturated(tdc_saturated),
    .slip_slow(slip_slow),
    .slip_fast(slip_fast),
    .integ_now(integ),
    .coarse(search_coarse),
    .close(search_close),
    .restart_gears(search_restart),
    .load(search_load),
    .load_value(search_load_value),
    .hop_mask(hop_mask),
    .hop(hop),
    .done(search_done),
    .fail(search_fail),
    .step_up(step_up),
    .step_down(step_down),
    .measured(steps_measured)
  );

  gain_norm #(.ALPHA_BITS(ALPHA_BITS)) normalisation (
    .ref_clk(ref_clk),
    .rst_n(rst_sync_n),
    .start(gain_start),
    .tdc(tdc),
    .level(level),
    .open(gain_open),
    .offset(gain_offset),
    .done(gain_done),
    .fail(gain_fail),
    .alpha(alpha_measured),
    .rho(rho_measured),
    .response(response)
  );

  // Gains of calibration, then the normalised ones or the register's. They
  // are registered on the falling edge, so the filter forms its products
  // from them over a whole cycle.
  always_ff @(negedge ref_clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      alpha <= ALPHA_CALIBRATION;
      rho <= RHO_CALIBRATION;
    end else if (calibrated && gain_override) begin
      alpha <= alpha_set;
      rho <= rho_set;
    end else if (calibrated) begin
      alpha <= alpha_measured;
      rho <= rho_measured;
    end else begin
      alpha <= ALPHA_CALIBRATION;
      rho <= RHO_CALIBRATION;
    end
  end

  assign run = loop_enable && search_close && !gain_open;

  frequency_steering #(.FRACTION(FRACTION)) steering (
    .ref_clk(ref_clk),
    .rst_n(rst_sync_n),
    .enable(run && !ref_lost_ref),
    .tdc_low(tdc_low),
    .tdc_high(tdc_high),
    .slip_slow(slip_slow),
    .slip_fast(slip_fast),
    .rho(rho),
    .steer(steer),
    .steer_step(steer_step)
  );

  pi_filter #(
    .FINE_PRESET(64),
    .WAKE_GEARS(1),
    .GEAR_FIRST(GEAR_FIRST),
    .GEAR_LAST(GEAR_LAST),
    .ALPHA_SHIFT_FIRST(ALPHA_SHIFT_FIRST),
    .RHO_SHIFT_FIRST(RHO_SHIFT_FIRST),
    .ALPHA_SHIFT_SECOND(ALPHA_SHIFT_SECOND),
    .RHO_SHIFT_SECOND(RHO_SHIFT_SECOND),
    .ALPHA_SHIFT_SATURATED(ALPHA_SHIFT_SATURATED),
    .RESUME_GEAR_FIRST(RESUME_GEAR_FIRST),
    .RESUME_GEAR_LAST(RESUME_GEAR_LAST),
    .RESUME_ALPHA_SHIFT_FIRST(RESUME_ALPHA_SHIFT_FIRST),
    .RESUME_RHO_SHIFT_FIRST(RESUME_RHO_SHIFT_FIRST),
    .RESUME_ALPHA_SHIFT_SECOND(RESUME_ALPHA_SHIFT_SECOND),
    .RESUME_RHO_SHIFT_SECOND(RESUME_RHO_SHIFT_SECOND),
    .RESUME_ALPHA_SHIFT_SATURATED(RESUME_ALPHA_SHIFT_SATURATED),
    .LEVELS(LEVELS),
    .ALPHA_BITS(ALPHA_BITS),
    .PROPORTIONAL_FRACTION(1)
  ) filter (
    .ref_clk(ref_clk),
    .rst_n(rst_sync_n),
    .run(run),
    .q(q),
    .level(level),
    .alpha(alpha),
    .rho(rho),
    .restart_gears(search_restart || sequence_restart || ref_return),
    .resume(!search_restart),
    .hold(ref_lost_ref),
    .steer(steer && run),
    .steer_step(steer_step),
    .load(search_load),
    .load_value(search_load_value),
    .offset(gain_offset),
    .integ(integ),
    .fine(fine)
  );

  assign clear_lock = ref_lost_ref || !loop_enable || (search_restart && !calibrated);

  lock_detect detector (
    .ref_clk(ref_clk),
    .rst_n(rst_sync_n),
    .run(run),
    .tdc(tdc),
    .count_slip((slip_slow || slip_fast) && run),
    .mask(hop_mask),
    .clear(clear_lock),
    .lock(lock_ref)
  );

  // Coarse code beside the fine one, on the rising edge. The register block
  // reads the fine code a cycle late from a flop of its own, so that the
  // code's logic drives only the port.
  always_ff @(posedge ref_clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      coarse <= 6'd32;
      fine_report <= 7'd64;
    end else begin
      coarse <= search_coarse;
      fine_report <= fine;
    end
  end

  // lock reads 0 at once when the reference is lost, before the ref domain
  // sees it
  assign lock = lock_ref && !ref_lost;

  // Fault events come from falling-edge state and are taken on the falling
  // edge, so that the register block's rising-edge flops see a flop alone.
  always_ff @(negedge ref_clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      lock_last <= 1'b0;
      fault_events <= '0;
    end else begin
      lock_last <= lock_ref;
      fault_events <= {hop, (slip_slow || slip_fast) && run, lock_last && !lock_ref, ref_lost_ref,
                       gain_fail, search_fail};
    end
  end

  regs #(.ALPHA_RESET(ALPHA_CALIBRATION), .RHO_RESET(RHO_CALIBRATION), .FRACTION(FRACTION)) registers (
    .pclk(pclk),
    .presetn(presetn),
    .psel(psel),
    .penable(penable),
    .pwrite(pwrite),
    .paddr(paddr),
    .pwdata(pwdata),
    .prdata(prdata),
    .pready(pready),
    .pslverr(pslverr),
    .ref_clk(ref_clk),
    .rst_n(rst_sync_n),
    .ref_lost(ref_lost),
    .lock(lock_ref),
    .cal_fail(cal_fail),
    .in_standby(in_standby),
    .calibrated(calibrated),
    .state_code(state_code),
    .coarse(coarse),
    .fine(fine_report),
    .alpha(alpha),
    .rho(rho),
    .step_up(step_up),
    .step_down(step_down),
    .steps_measured(steps_measured),
    .response(response),
    .fault_events(fault_events),
    .standby(standby_register),
    .sel3(sel3),
    .calibrate(calibrate),
    .gain_override(gain_override),
    .hop_enable(hop_enable),
    .dither_enable(dither_enable),
    .alpha_set(alpha_set),
    .rho_set(rho_set)
  );

endmodule
