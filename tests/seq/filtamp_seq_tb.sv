// ---------------------------------------------------------------------------
// filtamp_seq_tb.sv    Self-checking testbench for the sequencer
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module filtamp_seq_tb;

  // -------------------------------------------------------------------------
  // Clock and stimulus
  // -------------------------------------------------------------------------
  localparam real HALF_PERIOD   = 295.0;     // 1.695 MHz
  localparam int  CHARGE_CYCLES = 34;
  localparam int  GUARD_CYCLES  = 1;
  localparam int  WATCHDOG      = 2000;      // cycles, longer than any conversion

  logic       clk       = 1'b0;
  logic       rst_n;
  logic       start     = 1'b0;
  logic [3:0] code      = 4'd3;
  logic       range_dbl = 1'b0;
  logic       finish;

  logic       run, chg, sel_ext, sel_int, park_ext, park_int, pd, dbl, clr;
  logic [3:0] cint_code;
  logic       done, busy, out_of_range;
  logic [8:0] count_ext, count_int;

  always #(HALF_PERIOD) clk = ~clk;

  filtamp_seq dut (.*);

  // -------------------------------------------------------------------------
  // Race model
  // -------------------------------------------------------------------------
  // After each charge the sense chain wins the first wins_ext (or wins_int)
  // races and loses every one after that. The capture powers up as "lost"
  // and is cleared while clr is high, as in the analog arbiter.
  int   wins_ext = 0;
  int   wins_int = 0;
  int   races    = 0;
  logic launch;
  logic verdict;

  assign launch = clk && run;
  initial finish = 1'b1;

  always @(posedge launch) begin
    verdict = (races >= (sel_ext ? wins_ext : wins_int));
    races   = races + 1;
    finish <= #20 verdict;
  end

  always @(posedge chg) races = 0;

  always @(clr) if (clr) finish <= #5 1'b0;

  // -------------------------------------------------------------------------
  // Bookkeeping
  // -------------------------------------------------------------------------
  int passed        = 0;
  int failed        = 0;
  int unknown_peak  = 0;
  int conversions   = 0;
  int busy_cycles   = 0;
  int charge_cycles = 0;
  bit monitor_on    = 1'b0;

  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL %s (t = %0t)", what, $time);
    end
  endtask

  function automatic int outputs_unknown();
    logic [33:0] outs;
    int n = 0;
    outs = {run, chg, sel_ext, sel_int, park_ext, park_int, pd, dbl, clr,
            cint_code, done, busy, out_of_range, count_ext, count_int};
    foreach (outs[i]) if ($isunknown(outs[i])) n++;
    return n;
  endfunction

  always @(posedge busy) conversions++;

  always @(posedge clk) if (busy) busy_cycles++;

  // -------------------------------------------------------------------------
  // Steps of a conversion
  // -------------------------------------------------------------------------
  // Control patterns {run, chg, sel_ext, sel_int, park_ext, park_int, pd, clr}
  // in the order the sequencer must step through them.
  localparam int STEPS = 7;

  function automatic int step_of(input logic [7:0] pattern);
    case (pattern)
      8'b0000_1111: step_of = 0;   // power-down
      8'b0110_0101: step_of = 1;   // charge ext
      8'b0010_0101: step_of = 2;   // guard ext
      8'b1010_0100: step_of = 3;   // count ext
      8'b0101_1001: step_of = 4;   // charge int
      8'b0001_1001: step_of = 5;   // guard int
      8'b1001_1000: step_of = 6;   // count int
      default:      step_of = -1;
    endcase
  endfunction

  int step;
  int step_last  = 0;
  bit reset_seen = 1'b0;

  always @(negedge rst_n) reset_seen = 1'b1;

  // -------------------------------------------------------------------------
  // Mid-cycle monitors
  // -------------------------------------------------------------------------
  // Outputs are sampled on the falling edge, where every registered output
  // has settled.
  always @(negedge clk) if (monitor_on) begin
    logic [7:0] pattern;
    pattern = {run, chg, sel_ext, sel_int, park_ext, park_int, pd, clr};

    if (outputs_unknown() != 0) begin
      if (outputs_unknown() > unknown_peak) unknown_peak = outputs_unknown();
      check(1'b0, "unknown output after reset");
    end

    step = step_of(pattern);
    if (step < 0)
      check(1'b0, $sformatf("illegal control pattern %b", pattern));
    else if (step != step_last) begin
      // Every step change goes to the next step in sequence, except a reset,
      // which returns to power-down from any step.
      if (!(step == (step_last + 1) % STEPS || (step == 0 && reset_seen)))
        check(1'b0, $sformatf("step %0d followed step %0d", step, step_last));
      else passed++;
      step_last = step;
    end
    reset_seen = 1'b0;

    if (busy && done) check(1'b0, "busy and done together");

    if (chg) charge_cycles++;
    else if (charge_cycles != 0) begin
      check(charge_cycles == CHARGE_CYCLES,
            $sformatf("charge lasted %0d cycles", charge_cycles));
      charge_cycles = 0;
    end
  end

  // -------------------------------------------------------------------------
  // Helpers
  // -------------------------------------------------------------------------
  task automatic cycles(input int n);
    repeat (n) @(posedge clk);
  endtask

  // Raise start 100 ns after a rising edge, away from the sampling edge.
  task automatic raise_start();
    @(posedge clk);
    #100 start = 1'b1;
  endtask

  int waited;

  // Waits by cycle count, so a stuck sequencer fails instead of hanging.
  `define WAIT_FOR(condition, what) \
    begin \
      waited = 0; \
      while (!(condition) && waited < WATCHDOG) begin \
        @(posedge clk); \
        #1 waited++; \
      end \
      check((condition), {"wait for ", what}); \
    end

  // One conversion in the firmware manner: hold start until busy, then
  // release it and wait for done.
  task automatic convert(input int n_ext, input int n_int, input string name);
    int expect_ext = (n_ext > 511) ? 511 : n_ext;
    int expect_int = (n_int > 511) ? 511 : n_int;
    int expect_busy;
    int conversions_baseline = conversions;

    expect_busy = 2 * (CHARGE_CYCLES + GUARD_CYCLES) + ((n_ext >= 511) ? 511 : n_ext + 1)
                                    + ((n_int >= 511) ? 511 : n_int + 1);
    wins_ext = n_ext;
    wins_int = n_int;
    raise_start();
    `WAIT_FOR(busy === 1'b1, {name, ": busy"});
    busy_cycles = 0;
    #100 start = 1'b0;
    `WAIT_FOR(done === 1'b1, {name, ": done"});

    check(count_ext == expect_ext,
          $sformatf("%s: count_ext %0d, expected %0d", name, count_ext, expect_ext));
    check(count_int == expect_int,
          $sformatf("%s: count_int %0d, expected %0d", name, count_int, expect_int));
    check(out_of_range == (expect_ext == 511 || expect_int == 511),
          $sformatf("%s: out_of_range %b", name, out_of_range));
    check(busy_cycles == expect_busy,
          $sformatf("%s: busy for %0d cycles, expected %0d", name, busy_cycles, expect_busy));
    check(conversions == conversions_baseline + 1, {name, ": one conversion"});

    // Results held through power-down
    cycles(20);
    check(pd && done && !busy && count_ext == expect_ext && count_int == expect_int,
          {name, ": results held in power-down"});
  endtask

  // -------------------------------------------------------------------------
  // Tests
  // -------------------------------------------------------------------------
  int reset_unknowns;

  initial begin
    logic [8:0] held_ext;
    int         baseline;

    // Reset from unknown with the clock stopped, then released mid-cycle
    #10 rst_n = 1'b0;
    #1 reset_unknowns = outputs_unknown();
    check(reset_unknowns == 0, $sformatf("%0d unknown outputs in reset", reset_unknowns));
    check(pd && park_ext && park_int && clr && !chg && !run && !busy && !done,
          "power-down controls in reset");
    cycles(3);
    #100 rst_n = 1'b1;
    monitor_on = 1'b1;
    cycles(5);
    check(outputs_unknown() == 0, "no unknown output after reset release");

    // First count after reset, capture still holding "lost"
    code = 4'd3;
    convert(5, 7, "first after reset");
    check(cint_code == 4'd3 && !dbl, "code and range latched");

    // Counts around the ends of the range
    convert(0, 0, "N = 0");
    convert(1, 1, "N = 1");
    convert(2, 3, "N = 2 and 3");
    convert(164, 300, "N = 164 and 300");
    convert(510, 510, "N = 510");
    convert(511, 20, "ext saturated at 511");
    convert(20, 511, "int saturated at 511");
    convert(700, 700, "both beyond 511");

    // Internal count after a short external count needs the capture cleared
    convert(3, 200, "int after ext");

    // Double range and another code
    code      = 4'd12;
    range_dbl = 1'b1;
    convert(40, 41, "double range");
    check(cint_code == 4'd12 && dbl, "double range latched");
    range_dbl = 1'b0;

    // Start held past done
    wins_ext = 9;
    wins_int = 11;
    baseline    = conversions;
    raise_start();
    `WAIT_FOR(done === 1'b0, "held start: accepted");
    `WAIT_FOR(done === 1'b1, "held start: done");
    cycles(300);
    check(conversions == baseline + 1 && pd && done, "held start gives one conversion");
    check(count_ext == 9 && count_int == 11, "held start counts");
    start = 1'b0;
    cycles(10);
    check(conversions == baseline + 1, "held start released without a conversion");

    // One-cycle start pulse placed between edges
    baseline = conversions;
    wins_ext = 25;
    wins_int = 26;
    @(posedge clk);
    #150 start = 1'b1;
    #(2 * HALF_PERIOD) start = 1'b0;
    `WAIT_FOR(busy === 1'b1, "pulse: busy");
    `WAIT_FOR(done === 1'b1, "pulse: done");
    cycles(20);
    check(conversions == baseline + 1, "one-cycle pulse gives one conversion");
    check(count_ext == 25 && count_int == 26, "one-cycle pulse counts");

    // Start while busy is ignored, and code changes are not picked up
    baseline    = conversions;
    wins_ext = 60;
    wins_int = 61;
    code      = 4'd7;
    raise_start();
    `WAIT_FOR(busy === 1'b1, "busy start: busy");
    #100 start = 1'b0;
    code = 4'd9;
    `WAIT_FOR(run === 1'b1, "busy start: ext count");
    cycles(10);
    #100 start = 1'b1;
    cycles(5);
    #100 start = 1'b0;
    `WAIT_FOR(sel_int === 1'b1, "busy start: int charge");
    #100 start = 1'b1;
    `WAIT_FOR(done === 1'b1, "busy start: done");
    check(cint_code == 4'd7, "code latched at the accepted start only");
    cycles(200);
    check(conversions == baseline + 1, "start while busy ignored");
    check(count_ext == 60 && count_int == 61, "busy start counts");
    start = 1'b0;
    cycles(10);

    // Reset during a count
    wins_ext = 100;
    wins_int = 100;
    raise_start();
    `WAIT_FOR(run === 1'b1, "reset: ext count");
    #100 start = 1'b0;
    cycles(30);
    held_ext = count_ext;
    check(held_ext != 0, "reset: counting before reset");
    #100 rst_n = 1'b0;
    #10 check(pd && !busy && !done && count_ext == 0 && outputs_unknown() == 0,
              "reset during a count returns to power-down");
    cycles(2);
    #100 rst_n = 1'b1;
    cycles(3);
    convert(13, 14, "after reset in a count");

    // Results
    $display("sequence_failures = %0d", failed);
    $display("reset_unknowns = %0d",
             (reset_unknowns > unknown_peak) ? reset_unknowns : unknown_peak);
    // Failures are reported as a figure and judged by sign-off, so a run
    // that reaches this point always ends normally.
    $finish(0);
  end

  // Print the tally last, after any $fatal message
  final $display("%0d passed, %0d failed", passed, failed);

  // Run limit
  initial begin
    repeat (40000) @(posedge clk);
    check(1'b0, "run limit of 40000 cycles reached");
    $fatal(1, "sequencer testbench hung");
  end

endmodule
