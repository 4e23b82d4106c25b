// lw_seq, the sleep-and-wake sequencer of lw_rf16x16, passes one access a cycle from the PMIC's
// register port to the macro and puts the macro in standby while sleep_req is asserted and no
// request waits. The macro's pins are registered on CLK falling: a request present at a falling
// edge is placed on them there, dropping SLEEP if the macro sleeps, and the next rising edge both
// accepts and issues it. SLEEP rises at a falling edge only after a cycle issued with EN = 0, and
// read data is taken from Q at the rising edge after the issuing one. While ret_req is asserted
// and the macro has slept for a cycle, RET puts the array on its retention supply; it falls at
// the edge that drops SLEEP, or earlier when ret_req falls.

`timescale 1ns/1ps

module lw_seq (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        sleep_req,
  input  logic        ret_req,
  input  logic        req_valid,
  input  logic        req_we,
  input  logic [3:0]  req_addr,
  input  logic [15:0] req_wdata,
  output logic        req_ready,
  output logic        rsp_valid,
  output logic [15:0] rsp_rdata,
  output logic        SLEEP,
  output logic        RET,
  output logic        EN,
  output logic        WE,
  output logic [3:0]  A,
  output logic [15:0] D,
  input  logic [15:0] Q
);

  logic read_issued;

  // Macro pins, launched on CLK falling
  // rst_n is sampled like the requests, and a reset enters standby the way sleep_req does: EN falls
  // first and SLEEP rises one edge later, so an access under way completes and the array keeps its
  // data. rst_n must therefore stay low for two cycles. A reset leaves retention for standby.
  // RET follows SLEEP's value before the edge, so it rises a cycle after SLEEP at the earliest.
  always_ff @(negedge clk) begin
    if (!rst_n) begin
      req_ready <= 1'b0;
      EN        <= 1'b0;
      WE        <= 1'b0;
      A         <= '0;
      D         <= '0;
      RET       <= 1'b0;
      if (!EN)
        SLEEP <= 1'b1;
    end else begin
      req_ready <= 1'b1;
      EN        <= req_valid;
      RET       <= ret_req && SLEEP && !req_valid;
      if (req_valid) begin
        SLEEP <= 1'b0;
        WE    <= req_we;
        A     <= req_addr;
        D     <= req_wdata;
      end else if (sleep_req && !EN) begin
        SLEEP <= 1'b1;
      end
    end
  end

  // Read data, taken where the Q latch closes
  always_ff @(posedge clk) begin
    if (!rst_n) begin
      read_issued <= 1'b0;
      rsp_valid   <= 1'b0;
      rsp_rdata   <= '0;
    end else begin
      read_issued <= EN && !WE;
      rsp_valid   <= read_issued;
      if (read_issued)
        rsp_rdata <= Q;
    end
  end

endmodule
