// ---------------------------------------------------------------------------
// reset_test.sv    Unknown outputs of gemlin_ctrl after reset
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

module reset_test;

  // -------------------------------------------------------------------------
  // Clocks, resets and ports
  // -------------------------------------------------------------------------

  localparam real REF_PERIOD   = 2.0;
  localparam real HOST_PERIOD  = 20.0;
  localparam real REF_TIMEOUT  = 20.0;
  localparam int  WAIT_CYCLES  = 4000;

  logic        ref_clk = 1'b0;
  logic        rst_n   = 1'b1;
  logic        ref_ok  = 1'b0;
  logic [3:0]  s       = 4'b0000;
  logic        win_hi  = 1'b0;
  logic        win_lo  = 1'b0;
  logic        near    = 1'b0;
  logic        hclk    = 1'b0;
  logic        hrst_n  = 1'b1;
  logic [3:0]  addr    = 4'd0;
  logic [15:0] wdata   = 16'd0;
  logic        wr      = 1'b0;
  logic        en;
  logic        preset;
  logic        start;
  logic [4:0]  band;
  logic        locked;
  logic [15:0] rdata;

  gemlin_ctrl dut (.*);

  bit ref_running = 1'b1;

  always #(REF_PERIOD / 2) if (ref_running) ref_clk = !ref_clk;
  always #(HOST_PERIOD / 2) hclk = !hclk;

  // -------------------------------------------------------------------------
  // Reference detector
  // -------------------------------------------------------------------------

  realtime last_edge = 0;

  always @(posedge ref_clk) begin
    last_edge = $realtime;
    ref_ok    = 1'b1;
  end

  always #0.5 if ($realtime - last_edge > REF_TIMEOUT) ref_ok = 1'b0;

  // -------------------------------------------------------------------------
  // Line stand-in
  // -------------------------------------------------------------------------

  // Line delay as a share of the period; band b is (1 + 0.1 b) times the
  // scale, and the loop pulls the line to one period within +-25 % of that.
  real scale = 0.55;
  real ratio = 1.0;
  real stuck = 0.0;
  bit  force_hi = 1'b0;
  bit  force_lo = 1'b0;

  function automatic logic [3:0] pattern(input real r);
    real phase;
    for (int k = 1; k <= 4; k++) begin
      phase = k * r / 4.0;
      phase = phase - $floor(phase);
      pattern[k - 1] = phase > 0.5;
    end
  endfunction

  always @(posedge ref_clk) begin
    real centre;
    centre = scale * (1.0 + 0.1 * band);
    if (!en)
      ratio = 0.0;
    else if (preset)
      ratio = start ? 0.75 * centre : centre;
    else begin
      ratio = ratio + 0.2 * (1.0 - ratio);
      if (ratio < 0.75 * centre) ratio = 0.75 * centre;
      if (ratio > 1.25 * centre) ratio = 1.25 * centre;
    end
    if (stuck > 0.0 && !preset)
      ratio = stuck;

    s      <= en ? pattern(ratio) : 4'b0000;
    win_lo <= force_lo || (!preset && ratio <= 0.76 * centre);
    win_hi <= force_hi || (!preset && ratio >= 1.24 * centre);
    near   <= en && !preset && ratio > 0.98 && ratio < 1.02;
  end

  // -------------------------------------------------------------------------
  // Unknown outputs and states covered
  // -------------------------------------------------------------------------

  bit checking = 1'b0;
  int unknowns = 0;
  logic [15:0] seen = 16'd0;

  task automatic check_outputs;
    int count;
    count = $countbits({en, preset, start, band, locked, rdata}, 1'bx, 1'bz);
    if (checking && count != 0) begin
      if (unknowns == 0)
        $display("first unknown output at %0t ps", $time);
      unknowns += count;
    end
  endtask

  always @(posedge ref_clk) check_outputs();
  always @(posedge hclk) check_outputs();
  always @(posedge dut.clk4) if (rst_n && ref_ok) seen[dut.state] = 1'b1;

  // -------------------------------------------------------------------------
  // Register port
  // -------------------------------------------------------------------------

  bit writing = 1'b0;

  always @(negedge hclk) if (!writing) addr <= addr + 4'd1;

  task automatic write(input logic [3:0] where, input logic [15:0] value);
    writing = 1'b1;
    @(negedge hclk);
    addr  <= where;
    wdata <= value;
    wr    <= 1'b1;
    @(negedge hclk);
    wr      <= 1'b0;
    writing  = 1'b0;
  endtask

  // A step that never reaches its state is counted, and the run goes on.
  int misses = 0;

  task automatic await(input logic [3:0] wanted, input string step);
    int cycles = 0;
    while (dut.state !== wanted) begin
      @(posedge ref_clk or posedge hclk);
      cycles++;
      if (cycles > WAIT_CYCLES) begin
        $display("miss: %s: state %0d not reached", step, wanted);
        misses++;
        return;
      end
    end
  endtask

  task automatic hold(input int cycles);
    repeat (cycles) @(posedge dut.clk4);
  endtask

  // -------------------------------------------------------------------------
  // Run
  // -------------------------------------------------------------------------

  localparam logic [3:0] IDLE   = 4'd0;
  localparam logic [3:0] BIAS   = 4'd1;
  localparam logic [3:0] GUARD  = 4'd3;
  localparam logic [3:0] LOCKED = 4'd7;
  localparam logic [3:0] FAIL   = 4'd8;

  localparam logic [15:0] ENABLE   = 16'h0001;
  localparam logic [15:0] RESTART  = 16'h0002;
  localparam logic [15:0] AUTO     = 16'h0004;
  localparam logic [15:0] OVERRIDE = 16'h0008;
  localparam logic [15:0] CLEAR    = 16'h0010;

  // Every lock below starts from the override band, so that the run covers
  // the states whatever the search decides.
  initial begin
    // both resets, registers written while rst_n is low
    #1;
    rst_n  = 1'b0;
    hrst_n = 1'b0;
    #0.5 checking = 1'b1;
    #30  hrst_n   = 1'b1;
    repeat (3) @(negedge hclk);
    write(1, 16'd8);
    write(0, ENABLE | OVERRIDE);
    rst_n = 1'b1;
    await(LOCKED, "start-up");

    // window flag, no re-search
    hold(20);
    force_hi = 1'b1;
    hold(8);
    force_hi = 1'b0;
    await(LOCKED, "relock after loss");
    write(0, ENABLE | OVERRIDE | CLEAR);

    // window flag with a new start
    write(0, ENABLE | OVERRIDE | AUTO);
    hold(20);
    force_lo = 1'b1;
    hold(8);
    force_lo = 1'b0;
    await(BIAS, "new start");
    await(LOCKED, "lock after new start");

    // reference stops and returns
    hold(10);
    ref_running = 1'b0;
    #200;
    ref_running = 1'b1;
    await(LOCKED, "lock after reference loss");

    // line stuck at its minimum, then timeout
    write(5, 16'd80);
    write(0, ENABLE | OVERRIDE);
    stuck = 0.3;
    await(FAIL, "stuck line");
    stuck = 0.0;

    // restart, disable and enable
    write(0, ENABLE | OVERRIDE | RESTART);
    await(LOCKED, "lock after restart");
    write(0, 16'h0000);
    await(IDLE, "disable");
    hold(10);
    write(0, ENABLE | OVERRIDE);
    await(LOCKED, "lock after enable");

    // band search, in range and above every band
    write(0, ENABLE | RESTART);
    await(GUARD, "search");
    hold(100);
    scale = 3.0;
    write(0, ENABLE | RESTART);
    await(FAIL, "reference above every band");
    scale = 0.55;

    // controller reset alone, then host reset alone
    write(0, ENABLE | OVERRIDE);
    #7 rst_n = 1'b0;
    #25 rst_n = 1'b1;
    await(LOCKED, "lock after rst_n");
    #13 hrst_n = 1'b0;
    #40 hrst_n = 1'b1;
    hold(40);

    $display("states_covered = %0d", $countones(seen));
    $display("reset_unknowns = %0d", unknowns);
    $display("reset_misses = %0d", misses);
    $finish;
  end

endmodule
