// ---------------------------------------------------------------------------
// loop_cosim.sv    Controller and host writer for d_cosim
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

module loop_cosim #(
    parameter int BAND         = 0,
    parameter int BIAS_COUNT   = 16,
    parameter int SETTLE_COUNT = 20,
    parameter int LOCK_COUNT   = 32,
    parameter int START_COUNT  = 4,
    parameter int WATCH_HALF   = 0      // host clock after the writes (loop_host)
) (
    input  logic [9:0] pins_in,
    output logic [8:0] pins_out
);

    logic       reset_n, ref_clk, ref_ok, win_hi, win_lo, near;
    logic [3:0] s;
    logic       en, preset, start, locked;
    logic [4:0] band;

    // pin vectors, MSB first as d_cosim maps them
    assign {reset_n, ref_clk, ref_ok, win_hi, win_lo, near, s} = pins_in;
    assign pins_out = {en, preset, start, band, locked};

    // host port
    logic        hclk, hrst_n, wr;
    logic [3:0]  addr;
    logic [15:0] wdata, rdata;

    loop_host #(
        .BAND         (BAND),
        .BIAS_COUNT   (BIAS_COUNT),
        .SETTLE_COUNT (SETTLE_COUNT),
        .LOCK_COUNT   (LOCK_COUNT),
        .START_COUNT  (START_COUNT),
        .WATCH_HALF   (WATCH_HALF)
    ) host (
        .reset_n (reset_n),
        .hclk    (hclk),
        .hrst_n  (hrst_n),
        .addr    (addr),
        .wdata   (wdata),
        .wr      (wr),
        .rdata   (rdata)
    );

    // The host writes while the bias starts, so the override and the short
    // counts must reach the sequencer before its bias-start count ends.
    gemlin_ctrl ctrl (
        .ref_clk (ref_clk),
        .rst_n   (reset_n),
        .ref_ok  (ref_ok),
        .s       (s),
        .win_hi  (win_hi),
        .win_lo  (win_lo),
        .near    (near),
        .en      (en),
        .preset  (preset),
        .start   (start),
        .band    (band),
        .locked  (locked),
        .hclk    (hclk),
        .hrst_n  (hrst_n),
        .addr    (addr),
        .wdata   (wdata),
        .wr      (wr),
        .rdata   (rdata)
    );

    // event log for the run folder
    always @(en, preset, start, band, locked)
        $display("cosim %0.3f ns: en=%b preset=%b start=%b band=%0d locked=%b",
                 $realtime, en, preset, start, band, locked);

endmodule
