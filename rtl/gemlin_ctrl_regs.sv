// ---------------------------------------------------------------------------
// gemlin_ctrl_regs.sv    Host register port of the DLL controller
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

module gemlin_ctrl_regs (
  input  logic        hclk,
  input  logic        hrst_n,
  input  logic [3:0]  addr,
  input  logic [15:0] wdata,
  input  logic        wr,
  output logic [15:0] rdata,

  // levels and toggles for the ref/4 domain
  output logic        enable,
  output logic        auto_research,
  output logic        band_override,
  output logic [4:0]  band_value,
  output logic [7:0]  bias_count,
  output logic [7:0]  settle_count,
  output logic [7:0]  lock_count,
  output logic [7:0]  loss_count,
  output logic [9:0]  timeout_count,
  output logic [7:0]  start_count,
  output logic        restart_toggle,

  // status from the ref/4 domain, not yet synchronised
  input  logic        locked,
  input  logic        cal_fail,
  input  logic [4:0]  band,
  input  logic [3:0]  state,
  input  logic        near,
  input  logic        loss_toggle,
  input  logic        ref_ok
);

  // -------------------------------------------------------------------------
  // Addresses
  // -------------------------------------------------------------------------

  localparam logic [3:0] CONTROL    = 4'd0;
  localparam logic [3:0] BAND_VALUE = 4'd1;
  localparam logic [3:0] BIAS_COUNT = 4'd2;
  localparam logic [3:0] SETTLE     = 4'd3;
  localparam logic [3:0] LOCK       = 4'd4;
  localparam logic [3:0] TIMEOUT    = 4'd5;
  localparam logic [3:0] STATUS     = 4'd6;
  localparam logic [3:0] START      = 4'd7;
  localparam logic [3:0] LOSS       = 4'd8;

  // -------------------------------------------------------------------------
  // Status synchronisers
  // -------------------------------------------------------------------------

  logic       locked_h;
  logic       cal_fail_h;
  logic [4:0] band_h;
  logic [3:0] state_h;
  logic       near_h;
  logic       ref_ok_h;
  logic       ref_ok_last;
  logic       loss_pulse;
  logic       lost;

  gemlin_sync #(.WIDTH(13)) u_status (
    .clk   (hclk),
    .rst_n (hrst_n),
    .d     ({locked, cal_fail, band, state, near, ref_ok}),
    .q     ({locked_h, cal_fail_h, band_h, state_h, near_h, ref_ok_h})
  );

  gemlin_toggle_sync u_loss (
    .clk    (hclk),
    .rst_n  (hrst_n),
    .toggle (loss_toggle),
    .pulse  (loss_pulse),
    .ready  ()
  );

  // -------------------------------------------------------------------------
  // Writable registers
  // -------------------------------------------------------------------------

  logic write_control;

  assign write_control = wr && (addr == CONTROL);

  always_ff @(posedge hclk or negedge hrst_n)
    if (!hrst_n) begin
      enable         <= 1'b1;
      auto_research  <= 1'b0;
      band_override  <= 1'b0;
      band_value     <= 5'd0;
      bias_count     <= 8'd16;
      settle_count   <= 8'd20;
      lock_count     <= 8'd32;
      loss_count     <= 8'd32;
      timeout_count  <= 10'd256;
      start_count    <= 8'd4;
      restart_toggle <= 1'b0;
    end else if (wr) begin
      case (addr)
        CONTROL: begin
          enable        <= wdata[0];
          auto_research <= wdata[2];
          band_override <= wdata[3];
          if (wdata[1])
            restart_toggle <= !restart_toggle;
        end
        BAND_VALUE: band_value    <= wdata[4:0];
        BIAS_COUNT: bias_count    <= wdata[7:0];
        SETTLE:     settle_count  <= wdata[7:0];
        LOCK:       lock_count    <= wdata[7:0];
        TIMEOUT:    timeout_count <= wdata[9:0];
        START:      start_count   <= wdata[7:0];
        LOSS:       loss_count    <= wdata[7:0];
        default: ;
      endcase
    end

  // -------------------------------------------------------------------------
  // Sticky loss of lock
  // -------------------------------------------------------------------------

  // A falling ref_ok sets lost even while the reference, and with it the
  // ref/4 clock, is stopped. A new event wins over clear_lost in one cycle.
  always_ff @(posedge hclk or negedge hrst_n)
    if (!hrst_n) begin
      ref_ok_last <= 1'b0;
      lost        <= 1'b0;
    end else begin
      ref_ok_last <= ref_ok_h;
      if (loss_pulse || (ref_ok_last && !ref_ok_h))
        lost <= 1'b1;
      else if (write_control && wdata[4])
        lost <= 1'b0;
    end

  // -------------------------------------------------------------------------
  // Read data
  // -------------------------------------------------------------------------

  always_comb begin
    rdata = 16'd0;
    case (addr)
      CONTROL:    rdata[3:0] = {band_override, auto_research, 1'b0, enable};
      BAND_VALUE: rdata[4:0] = band_value;
      BIAS_COUNT: rdata[7:0] = bias_count;
      SETTLE:     rdata[7:0] = settle_count;
      LOCK:       rdata[7:0] = lock_count;
      TIMEOUT:    rdata[9:0] = timeout_count;
      STATUS:     rdata[12:0] = {near_h, state_h, band_h, cal_fail_h, lost, locked_h};
      START:      rdata[7:0] = start_count;
      LOSS:       rdata[7:0] = loss_count;
      default: ;
    endcase
  end

endmodule
