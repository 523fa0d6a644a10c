// ---------------------------------------------------------------------------
// gemlin_ctrl.sv    Gemlin DLL controller
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

module gemlin_ctrl (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        ref_ok,
  input  logic [3:0]  s,
  input  logic        win_hi,
  input  logic        win_lo,
  input  logic        near,
  output logic        en,
  output logic        preset,
  output logic        start,
  output logic [4:0]  band,
  output logic        locked,
  input  logic        hclk,
  input  logic        hrst_n,
  input  logic [3:0]  addr,
  input  logic [15:0] wdata,
  input  logic        wr,
  output logic [15:0] rdata
);

  // -------------------------------------------------------------------------
  // Resets and prescaler
  // -------------------------------------------------------------------------

  // Two reset domains share the ref/4 clock. The sequencer is also reset by
  // ref_ok low, while the crossings and the loss report keep their state
  // until the reference returns.
  logic       sys_rst_n;
  logic       ref_rst_n;
  logic [1:0] prescale;
  logic       clk4;

  gemlin_reset_sync u_sys_reset (
    .clk    (ref_clk),
    .arst_n (rst_n),
    .rst_n  (sys_rst_n)
  );

  gemlin_reset_sync u_ref_reset (
    .clk    (ref_clk),
    .arst_n (rst_n && ref_ok),
    .rst_n  (ref_rst_n)
  );

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n)
      prescale <= 2'd0;
    else
      prescale <= prescale + 2'd1;

  assign clk4 = prescale[1];

  // -------------------------------------------------------------------------
  // Register port
  // -------------------------------------------------------------------------

  logic host_rst_n;

  gemlin_reset_sync u_host_reset (
    .clk    (hclk),
    .arst_n (hrst_n),
    .rst_n  (host_rst_n)
  );

  logic       enable_h;
  logic       auto_research_h;
  logic       band_override_h;
  logic [4:0] band_value_h;
  logic [7:0] bias_count_h;
  logic [7:0] settle_count_h;
  logic [7:0] lock_count_h;
  logic [7:0] loss_count_h;
  logic [9:0] timeout_count_h;
  logic [7:0] start_count_h;
  logic       restart_toggle;
  logic       loss_toggle;
  logic       cal_fail;
  logic [3:0] state;
  logic       near_q;

  gemlin_ctrl_regs u_regs (
    .hclk           (hclk),
    .hrst_n         (host_rst_n),
    .addr           (addr),
    .wdata          (wdata),
    .wr             (wr),
    .rdata          (rdata),
    .enable         (enable_h),
    .auto_research  (auto_research_h),
    .band_override  (band_override_h),
    .band_value     (band_value_h),
    .bias_count     (bias_count_h),
    .settle_count   (settle_count_h),
    .lock_count     (lock_count_h),
    .loss_count     (loss_count_h),
    .timeout_count  (timeout_count_h),
    .start_count    (start_count_h),
    .restart_toggle (restart_toggle),
    .locked         (locked),
    .cal_fail       (cal_fail),
    .band           (band),
    .state          (state),
    .near           (near_q),
    .loss_toggle    (loss_toggle),
    .ref_ok         (ref_ok)
  );

  // -------------------------------------------------------------------------
  // Crossings into the ref/4 domain
  // -------------------------------------------------------------------------

  // Register levels are quasi-static and crossed bit by bit.
  logic       enable;
  logic       auto_research;
  logic       band_override;
  logic [4:0] band_value;
  logic [7:0] bias_count;
  logic [7:0] settle_count;
  logic [7:0] lock_count;
  logic [7:0] loss_count;
  logic [9:0] timeout_count;
  logic [7:0] start_count;
  logic       restart;
  logic       ready;

  gemlin_sync #(.WIDTH(58)) u_levels (
    .clk   (clk4),
    .rst_n (sys_rst_n),
    .d     ({enable_h, auto_research_h, band_override_h, band_value_h, bias_count_h,
             settle_count_h, lock_count_h, loss_count_h, timeout_count_h, start_count_h}),
    .q     ({enable, auto_research, band_override, band_value, bias_count,
             settle_count, lock_count, loss_count, timeout_count, start_count})
  );

  gemlin_toggle_sync u_restart (
    .clk    (clk4),
    .rst_n  (sys_rst_n),
    .toggle (restart_toggle),
    .pulse  (restart),
    .ready  (ready)
  );

  // -------------------------------------------------------------------------
  // Sequencer
  // -------------------------------------------------------------------------

  logic loss;
  logic running;

  gemlin_ctrl_seq u_seq (
    .clk           (clk4),
    .rst_n         (ref_rst_n),
    .s             (s),
    .win_hi        (win_hi),
    .win_lo        (win_lo),
    .near          (near),
    .near_q        (near_q),
    .en            (en),
    .preset        (preset),
    .start         (start),
    .band          (band),
    .locked        (locked),
    .ready         (ready),
    .enable        (enable),
    .restart       (restart),
    .auto_research (auto_research),
    .band_override (band_override),
    .band_value    (band_value),
    .bias_count    (bias_count),
    .start_count   (start_count),
    .settle_count  (settle_count),
    .lock_count    (lock_count),
    .loss_count    (loss_count),
    .timeout_count (timeout_count),
    .cal_fail      (cal_fail),
    .state         (state),
    .loss          (loss),
    .running       (running)
  );

  // -------------------------------------------------------------------------
  // Loss report
  // -------------------------------------------------------------------------

  // A reference that drops for less than two hclk periods still resets the
  // sequencer, so the first ref/4 cycle after such a reset reports the loss
  // when lock had been held before it.
  logic lock_seen;

  always_ff @(posedge clk4 or negedge sys_rst_n)
    if (!sys_rst_n) begin
      lock_seen   <= 1'b0;
      loss_toggle <= 1'b0;
    end else begin
      lock_seen <= locked;
      if (loss || (lock_seen && !running))
        loss_toggle <= !loss_toggle;
    end

endmodule
