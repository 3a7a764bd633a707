// ---------------------------------------------------------------------------
// filtamp_model_run.sv    One conversion of the sequencer and model
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

// Plusargs: +params=FILE +cext_pf=C +cpad_pf=C +code=N +dbl=0|1 +vdd=V
// +vlow=V +rleak=OHMS. Prints count_ext, count_int, out_of_range and
// conversion_us, or fails.
module filtamp_model_run;

  localparam real HALF_PERIOD = 295.0;     // 1.695 MHz
  localparam int  WATCHDOG    = 2000;      // cycles, longer than any conversion

  logic       clk   = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic [3:0] code;
  logic       range_dbl;
  logic       finish;
  logic       run, chg, sel_ext, sel_int, park_ext, park_int, pd, dbl, clr;
  logic [3:0] cint_code;
  logic       done, busy, out_of_range;
  logic [8:0] count_ext, count_int;

  real avdd;
  real vlow_in;
  real dp;
  real cext_pf;
  real cpad_pf;
  real t_start;
  int  code_arg;
  int  dbl_arg;
  int  cycles;

  always #(HALF_PERIOD) clk = ~clk;

  filtamp_seq seq (.*);

  filtamp_analog_model analog (
      .avdd(avdd), .vss(0.0), .vlow_in(vlow_in), .dp(dp),
      .clk(clk), .run(run), .chg(chg), .sel_ext(sel_ext), .sel_int(sel_int),
      .park_ext(park_ext), .park_int(park_int), .pd(pd), .dbl(dbl), .clr(clr),
      .code0(cint_code[0]), .code1(cint_code[1]), .code2(cint_code[2]), .code3(cint_code[3]),
      .finish(finish));

  initial begin
    if (!$value$plusargs("cext_pf=%f", cext_pf)) $fatal(1, "+cext_pf is missing");
    if (!$value$plusargs("cpad_pf=%f", cpad_pf)) cpad_pf = 0.3;
    if (!$value$plusargs("code=%d", code_arg))   $fatal(1, "+code is missing");
    if (!$value$plusargs("dbl=%d", dbl_arg))     dbl_arg = 0;
    if (!$value$plusargs("vdd=%f", avdd))        $fatal(1, "+vdd is missing");
    if (!$value$plusargs("vlow=%f", vlow_in))    vlow_in = 0.75;
    if (code_arg < 0 || code_arg > 15) $fatal(1, "code %0d is out of range", code_arg);
    if (cext_pf <= 0 || cpad_pf < 0)   $fatal(1, "capacitance out of range");
    code      = code_arg[3:0];
    range_dbl = dbl_arg != 0;
    dp        = (cext_pf + cpad_pf) * 1e-12;

    // reset, then one conversion in the firmware manner
    repeat (3) @(posedge clk);
    #100 rst_n = 1'b1;
    repeat (30) @(posedge clk);
    #100 start = 1'b1;
    cycles = 0;
    while (busy !== 1'b1 && cycles < WATCHDOG) begin
      @(posedge clk);
      cycles++;
    end
    if (busy !== 1'b1) $fatal(1, "the conversion did not start");
    t_start = $realtime;
    #100 start = 1'b0;
    cycles = 0;
    while (done !== 1'b1 && cycles < WATCHDOG) begin
      @(posedge clk);
      cycles++;
    end
    if (done !== 1'b1) $fatal(1, "the conversion did not end");

    $display("count_ext = %0d", count_ext);
    $display("count_int = %0d", count_int);
    $display("out_of_range = %0d", out_of_range);
    $display("conversion_us = %.3f", ($realtime - t_start) * 1e-3);
    $finish(0);
  end

endmodule
