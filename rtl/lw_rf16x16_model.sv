`timescale 1ns/1ps
// Real-number model of lw_rf16x16, the lazywake-regfile macro (16 words x 16 bits).
// An access starts at CLK rising when EN = 1 and SLEEP = 0, or at SLEEP falling within 0.5 ns of
// that edge. A read makes Q unknown from the Q latch opening (WLEN rising) to the access time, which
// is the sum of the block terms below; Q holds otherwise, through sleep too. Any access or SLEEP edge
// that breaks the SLEEP contract drives Q to X. The defaults are the tt figures of the
// model_access bench; that bench passes each corner's own figures.
module lw_rf16x16_model #(
  parameter real VDD_V = 1.2,
  // read path
  parameter real T_CTRL_NS = 0.9751,     // CLK rising to WLEN
  parameter real T_DEC_NS = 0.2018,      // WLEN to the far RWL
  parameter real C_RBL_FF = 18.61,       // RBL: wire, cell drains, precharge, keeper and sense
  parameter real V_TRIP_V = 0.8346,      // sense trip on RBL
  parameter real I_READ_UA = 42.96,      // read stack less keeper, RBL from VDD to the trip
  parameter real T_SENSE_NS = 0.2534,    // RBL at the trip to SO
  parameter real T_OUT_NS = 0.1506,      // SO to Q into 20 fF, through the latch
  // wake
  parameter real T_RAIL_NS = 0.1364,     // CLK to far RWL later when SLEEP falls at the edge
  // standby, from each block's leakage asleep
  parameter real I_CELL_NA = 0.05129,
  parameter real I_COLREAD_NA = 0.2022,
  parameter real I_COLWRITE_NA = 0.2381,
  parameter real I_CTRL_NA = 4.662,
  parameter real I_DECODER_NA = 2.454,   // decoder on its sleep switches
  // energy, as switched capacitance
  parameter real C_READ_FF = 666.8,      // control, decoder, word line and column circuits in a read
  parameter real C_IDLE_FF = 668.0,      // an idle cycle (EN = 0): clock, pulse and WLEN
  parameter real C_Q_FF = 20.0           // load on each Q
) (
  input  wire        CLK,
  input  wire [3:0]  A,
  input  wire        WE,
  input  wire        EN,
  input  wire [15:0] D,
  input  wire        SLEEP,
  output wire [15:0] Q
);

  // block terms
  localparam real T_RBL_NS = C_RBL_FF * (VDD_V - V_TRIP_V) / I_READ_UA;  // fF V / uA = ns
  localparam real T_ACCESS_NS = T_CTRL_NS + T_DEC_NS + T_RBL_NS + T_SENSE_NS + T_OUT_NS;
  localparam real T_WAKE_NS = T_ACCESS_NS + T_RAIL_NS;
  localparam real I_STANDBY_NA = 256 * I_CELL_NA + 16 * (I_COLREAD_NA + I_COLWRITE_NA)
                                 + I_CTRL_NA + I_DECODER_NA;
  localparam real E_IDLE_PJ = C_IDLE_FF * VDD_V * VDD_V * 1.0e-3;
  localparam real WAKE_WINDOW_NS = 0.5;

  logic [15:0] mem [16];
  logic [15:0] q = 'x;
  realtime t_rise = -1.0e9;
  realtime t_sleep_fall = -1.0e9;
  bit pending_wake;
  bit issued_en;
  int unsigned generation;
  real energy_pj = 0.0;          // reads and idle cycles so far; writes are not modelled

  // each one read discharges its RBL, and its Q rises again after the latch opens on SO = 0
  function automatic real e_read_pj(input logic [15:0] word);
    return (C_READ_FF + $countones(word) * (C_RBL_FF + C_Q_FF)) * VDD_V * VDD_V * 1.0e-3;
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

  task automatic break_contract(input string why);
    generation++;
    q = 'x;
    $display("%t lw_rf16x16_model: SLEEP contract broken (%s), Q unknown", $realtime, why);
  endtask

  // called at the issuing edge: CLK rising, or SLEEP falling in the wake window
  task automatic issue();
    real late_ns;
    realtime t_issue = $realtime;
    issued_en = (EN === 1'b1);
    if (EN === 1'b0) begin
      energy_pj += E_IDLE_PJ;
    end else if (EN !== 1'b1 || WE === 1'bx || WE === 1'bz || $isunknown(A)) begin
      generation++;
      q = 'x;
      for (int w = 0; w < 16; w++) mem[w] = 'x;
    end else if (WE) begin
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
    t_rise = $realtime;
    issued_en = 1'b0;
    pending_wake = 1'b0;
    if (SLEEP === 1'b0) issue();
    else if (SLEEP === 1'b1) pending_wake = 1'b1;
    else break_contract("SLEEP unknown at CLK rising");
  end

  // SLEEP contract
  // SLEEP may fall in the same time step as CLK rises: #0 lets the CLK block run first
  always @(negedge SLEEP) begin
    t_sleep_fall = $realtime;
    #0;
    if (CLK === 1'b1) begin
      if ($realtime - t_rise > WAKE_WINDOW_NS)
        break_contract("SLEEP fell in the high phase after the wake window");
      else if (pending_wake)
        issue();
    end
    pending_wake = 1'b0;
  end

  always @(posedge SLEEP) begin
    if (CLK !== 1'b0) break_contract("SLEEP rose with CLK high");
    else if (issued_en) break_contract("SLEEP rose in a cycle issued with EN = 1");
  end

endmodule
