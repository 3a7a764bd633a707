// ---------------------------------------------------------------------------
// filtamp_seq.sv    Conversion sequencer and counters
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

// Keep the port order in step with the seq_cosim harness. The ivlng bridge
// maps one input and one output vector by declaration order, MSB first.
module filtamp_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic [3:0] code,
    input  logic       range_dbl,
    input  logic       finish,
    output logic       run,
    output logic       chg,
    output logic       sel_ext,
    output logic       sel_int,
    output logic       park_ext,
    output logic       park_int,
    output logic       pd,
    output logic       dbl,
    output logic       clr,
    output logic [3:0] cint_code,
    output logic       done,
    output logic       busy,
    output logic       out_of_range,
    output logic [8:0] count_ext,
    output logic [8:0] count_int
);

  // -------------------------------------------------------------------------
  // Constants and state
  // -------------------------------------------------------------------------
  localparam logic [5:0] CHARGE_LAST = 6'd33;     // 34 cycles, 20.06 us
  localparam logic [8:0] COUNT_LAST  = 9'd510;    // next win saturates at 511

  // A guard cycle with the charge gate off and no launch separates each
  // charge from its count, so the first race never overlaps the charge
  // gate turning off.

  typedef enum logic [2:0] {
    POWER_DOWN = 3'd0,
    CHARGE_EXT = 3'd1,
    COUNT_EXT  = 3'd2,
    CHARGE_INT = 3'd3,
    COUNT_INT  = 3'd4,
    GUARD_EXT  = 3'd5,
    GUARD_INT  = 3'd6
  } state_t;

  state_t     state;
  state_t     state_next;
  logic [5:0] timer;
  logic       start_meta;
  logic       start_sync;
  logic       start_last;
  logic       accept;
  logic       ext_win;
  logic       int_win;
  logic       ext_stop;
  logic       int_stop;

  // -------------------------------------------------------------------------
  // Analog controls per state
  // -------------------------------------------------------------------------
  // Yosys's default reader takes no return inside a function, so the result
  // is assigned to the function name.
  function automatic logic [7:0] controls(input state_t s);
    case (s)
      //                     run chg sel_ext sel_int park_ext park_int pd clr
      CHARGE_EXT: controls = 8'b0___1___1_______0_______0________1________0__1;
      GUARD_EXT:  controls = 8'b0___0___1_______0_______0________1________0__1;
      COUNT_EXT:  controls = 8'b1___0___1_______0_______0________1________0__0;
      CHARGE_INT: controls = 8'b0___1___0_______1_______1________0________0__1;
      GUARD_INT:  controls = 8'b0___0___0_______1_______1________0________0__1;
      COUNT_INT:  controls = 8'b1___0___0_______1_______1________0________0__0;
      default:    controls = 8'b0___0___0_______0_______1________1________1__1;
    endcase
  endfunction

  // -------------------------------------------------------------------------
  // Start edge
  // -------------------------------------------------------------------------
  assign accept = start_sync && !start_last && (state == POWER_DOWN);

  // -------------------------------------------------------------------------
  // Race results
  // -------------------------------------------------------------------------
  // finish is launched by this clock and settles within the cycle, so it is
  // sampled without a synchroniser. In a count state each sample is the race
  // launched one edge earlier, so the sample on the entry edge is never used.
  assign ext_win  = (state == COUNT_EXT) && !finish;
  assign int_win  = (state == COUNT_INT) && !finish;
  assign ext_stop = finish || (count_ext == COUNT_LAST);
  assign int_stop = finish || (count_int == COUNT_LAST);

  // -------------------------------------------------------------------------
  // Next state
  // -------------------------------------------------------------------------
  always_comb begin
    state_next = state;
    case (state)
      POWER_DOWN: if (accept)               state_next = CHARGE_EXT;
      CHARGE_EXT: if (timer == CHARGE_LAST) state_next = GUARD_EXT;
      GUARD_EXT:                            state_next = COUNT_EXT;
      COUNT_EXT:  if (ext_stop)             state_next = CHARGE_INT;
      CHARGE_INT: if (timer == CHARGE_LAST) state_next = GUARD_INT;
      GUARD_INT:                            state_next = COUNT_INT;
      COUNT_INT:  if (int_stop)             state_next = POWER_DOWN;
      default:                              state_next = POWER_DOWN;
    endcase
  end

  // -------------------------------------------------------------------------
  // Registers
  // -------------------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= POWER_DOWN;
      timer        <= '0;
      start_meta   <= 1'b0;
      start_sync   <= 1'b0;
      start_last   <= 1'b0;
      {run, chg, sel_ext, sel_int, park_ext, park_int, pd, clr} <= controls(POWER_DOWN);
      dbl          <= 1'b0;
      cint_code    <= '0;
      done         <= 1'b0;
      busy         <= 1'b0;
      out_of_range <= 1'b0;
      count_ext    <= '0;
      count_int    <= '0;
    end else begin
      start_meta <= start;
      start_sync <= start_meta;
      start_last <= start_sync;

      state <= state_next;
      {run, chg, sel_ext, sel_int, park_ext, park_int, pd, clr} <= controls(state_next);

      if (state_next != state) timer <= '0;
      else                     timer <= timer + 6'd1;

      // code and range_dbl are held by firmware before start is raised, so
      // they are latched here without their own synchronisers.
      if (accept) begin
        cint_code    <= code;
        dbl          <= range_dbl;
        busy         <= 1'b1;
        done         <= 1'b0;
        out_of_range <= 1'b0;
        count_ext    <= '0;
        count_int    <= '0;
      end

      // Counting
      if (ext_win) count_ext <= count_ext + 9'd1;
      if (int_win) count_int <= count_int + 9'd1;
      if ((ext_win && count_ext == COUNT_LAST) || (int_win && count_int == COUNT_LAST))
        out_of_range <= 1'b1;

      // End of conversion
      if (state == COUNT_INT && state_next == POWER_DOWN) begin
        busy <= 1'b0;
        done <= 1'b1;
      end
    end
  end

endmodule
