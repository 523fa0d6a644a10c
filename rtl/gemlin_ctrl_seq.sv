// ---------------------------------------------------------------------------
// gemlin_ctrl_seq.sv    Start-up sequencer, band search and lock detect
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

module gemlin_ctrl_seq (
  input  logic       clk,
  input  logic       rst_n,

  // analog top
  input  logic [3:0] s,
  input  logic       win_hi,
  input  logic       win_lo,
  input  logic       near,
  output logic       near_q,
  output logic       en,
  output logic       preset,
  output logic       start,
  output logic [4:0] band,
  output logic       locked,

  // registers, synchronised to clk
  input  logic       ready,
  input  logic       enable,
  input  logic       restart,
  input  logic       auto_research,
  input  logic       band_override,
  input  logic [4:0] band_value,
  input  logic [7:0] bias_count,
  input  logic [7:0] start_count,
  input  logic [7:0] settle_count,
  input  logic [7:0] lock_count,
  input  logic [7:0] loss_count,
  input  logic [9:0] timeout_count,

  // status
  output logic       cal_fail,
  output logic [3:0] state,
  output logic       loss,
  output logic       running
);

  // -------------------------------------------------------------------------
  // States and timing
  // -------------------------------------------------------------------------

  localparam logic [3:0] IDLE    = 4'd0;
  localparam logic [3:0] BIAS    = 4'd1;
  localparam logic [3:0] SEARCH  = 4'd2;
  localparam logic [3:0] GUARD   = 4'd3;
  localparam logic [3:0] START   = 4'd4;
  localparam logic [3:0] SETTLE  = 4'd5;
  localparam logic [3:0] ACQUIRE = 4'd6;
  localparam logic [3:0] LOCKED  = 4'd7;
  localparam logic [3:0] FAIL    = 4'd8;

  localparam logic [7:0] SEARCH_WAIT = 8'd8;
  localparam logic [7:0] GUARD_WAIT  = 8'd4;
  localparam logic [7:0] VOTES       = 8'd8;
  localparam logic [3:0] MAJORITY    = 4'd5;
  localparam logic [2:0] LOSS_RUN    = 3'd4;

  // -------------------------------------------------------------------------
  // Input synchronisers and patterns
  // -------------------------------------------------------------------------

  logic [3:0] s_q;
  logic       win_hi_q;
  logic       win_lo_q;

  gemlin_sync #(.WIDTH(7)) u_inputs (
    .clk   (clk),
    .rst_n (rst_n),
    .d     ({near, win_hi, win_lo, s}),
    .q     ({near_q, win_hi_q, win_lo_q, s_q})
  );

  // Samples are line-node levels, s_q[0] = s1. Only 0001 and 0011 read as a
  // short line. Nodes that have lost their edges can read 0000, so 0000 reads
  // as too slow. The lock count also needs tap4 within the near window. Once
  // locked, a window flag or a failed guard is a fault that ends lock after
  // LOSS_RUN samples, while near low ends it only after loss_count samples,
  // since a supply step can hold tap4 outside the near window for several
  // of the loop's time constants without any fault of the loop.
  logic too_fast;
  logic guard_ok;
  logic fault;
  logic clear;
  logic at_edge;

  assign too_fast = !s_q[0] && !s_q[1] && s_q[3];
  assign guard_ok = !s_q[0] && s_q[2];
  assign fault    = !guard_ok || win_hi_q || win_lo_q;
  assign clear    = !fault && near_q;
  assign at_edge  = (band == 5'd0 && win_lo_q) || (band == 5'd31 && win_hi_q);

  // -------------------------------------------------------------------------
  // Counters
  // -------------------------------------------------------------------------

  logic [7:0] timer;
  logic [9:0] age;
  logic [7:0] run;
  logic [7:0] far_run;
  logic [2:0] edge_run;
  logic [3:0] votes;
  logic [2:0] bit_index;

  function automatic logic reached(input logic [9:0] count, input logic [9:0] limit);
    return {1'b0, count} + 11'd1 >= {1'b0, limit};
  endfunction

  logic [7:0] wait_cycles;
  logic       voting;
  logic       vote_done;
  logic       sample;
  logic       vote_pass;

  assign wait_cycles = (state == SEARCH) ? SEARCH_WAIT : GUARD_WAIT;
  assign voting      = timer >= wait_cycles;
  assign vote_done   = timer == wait_cycles + VOTES - 8'd1;
  assign sample      = (state == SEARCH) ? too_fast : guard_ok;
  assign vote_pass   = votes + {3'd0, sample} >= MAJORITY;

  // -------------------------------------------------------------------------
  // Next state
  // -------------------------------------------------------------------------

  logic [3:0] state_d;

  always_comb begin
    state_d = state;
    loss    = 1'b0;

    case (state)
      IDLE:
        if (ready && enable)
          state_d = BIAS;

      BIAS:
        if (reached({2'd0, timer}, {2'd0, bias_count}))
          state_d = band_override ? GUARD : SEARCH;

      SEARCH:
        if (vote_done && bit_index == 3'd0)
          state_d = GUARD;

      GUARD:
        if (vote_done)
          state_d = vote_pass ? START : FAIL;

      START:
        if (reached({2'd0, timer}, {2'd0, start_count}))
          state_d = SETTLE;

      SETTLE:
        if (reached(age, timeout_count))
          state_d = auto_research ? BIAS : FAIL;
        else if (reached({2'd0, timer}, {2'd0, settle_count}))
          state_d = ACQUIRE;

      ACQUIRE:
        if (at_edge && edge_run == LOSS_RUN - 3'd1)
          state_d = FAIL;
        else if (clear && reached({2'd0, run}, {2'd0, lock_count}))
          state_d = LOCKED;
        else if (reached(age, timeout_count))
          state_d = auto_research ? BIAS : FAIL;

      LOCKED:
        if ((fault && run == {5'd0, LOSS_RUN} - 8'd1) ||
            (!near_q && reached({2'd0, far_run}, {2'd0, loss_count}))) begin
          loss    = 1'b1;
          state_d = auto_research ? BIAS : ACQUIRE;
        end

      FAIL: ;

      default:
        state_d = IDLE;
    endcase

    if (!enable)
      state_d = IDLE;
    else if (restart && state != IDLE)
      state_d = BIAS;
  end

  // -------------------------------------------------------------------------
  // State, counters and outputs
  // -------------------------------------------------------------------------

  logic step_end;
  logic released;

  assign step_end = (state == SEARCH) && vote_done;
  assign released = state_d == SETTLE || state_d == ACQUIRE || state_d == LOCKED;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state     <= IDLE;
      timer     <= 8'd0;
      age       <= 10'd0;
      run       <= 8'd0;
      far_run   <= 8'd0;
      edge_run  <= 3'd0;
      votes     <= 4'd0;
      bit_index <= 3'd0;
      band      <= 5'd0;
      en        <= 1'b0;
      preset    <= 1'b1;
      start     <= 1'b0;
      locked    <= 1'b0;
      cal_fail  <= 1'b0;
      running   <= 1'b0;
    end else begin
      state   <= state_d;
      running <= 1'b1;

      // state timer and votes
      if (state_d != state || step_end) begin
        timer <= 8'd0;
        votes <= 4'd0;
      end else begin
        if (timer != 8'hff)
          timer <= timer + 8'd1;
        if (voting)
          votes <= votes + {3'd0, sample};
      end

      // time since release
      if ((state_d == SETTLE && state != SETTLE) || (state_d == ACQUIRE && state == LOCKED))
        age <= 10'd0;
      else if (age != 10'h3ff)
        age <= age + 10'd1;

      // clear run in ACQUIRE, fault run in LOCKED
      if (state_d != state)
        run <= 8'd0;
      else if (state == ACQUIRE)
        run <= clear ? run + 8'd1 : 8'd0;
      else if (state == LOCKED)
        run <= fault ? run + 8'd1 : 8'd0;

      // run of near low in LOCKED, held at its top
      if (state_d != state || state != LOCKED || near_q)
        far_run <= 8'd0;
      else if (far_run != 8'hff)
        far_run <= far_run + 8'd1;

      if (state == ACQUIRE && at_edge && state_d == ACQUIRE)
        edge_run <= edge_run + 3'd1;
      else
        edge_run <= 3'd0;

      // band search, most significant bit first
      if (state == BIAS && state_d == SEARCH) begin
        band      <= 5'b10000;
        bit_index <= 3'd4;
      end else if (state == BIAS && state_d == GUARD) begin
        band <= band_value;
      end else if (step_end) begin
        if (!vote_pass)
          band[bit_index] <= 1'b0;
        if (bit_index != 3'd0) begin
          band[bit_index - 3'd1] <= 1'b1;
          bit_index <= bit_index - 3'd1;
        end
      end

      // registered outputs
      en       <= state_d != IDLE;
      preset   <= !released;
      start    <= released || state_d == START;
      locked   <= state_d == LOCKED;
      cal_fail <= state_d == FAIL;
    end

endmodule
