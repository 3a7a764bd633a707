// ---------------------------------------------------------------------------
// filtamp_analog_model.sv    Timed real-number model of filtamp_analog
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

// The analog pins carry reals: avdd and vlow_in are voltages, and dp
// carries the capacitance on the pin in farads (sensor and pad), since the
// model has no network to solve. A leakage resistor on the pin is set with
// +rleak=OHMS. Every other figure comes from the parameter file named by
// +params=FILE, written by the model bench from the block benches of one
// corner, one "name = value" a line in SI units.
module filtamp_analog_model (
    input  real  avdd,
    input  real  vss,
    input  real  vlow_in,
    input  real  dp,
    input  logic clk,
    input  logic run,
    input  logic chg,
    input  logic sel_ext,
    input  logic sel_int,
    input  logic park_ext,
    input  logic park_int,
    input  logic pd,
    input  logic dbl,
    input  logic clr,
    input  logic code0,
    input  logic code1,
    input  logic code2,
    input  logic code3,
    output logic finish
);

  // -------------------------------------------------------------------------
  // Parameters of the corner
  // -------------------------------------------------------------------------
  localparam int LEVELS = 5;

  real q_level [LEVELS];  // charge per cycle, rail leakage over the period included
  real v_level [LEVELS];  // at these rail levels, falling from the supply
  real dbl_ratio;       // double range charge over single range charge
  // The rail capacitances beside the pin and the array can come out a little
  // negative in a mismatch sample, whose charge per cycle is read on other
  // cores than its rail drop, so only the whole rail must be positive.
  real c_common_ext;    // rail capacitance of the external count beside the pin
  real c_common_int;    // rail capacitance of the internal count beside the array
  real c_int_base;      // array at code 0, pad twin included
  real c_group [4];     // array groups of 1, 2, 4 and 8 units
  real offset;          // decision level above V_low, rail of infinite capacitance
  real sag_c;           // its part in 1/C
  real droop;           // V_low droop while counting
  real tau_filter;      // V_low filter time constant
  real delay;           // launch to finish
  real rleak;           // pin leakage resistor, 0 for none

  localparam real PERIOD = 590e-9;   // s, the clock the charge per cycle was taken at

  string params_file;
  int    missing;

  task automatic load(input string path);
    int    fd;
    int    found;
    string line;
    string name;
    real   value;
    int    level;

    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "model parameter file %s can't be read", path);
    while (!$feof(fd)) begin
      line = "";
      found = $fgets(line, fd);
      if (found == 0 || line.len() < 2 || line[0] == "#") continue;
      if ($sscanf(line, "%s = %f", name, value) != 2)
        $fatal(1, "unreadable line in %s: %s", path, line);
      if ($sscanf(name, "q_level%d", level) == 1 && level >= 0 && level < LEVELS)
        q_level[level] = value;
      else if ($sscanf(name, "v_level%d", level) == 1 && level >= 0 && level < LEVELS)
        v_level[level] = value;
      else if (name == "dbl_ratio")     dbl_ratio = value;
      else if (name == "c_common_ext")  c_common_ext = value;
      else if (name == "c_common_int")  c_common_int = value;
      else if (name == "c_int_base")    c_int_base = value;
      else if (name == "c_group0")      c_group[0] = value;
      else if (name == "c_group1")      c_group[1] = value;
      else if (name == "c_group2")      c_group[2] = value;
      else if (name == "c_group3")      c_group[3] = value;
      else if (name == "offset")        offset = value;
      else if (name == "sag_c")         sag_c = value;
      else if (name == "droop")         droop = value;
      else if (name == "tau_filter")    tau_filter = value;
      else if (name == "delay")         delay = value;
      else $fatal(1, "unknown model parameter %s in %s", name, path);
    end
    $fclose(fd);
  endtask

  initial begin
    foreach (q_level[level]) begin
      q_level[level] = -1.0;
      v_level[level] = -1.0;
    end
    dbl_ratio = -1.0;
    c_common_ext = -1.0; c_common_int = -1.0; c_int_base = -1.0;
    foreach (c_group[group]) c_group[group] = -1.0;
    offset = 1e9; sag_c = 1e9; droop = -1.0; tau_filter = -1.0; delay = -1.0;
    if (!$value$plusargs("params=%s", params_file)) params_file = "model.params";
    if (!$value$plusargs("rleak=%f", rleak)) rleak = 0.0;
    load(params_file);

    missing = (dbl_ratio <= 0)
            + (c_common_ext < -1e-12) + (c_common_int < -1e-12) + (c_int_base <= 0)
            + (c_group[0] <= 0) + (c_group[1] <= 0) + (c_group[2] <= 0) + (c_group[3] <= 0)
            + (offset == 1e9) + (sag_c == 1e9) + (droop < 0) + (tau_filter <= 0)
            + (delay < 0) + (rleak < 0);
    foreach (q_level[level])
      missing += (q_level[level] <= 0) + (v_level[level] <= 0)
               + (level > 0 && v_level[level] >= v_level[level > 0 ? level - 1 : 0]);
    if (missing != 0) $fatal(1, "%0d model parameters missing or out of range in %s", missing, params_file);
  end

  // -------------------------------------------------------------------------
  // Equations
  // -------------------------------------------------------------------------
  // Charge per cycle taken from the sense rail, linear between the levels
  // of the charge bench and along the end segments beyond them
  function automatic real charge(input real v);
    int segment;
    segment = 0;
    while (segment < LEVELS - 2 && v < v_level[segment + 1]) segment++;
    charge = q_level[segment + 1] + (q_level[segment] - q_level[segment + 1])
           * (v - v_level[segment + 1]) / (v_level[segment] - v_level[segment + 1]);
  endfunction

  function automatic real c_array(input logic [3:0] code);
    c_array = c_int_base;
    for (int group = 0; group < 4; group++)
      if (code[group]) c_array = c_array + c_group[group];
  endfunction

  // Rail level under which the sense chain loses the race, arbiter offset
  // included. The reference rail sags during a race far more than a large
  // sense rail does, so the level lies below V_low and moves with 1/C of the
  // counted rail.
  function automatic real decision(input real v_low, input real c_rail);
    decision = v_low + offset + sag_c / c_rail;
  endfunction

  // -------------------------------------------------------------------------
  // State
  // -------------------------------------------------------------------------
  real  v_ext;          // dp and the rail in the external count
  real  v_int;          // ci and the rail in the internal count
  real  v_low;          // V_low behind its filter
  real  t_last;         // time of the last V_low update, s
  real  c_rail;
  real  v_rail;
  real  q_cycle;
  logic won;
  logic launch;
  logic [3:0] code;

  assign code   = {code3, code2, code1, code0};
  assign launch = clk && run;

  initial begin
    v_ext  = 0.0;
    v_int  = 0.0;
    v_low  = 0.0;
    t_last = 0.0;
    finish = 1'b1;
  end

  // V_low follows vlow_in through the filter, less the droop while counting
  task automatic follow_filter();
    real t_now;
    real target;
    t_now  = $realtime * 1e-9;
    target = vlow_in - (run ? droop : 0.0);
    v_low  = target + (v_low - target) * $exp(-(t_now - t_last) / tau_filter);
    t_last = t_now;
  endtask

  // Pins: charged to avdd, parked at V_low
  always @(posedge clk) begin
    follow_filter();
    if (chg && sel_ext)              v_ext = avdd;
    if (chg && sel_int)              v_int = avdd;
    if (park_ext && !sel_ext)        v_ext = v_low;
    if (park_int && !sel_int)        v_int = v_low;
    if (pd) begin
      v_ext = v_low;
      v_int = v_low;
    end
  end

  // One race a launch, then the charge of the cycle leaves the rail
  always @(posedge launch) if (sel_ext != sel_int) begin
    follow_filter();
    if (sel_ext) begin
      c_rail = dp + c_common_ext;
      v_rail = v_ext;
    end else begin
      c_rail = c_array(code) + c_common_int;
      v_rail = v_int;
    end

    if (c_rail <= 0) $fatal(1, "the counted rail has %g F", c_rail);
    won     = v_rail > decision(v_low, c_rail);
    q_cycle = charge(v_rail) * (dbl ? dbl_ratio : 1.0);
    if (sel_ext && rleak > 0) q_cycle = q_cycle + v_rail * PERIOD / rleak;
    v_rail  = v_rail - q_cycle / c_rail;

    if (sel_ext) v_ext = v_rail;
    else         v_int = v_rail;
    if (!clr) finish <= #(delay * 1e9) !won;
  end

  // The capture is cleared to "won" while clr is high
  always @(clr) if (clr) finish <= #5 1'b0;

endmodule
