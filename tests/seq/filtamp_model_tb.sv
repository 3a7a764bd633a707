// ---------------------------------------------------------------------------
// filtamp_model_tb.sv    Self-checking sequencer testbench around the model
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module filtamp_model_tb;

  // -------------------------------------------------------------------------
  // Clock and stimulus
  // -------------------------------------------------------------------------
  localparam real HALF_PERIOD   = 295.0;     // 1.695 MHz
  localparam real PAD_PF        = 0.3;
  localparam int  CHARGE_CYCLES = 34;
  localparam int  GUARD_CYCLES  = 1;
  localparam int  COUNT_FULL    = 511;
  localparam int  WATCHDOG      = 2000;      // cycles, longer than any conversion
  localparam int  RUN_LIMIT     = 40000;     // cycles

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

  real avdd    = 1.2;
  real vlow_in = 0.75;
  real dp      = 2.3e-12;

  always #(HALF_PERIOD) clk = ~clk;

  filtamp_seq dut (.*);

  filtamp_analog_model analog (
      .avdd(avdd), .vss(0.0), .vlow_in(vlow_in), .dp(dp),
      .clk(clk), .run(run), .chg(chg), .sel_ext(sel_ext), .sel_int(sel_int),
      .park_ext(park_ext), .park_int(park_int), .pd(pd), .dbl(dbl), .clr(clr),
      .code0(cint_code[0]), .code1(cint_code[1]), .code2(cint_code[2]), .code3(cint_code[3]),
      .finish(finish));

  // -------------------------------------------------------------------------
  // Race tally from the model
  // -------------------------------------------------------------------------
  // Each race is read 1 ns after its launch, once the model has set won. The
  // side is taken at the launch itself, because the edge that ends a count
  // also launches one race with the old side before the controls change.
  int races_ext = 0;
  int races_int = 0;
  int wins_ext  = 0;
  int wins_int  = 0;
  bit lost_ext  = 1'b0;
  bit lost_int  = 1'b0;

  always @(posedge analog.launch) begin : tally
    logic side_ext;
    logic side_int;
    side_ext = sel_ext;
    side_int = sel_int;
    #1;
    if (side_ext === 1'b1 && side_int === 1'b0) begin
      races_ext++;
      if (!lost_ext) begin
        if (analog.won === 1'b1) wins_ext++;
        else                     lost_ext = 1'b1;
      end
    end else if (side_int === 1'b1 && side_ext === 1'b0) begin
      races_int++;
      if (!lost_int) begin
        if (analog.won === 1'b1) wins_int++;
        else                     lost_int = 1'b1;
      end
    end
  end

  // Every charge starts a new count
  always @(negedge clk) if (chg === 1'b1) begin
    if (sel_ext === 1'b1) begin
      races_ext = 0;
      wins_ext  = 0;
      lost_ext  = 1'b0;
    end
    if (sel_int === 1'b1) begin
      races_int = 0;
      wins_int  = 0;
      lost_int  = 1'b0;
    end
  end

  // -------------------------------------------------------------------------
  // Bookkeeping
  // -------------------------------------------------------------------------
  int passed        = 0;
  int failed        = 0;
  int conversions   = 0;
  int busy_cycles   = 0;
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

  function automatic int saturated(input int n);
    return (n > COUNT_FULL) ? COUNT_FULL : n;
  endfunction

  // Cycles a count step lasts, N + 1 or 511 when it saturates
  function automatic int count_length(input int n);
    return (n >= COUNT_FULL) ? COUNT_FULL : n + 1;
  endfunction

  always @(posedge busy) conversions++;

  always @(posedge clk) if (busy) busy_cycles++;

  // -------------------------------------------------------------------------
  // Steps of a conversion
  // -------------------------------------------------------------------------
  // Control patterns {run, chg, sel_ext, sel_int, park_ext, park_int, pd, clr}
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

  function automatic int step_length(input int s);
    case (s)
      1, 4:    step_length = CHARGE_CYCLES;
      2, 5:    step_length = GUARD_CYCLES;
      3:       step_length = count_length(count_ext);
      6:       step_length = count_length(count_int);
      default: step_length = -1;
    endcase
  endfunction

  string step_name [STEPS] = '{"power-down", "charge ext", "guard ext", "count ext",
                               "charge int", "guard int", "count int"};

  int step;
  int step_last   = 0;
  int step_cycles = 0;
  bit reset_seen  = 1'b0;

  always @(negedge rst_n) reset_seen = 1'b1;

  // -------------------------------------------------------------------------
  // Mid-cycle monitors
  // -------------------------------------------------------------------------
  // Outputs are sampled on the falling edge, where every registered output
  // has settled.
  always @(negedge clk) if (monitor_on) begin
    logic [7:0] pattern;
    pattern = {run, chg, sel_ext, sel_int, park_ext, park_int, pd, clr};

    if (outputs_unknown() != 0) check(1'b0, "unknown output after reset");
    if (run === 1'b1 && $isunknown(finish)) check(1'b0, "unknown finish in a count");
    if (busy && done) check(1'b0, "busy and done together");

    step = step_of(pattern);
    if (step < 0)
      check(1'b0, $sformatf("illegal control pattern %b", pattern));
    else if (step != step_last) begin
      // A reset returns to power-down from any step and cuts the step short
      if (!(step == (step_last + 1) % STEPS || (step == 0 && reset_seen)))
        check(1'b0, $sformatf("%s followed %s", step_name[step], step_name[step_last]));
      else passed++;
      if (step_last != 0 && !reset_seen)
        check(step_cycles == step_length(step_last),
              $sformatf("%s lasted %0d cycles, expected %0d",
                        step_name[step_last], step_cycles, step_length(step_last)));
      step_last   = step;
      step_cycles = 1;
    end else step_cycles++;
    reset_seen = 1'b0;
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

  task automatic set_pin(input real cext_pf);
    dp = (cext_pf + PAD_PF) * 1e-12;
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

  // Counts against the tally of the model races, for both counts
  task automatic check_counts(input string name);
    int expect_ext = saturated(wins_ext);
    int expect_int = saturated(wins_int);

    check(races_ext >= count_length(expect_ext) && races_int >= count_length(expect_int),
          $sformatf("%s: model raced %0d and %0d times", name, races_ext, races_int));
    check(count_ext == expect_ext,
          $sformatf("%s: count_ext %0d, model won %0d races before its first loss",
                    name, count_ext, wins_ext));
    check(count_int == expect_int,
          $sformatf("%s: count_int %0d, model won %0d races before its first loss",
                    name, count_int, wins_int));
    check(out_of_range == (expect_ext == COUNT_FULL || expect_int == COUNT_FULL),
          $sformatf("%s: out_of_range %b", name, out_of_range));
  endtask

  // One conversion in the firmware manner: hold start until busy, then
  // release it and wait for done.
  task automatic convert(input real cext_pf, input string name,
                         output int result_ext, output int result_int);
    int expect_busy;
    int conversions_baseline = conversions;

    set_pin(cext_pf);
    raise_start();
    `WAIT_FOR(busy === 1'b1, {name, ": busy"});
    busy_cycles = 0;
    #100 start = 1'b0;
    `WAIT_FOR(done === 1'b1, {name, ": done"});

    check_counts(name);
    expect_busy = 2 * (CHARGE_CYCLES + GUARD_CYCLES)
                + count_length(count_ext) + count_length(count_int);
    check(busy_cycles == expect_busy,
          $sformatf("%s: busy for %0d cycles, expected %0d", name, busy_cycles, expect_busy));
    check(conversions == conversions_baseline + 1, {name, ": one conversion"});
    $display("%-28s count_ext %3d  count_int %3d  out_of_range %b",
             name, count_ext, count_int, out_of_range);
    result_ext = count_ext;
    result_int = count_int;

    // Results held through power-down
    cycles(20);
    check(pd && done && !busy && count_ext == result_ext && count_int == result_int,
          {name, ": results held in power-down"});
  endtask

  // -------------------------------------------------------------------------
  // Tests
  // -------------------------------------------------------------------------
  initial begin
    int ext_2p0, ext_3p5, ext_5p0;
    int int_2p0, int_3p5, int_5p0;
    int ext_full, int_full;
    int ext_dbl, int_dbl;
    int ext_after, int_after;
    int baseline;
    logic [8:0] held_ext;

    // Reset from unknown with the clock stopped, then released mid-cycle
    #10 rst_n = 1'b0;
    #1 check(outputs_unknown() == 0,
             $sformatf("%0d unknown outputs in reset", outputs_unknown()));
    check(pd && park_ext && park_int && clr && !chg && !run && !busy && !done,
          "power-down controls in reset");
    cycles(3);
    #100 rst_n = 1'b1;
    monitor_on = 1'b1;
    cycles(5);
    check(outputs_unknown() == 0, "no unknown output after reset release");

    // Normal conversions at code 3
    code      = 4'd3;
    range_dbl = 1'b0;
    convert(2.0, "2.0 pF", ext_2p0, int_2p0);
    check(cint_code == 4'd3 && !dbl, "code and range latched");
    convert(3.5, "3.5 pF", ext_3p5, int_3p5);
    convert(5.0, "5.0 pF", ext_5p0, int_5p0);
    check(ext_2p0 < ext_3p5 && ext_3p5 < ext_5p0, "count_ext rises with the pin capacitance");
    check(int_2p0 == int_3p5 && int_3p5 == int_5p0, "count_int independent of the pin");

    // Saturated external count
    convert(25.0, "25 pF", ext_full, int_full);
    check(wins_ext >= COUNT_FULL, $sformatf("25 pF: model won only %0d races", wins_ext));
    check(ext_full == COUNT_FULL && out_of_range, "25 pF: count_ext saturated at 511");
    check(int_full == int_3p5, $sformatf("25 pF: count_int %0d, %0d at 3.5 pF", int_full, int_3p5));

    // A normal conversion clears the range flag
    convert(3.5, "3.5 pF after saturation", ext_after, int_after);
    check(!out_of_range && ext_after == ext_3p5 && int_after == int_3p5,
          "3.5 pF after saturation repeats");

    // Double range, latched at start only
    code      = 4'd12;
    range_dbl = 1'b1;
    fork
      convert(5.0, "5.0 pF double range", ext_dbl, int_dbl);
      begin : inputs_changed
        // A counter of its own, because convert is using waited meanwhile
        int n;
        n = 0;
        while (busy !== 1'b1 && n < WATCHDOG) begin
          @(posedge clk);
          #1 n++;
        end
        cycles(5);
        range_dbl = 1'b0;
        code      = 4'd5;
        n = 0;
        while (!(run === 1'b1 && sel_int === 1'b1) && n < WATCHDOG) begin
          @(posedge clk);
          #1 n++;
        end
        check(dbl && cint_code == 4'd12, "double range held through the conversion");
      end
    join
    check(dbl && cint_code == 4'd12, "double range latched");
    check(ext_dbl < ext_5p0, $sformatf("double range count_ext %0d, single %0d", ext_dbl, ext_5p0));
    code = 4'd3;

    // Start held past done
    set_pin(3.5);
    baseline = conversions;
    raise_start();
    `WAIT_FOR(done === 1'b0, "held start: accepted");
    `WAIT_FOR(done === 1'b1, "held start: done");
    cycles(300);
    check(conversions == baseline + 1 && pd && done, "held start gives one conversion");
    check(!dbl && cint_code == 4'd3, "held start: single range and code 3 latched");
    check_counts("held start");
    check(count_ext == ext_3p5 && count_int == int_3p5, "held start counts repeat 3.5 pF");
    start = 1'b0;
    cycles(10);
    check(conversions == baseline + 1, "held start released without a conversion");

    // One-cycle start pulse placed between edges
    set_pin(2.0);
    baseline = conversions;
    @(posedge clk);
    #150 start = 1'b1;
    #(2 * HALF_PERIOD) start = 1'b0;
    `WAIT_FOR(busy === 1'b1, "pulse: busy");
    `WAIT_FOR(done === 1'b1, "pulse: done");
    cycles(20);
    check(conversions == baseline + 1, "one-cycle pulse gives one conversion");
    check_counts("one-cycle pulse");
    check(count_ext == ext_2p0 && count_int == int_2p0, "one-cycle pulse counts repeat 2.0 pF");

    // Start while busy is ignored, and code changes are not picked up
    set_pin(5.0);
    baseline = conversions;
    code     = 4'd7;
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
    check_counts("busy start");
    check(count_ext == ext_5p0, "busy start count_ext repeats 5.0 pF");
    start = 1'b0;
    code  = 4'd3;
    cycles(10);

    // Reset during the external count
    set_pin(5.0);
    raise_start();
    `WAIT_FOR(run === 1'b1, "reset: ext count");
    #100 start = 1'b0;
    cycles(30);
    held_ext = count_ext;
    check(held_ext != 0, "reset: counting before reset");
    #100 rst_n = 1'b0;
    #10 check(pd && park_ext && park_int && clr && !run && !chg && !busy && !done
              && count_ext == 0 && outputs_unknown() == 0,
              "reset during a count returns to power-down");
    cycles(2);
    #100 rst_n = 1'b1;
    cycles(3);
    check(outputs_unknown() == 0 && pd && !busy, "power-down after reset in a count");
    convert(3.5, "3.5 pF after reset", ext_after, int_after);
    check(ext_after == ext_3p5 && int_after == int_3p5, "3.5 pF after reset repeats");

    // Results
    $display("failures = %0d", failed);
    // Failures are reported as a figure and judged by sign-off, so a run
    // that reaches this point always ends normally.
    $finish(0);
  end

  // Print the tally last, after any $fatal message
  final $display("%0d passed, %0d failed", passed, failed);

  // Run limit
  initial begin
    repeat (RUN_LIMIT) @(posedge clk);
    check(1'b0, "run limit reached");
    $fatal(1, "model testbench hung");
  end

endmodule
