// ---------------------------------------------------------------------------
// supply_cosim.sv    Controller, host and supply step for d_cosim
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

// The loop run of loop_cosim with one more output: supply_step rises
// STEP_AFTER ns after the controller's first lock, and the deck moves vdd
// with it. The host's clock runs on slowly, so that the sticky loss bit is
// read through the register port as a host would read it.
module supply_cosim #(
    parameter int BAND         = 0,
    parameter int BIAS_COUNT   = 16,
    parameter int SETTLE_COUNT = 20,
    parameter int LOCK_COUNT   = 32,
    parameter int START_COUNT  = 4,
    parameter int STEP_AFTER   = 100,
    parameter int WATCH_HALF   = 20
) (
    input  logic [9:0] pins_in,
    output logic [9:0] pins_out
);

    logic       reset_n, ref_clk, ref_ok, win_hi, win_lo, near;
    logic [3:0] s;
    logic       en, preset, start, locked;
    logic [4:0] band;
    logic       supply_step = 1'b0;

    // pin vectors, MSB first as d_cosim maps them
    assign {reset_n, ref_clk, ref_ok, win_hi, win_lo, near, s} = pins_in;
    assign pins_out = {en, preset, start, band, locked, supply_step};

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

    // one step, timed from the first lock
    initial begin
        wait (locked === 1'b1);
        #(STEP_AFTER);
        supply_step = 1'b1;
        $display("cosim %0.3f ns: supply step", $realtime);
    end

    // event log for the run folder
    always @(en, preset, start, band, locked)
        $display("cosim %0.3f ns: en=%b preset=%b start=%b band=%0d locked=%b",
                 $realtime, en, preset, start, band, locked);

endmodule
