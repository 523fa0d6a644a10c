// ---------------------------------------------------------------------------
// supply_cosim.sv    Loop run's controller and host, with a supply step
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

// loop_cosim with one more output: supply_step rises STEP_AFTER ns after
// the controller's first lock, and the deck moves vdd with it. The host's
// clock runs on slowly, so that the sticky loss bit is read through the
// register port as a host would read it.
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

    logic [8:0] loop_out;
    logic       supply_step = 1'b0;

    // pin vectors, MSB first as d_cosim maps them; locked is loop_out[0]
    assign pins_out = {loop_out, supply_step};

    loop_cosim #(
        .BAND         (BAND),
        .BIAS_COUNT   (BIAS_COUNT),
        .SETTLE_COUNT (SETTLE_COUNT),
        .LOCK_COUNT   (LOCK_COUNT),
        .START_COUNT  (START_COUNT),
        .WATCH_HALF   (WATCH_HALF)
    ) run (
        .pins_in  (pins_in),
        .pins_out (loop_out)
    );

    // one step, timed from the first lock
    initial begin
        wait (loop_out[0] === 1'b1);
        #(STEP_AFTER);
        supply_step = 1'b1;
        $display("cosim %0.3f ns: supply step", $realtime);
    end

endmodule
