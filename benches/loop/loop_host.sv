// ---------------------------------------------------------------------------
// loop_host.sv    Register writes ahead of the loop run
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

module loop_host #(
    parameter int BAND         = 0,
    parameter int BIAS_COUNT   = 16,
    parameter int SETTLE_COUNT = 20,
    parameter int LOCK_COUNT   = 32,
    parameter int START_COUNT  = 4,
    // 0: hclk stops after the writes; else it runs on with this half period
    // (ns), and every change of the status word's locked and lost bits is
    // printed
    parameter int WATCH_HALF   = 0
) (
    input  logic        reset_n,
    output logic        hclk,
    output logic        hrst_n,
    output logic [3:0]  addr,
    output logic [15:0] wdata,
    output logic        wr,
    input  logic [15:0] rdata
);

    localparam realtime HALF_PERIOD = 2.0;
    localparam int      EDGES       = 52;

    // register map
    localparam logic [3:0] CONTROL    = 4'd0;
    localparam logic [3:0] BAND_VALUE = 4'd1;
    localparam logic [3:0] BIAS_START = 4'd2;
    localparam logic [3:0] SETTLE     = 4'd3;
    localparam logic [3:0] LOCK       = 4'd4;
    localparam logic [3:0] STATUS     = 4'd6;
    localparam logic [3:0] START      = 4'd7;

    // enable and band_override
    localparam logic [15:0] OVERRIDE = 16'h0009;

    task automatic write(input logic [3:0] where, input logic [15:0] value);
        @(negedge hclk);
        addr  = where;
        wdata = value;
        wr    = 1'b1;
        @(negedge hclk);
        wr    = 1'b0;
    endtask

    // A mismatch prints an error line, which fails the loop run's log check.
    task automatic check(input logic [3:0] where, input logic [15:0] value);
        @(negedge hclk);
        addr = where;
        @(posedge hclk);
        if (rdata !== value)
            $display("host error: register %0d reads %h after %h was written", where, rdata, value);
    endtask

    // The clock runs only while the host writes, because every hclk edge is
    // an event that d_cosim must step the analog solution to.
    initial begin
        hclk   = 1'b0;
        hrst_n = 1'b0;
        addr   = '0;
        wdata  = '0;
        wr     = 1'b0;

        wait (reset_n === 1'b1);
        fork
            repeat (EDGES) #(HALF_PERIOD) hclk = ~hclk;
            begin
                @(negedge hclk);
                hrst_n = 1'b1;

                // hrst_n leaves the controller's reset synchroniser two
                // hclk edges later
                repeat (2) @(negedge hclk);

                // the override and the bias-start count first, as the
                // sequencer needs them before bias start ends
                write(BAND_VALUE, 16'(BAND));
                write(CONTROL,    OVERRIDE);
                write(BIAS_START, 16'(BIAS_COUNT));
                write(START,      16'(START_COUNT));
                write(SETTLE,     16'(SETTLE_COUNT));
                write(LOCK,       16'(LOCK_COUNT));

                check(BAND_VALUE, 16'(BAND));
                check(CONTROL,    OVERRIDE);
                check(BIAS_START, 16'(BIAS_COUNT));
                check(START,      16'(START_COUNT));
                check(SETTLE,     16'(SETTLE_COUNT));
                check(LOCK,       16'(LOCK_COUNT));
                addr = STATUS;
                $display("host %0.3f ns: band %0d, counts %0d %0d %0d %0d written",
                         $realtime, BAND, BIAS_COUNT, SETTLE_COUNT, LOCK_COUNT, START_COUNT);
            end
        join

        if (WATCH_HALF > 0)
            forever #(WATCH_HALF) hclk = ~hclk;
    end

    // status while hclk runs on; addr stays at STATUS after the writes
    logic [1:0] status_seen = 2'bxx;

    always @(posedge hclk)
        if (WATCH_HALF > 0 && addr == STATUS && hrst_n && rdata[1:0] !== status_seen) begin
            status_seen <= rdata[1:0];
            $display("host status %0.3f ns: locked=%b lost=%b", $realtime, rdata[0], rdata[1]);
        end

endmodule
