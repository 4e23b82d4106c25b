`timescale 1ns/1ps
// Real-number model of lw_rf16x16, the lazywake-regfile macro (16 words x 16 bits).
// An access starts at CLK rising when EN = 1 and SLEEP = 0, or at SLEEP falling within 0.5 ns of
// that edge, and a read's Q comes at the sum of the block terms below. A break of the SLEEP or RET
// contract drives Q to X and makes unknown every word that the break can write. The defaults are
// the tt figures of the model_access bench, which passes each corner's own.
module lw_rf16x16_model #(
  parameter real VDD_V = 1.2,
  parameter real T_CLK_NS = 20.0,        // the fixed 50 MHz clock
  // read path
  parameter real T_CTRL_NS = 1.152,      // CLK rising to WLEN
  parameter real T_DEC_NS = 0.2134,      // WLEN to the far RWL
  parameter real C_RBL_FF = 21.16,       // RBL: wire, cell drains, precharge, keeper and sense
  parameter real V_TRIP_V = 0.8346,      // sense trip on RBL
  parameter real I_READ_UA = 58.37,      // read stack less keeper, RBL from VDD to the trip
  parameter real T_SENSE_NS = 0.2186,    // RBL at the trip to SO
  parameter real T_OUT_NS = 0.1467,      // SO to Q into 20 fF, through the latch
  // wake
  parameter real T_RAIL_NS = 0.1369,     // CLK to far RWL later when SLEEP falls at the edge
  // standby, from each block's leakage asleep, all drawn from VDD
  parameter real I_CELL_NA = 0.05626,
  parameter real I_COLREAD_NA = 0.2022,
  parameter real I_COLWRITE_NA = 0.2381,
  parameter real I_CTRL_NA = 4.750,
  parameter real I_DECODER_NA = 2.454,   // decoder on its sleep switches
  // retention
  parameter real T_RET_EXIT_NS = 0.7864,     // RET falling to VVDDc and the cells within 5 % of VDD
  parameter real I_CELL_RET_NA = 0.01246,    // one cell on VDDR, drawn from VDDR
  parameter real I_BULK_RET_NA = 0.004624,   // that cell's PMOS bulk and read port (RBL at VDD), from VDD
  parameter real I_HEADER_RET_NA = 0.02625,  // a column's off header and cut clamp, from VDD into VVDDc
  parameter real VDDR_MIN_V = 0.54,
  parameter real VDDR_MAX_V = 0.66,
  // energy, as switched capacitance
  parameter real C_READ_FF = 934.7,      // a read and the cycle after it, above two idle cycles
  parameter real C_IDLE_FF = 207.2,      // an idle cycle (EN = 0): clock, pulse and WLEN
  parameter real C_Q_FF = 20.0           // load on each Q
) (
  input  wire        CLK,
  input  wire [3:0]  A,
  input  wire        WE,
  input  wire        EN,
  input  wire [15:0] D,
  input  wire        SLEEP,
  input  wire        RET,
  input  real        VDDR,
  output wire [15:0] Q
);

  // block terms
  localparam real T_RBL_NS = C_RBL_FF * (VDD_V - V_TRIP_V) / I_READ_UA;  // fF V / uA = ns
  localparam real T_ACCESS_NS = T_CTRL_NS + T_DEC_NS + T_RBL_NS + T_SENSE_NS + T_OUT_NS;
  localparam real T_WAKE_NS = T_ACCESS_NS + T_RAIL_NS;
  localparam real I_PERIPHERY_NA = 16 * (I_COLREAD_NA + I_COLWRITE_NA) + I_CTRL_NA + I_DECODER_NA;
  localparam real I_STANDBY_VDD_NA = 256 * I_CELL_NA + I_PERIPHERY_NA;
  // The off headers leak from VDD into VVDDc and on into VDDR, so VDDR draws the cells' current
  // less theirs. The two currents are never added.
  localparam real I_RETENTION_VDD_NA = I_PERIPHERY_NA + 16 * I_HEADER_RET_NA + 256 * I_BULK_RET_NA;
  localparam real I_RETENTION_VDDR_NA = 256 * I_CELL_RET_NA - 16 * I_HEADER_RET_NA;
  localparam real E_IDLE_PJ = C_IDLE_FF * VDD_V * VDD_V * 1.0e-3;
  localparam real WAKE_WINDOW_NS = 0.5;
  localparam logic [15:0] NO_WORD = '0;
  localparam logic [15:0] EVERY_WORD = '1;

  logic [15:0] mem [16];
  logic [15:0] q = 'x;
  realtime t_rise = -1.0e9;
  realtime t_sleep_rise = -1.0e9;
  realtime t_sleep_fall = -1.0e9;
  realtime t_ret_fall = -1.0e9;
  bit pending_wake;
  bit ret_exit_pending;
  bit issued_en;
  bit issued_write;
  logic [3:0] issued_addr;
  int unsigned generation;
  int unsigned breaks;           // contract breaks reported so far
  real energy_pj = 0.0;          // reads and idle cycles so far; writes are not modelled

  // a read cycle: an idle cycle, the read's own charge, and each one read, which discharges its
  // RBL and raises its Q again after the latch opens on SO = 0
  function automatic real e_read_pj(input logic [15:0] word);
    return E_IDLE_PJ + (C_READ_FF + $countones(word) * (C_RBL_FF + C_Q_FF)) * VDD_V * VDD_V * 1.0e-3;
  endfunction

  function automatic real p_retention_nw();
    return VDD_V * I_RETENTION_VDD_NA + VDDR * I_RETENTION_VDDR_NA;
  endfunction

  assign Q = q;

  initial for (int w = 0; w < 16; w++) mem[w] = 'x;

  // the read in flight: Q goes unknown as the latch opens and takes the word at the access time.
  // A contract break or an unknown access moves generation on, which drops the pending updates.
  event read_started;
  logic [15:0] read_word;
  real read_valid_ns;

  always @(read_started) begin : latch_opens
    int unsigned g;
    g = generation;
    #(T_CTRL_NS);
    if (g == generation) q = 'x;
  end

  always @(read_started) begin : data_valid
    int unsigned g;
    logic [15:0] word;
    g = generation;
    word = read_word;
    #(read_valid_ns);
    if (g == generation) q = word;
  end

  task automatic break_contract(input string why, input logic [15:0] lost);
    generation++;
    breaks++;
    q = 'x;
    for (int w = 0; w < 16; w++)
      if (lost[w]) mem[w] = 'x;
    $display("%t lw_rf16x16_model: contract broken (%s), Q unknown, %0d words unknown", $realtime,
             why, $countones(lost));
  endtask

  // the word a write issued at the last CLK rising edge may leave half written
  function automatic logic [15:0] write_in_flight();
    if (CLK === 1'b1 && issued_en && issued_write) return 16'b1 << issued_addr;
    return NO_WORD;
  endfunction

  // called at the issuing edge: CLK rising, or SLEEP falling in the wake window
  task automatic issue();
    real late_ns;
    realtime t_issue = $realtime;
    issued_en = (EN === 1'b1);
    issued_write = (WE === 1'b1);
    issued_addr = A;
    if (EN === 1'b0) begin
      energy_pj += E_IDLE_PJ;
      return;
    end
    if (EN !== 1'b1 || WE === 1'bx || WE === 1'bz || $isunknown(A)) begin
      generation++;
      q = 'x;
      for (int w = 0; w < 16; w++) mem[w] = 'x;
      return;
    end

    // array still on VDDR or not yet back at VDD
    if (RET !== 1'b0) begin
      break_contract("access with RET not 0", WE ? 16'b1 << A : NO_WORD);
      return;
    end
    if (ret_exit_pending) begin
      ret_exit_pending = 1'b0;
      if (!(t_issue - t_ret_fall >= T_RET_EXIT_NS)) begin
        break_contract("access within t_ret_exit of RET falling", WE ? 16'b1 << A : NO_WORD);
        return;
      end
    end

    if (WE) begin
      mem[A] = D;
    end else begin
      late_ns = T_RAIL_NS - (t_issue - t_sleep_fall);
      if (late_ns < 0.0) late_ns = 0.0;
      generation++;
      read_word = mem[A];
      read_valid_ns = T_ACCESS_NS + late_ns;
      -> read_started;
      energy_pj += e_read_pj(mem[A]);
    end
  endtask

  // issue
  always @(posedge CLK) begin
    if (CLK === 1'b1) begin
      t_rise = $realtime;
      issued_en = 1'b0;
      pending_wake = 1'b0;
      if (SLEEP === 1'b0) issue();
      else if (SLEEP === 1'b1) pending_wake = 1'b1;
      else break_contract("SLEEP unknown at CLK rising", EVERY_WORD);
    end
  end

  // unknown pins
  always @(CLK) if ($isunknown(CLK)) break_contract("CLK unknown", EVERY_WORD);
  always @(SLEEP) if ($isunknown(SLEEP)) break_contract("SLEEP unknown", EVERY_WORD);
  always @(RET) if ($isunknown(RET)) break_contract("RET unknown", EVERY_WORD);

  // SLEEP contract
  // SLEEP may fall in the same time step as CLK rises or RET falls: #0 lets their blocks run first
  always @(negedge SLEEP) if (SLEEP === 1'b0) begin
    t_sleep_fall = $realtime;
    #0;
    if (CLK === 1'b1) begin
      if ($realtime - t_rise > WAKE_WINDOW_NS)
        break_contract("SLEEP fell in the high phase after the wake window", EVERY_WORD);
      else if (pending_wake)
        issue();
    end
    pending_wake = 1'b0;
    if (RET === 1'b1) break_contract("SLEEP fell before RET", NO_WORD);
  end

  always @(posedge SLEEP) if (SLEEP === 1'b1) begin
    t_sleep_rise = $realtime;
    if (CLK !== 1'b0) break_contract("SLEEP rose with CLK high", write_in_flight());
    else if (issued_en) break_contract("SLEEP rose in a cycle issued with EN = 1",
                                       issued_write ? 16'b1 << issued_addr : NO_WORD);
  end

  // RET contract
  // SLEEP may rise in the same time step: #0 lets its block take the time first
  always @(posedge RET) if (RET === 1'b1) begin
    #0;
    if (SLEEP !== 1'b1 || CLK !== 1'b0)
      break_contract("RET rose outside sleep or with CLK high", write_in_flight());
    else if ($realtime - t_sleep_rise < T_CLK_NS)
      break_contract("RET rose less than a cycle after SLEEP", NO_WORD);
    else if (!(VDDR >= VDDR_MIN_V && VDDR <= VDDR_MAX_V))
      break_contract("RET rose with VDDR out of range", EVERY_WORD);
  end

  // a late fall was reported as SLEEP fell
  always @(negedge RET) if (RET === 1'b0) begin
    t_ret_fall = $realtime;
    ret_exit_pending = 1'b1;
    if (CLK !== 1'b0) break_contract("RET fell with CLK high", write_in_flight());
  end

  always @(VDDR)
    if (RET === 1'b1 && !(VDDR >= VDDR_MIN_V && VDDR <= VDDR_MAX_V))
      break_contract("VDDR out of range in retention", EVERY_WORD);

endmodule
