`timescale 1ns/1ps
// model_access testbench: the transistors' read sequence on the model (vectors.txt from benches/model_access.py)
`include "model_params.svh"

module model_access_tb;
  localparam real HALF_NS = 10.0;

  logic clk = 0, we = 0, en = 0, sleep = 0;
  logic [3:0] a = 0;
  logic [15:0] d = 0;
  wire [15:0] q;
  realtime t_measure, t_last;
  int slots, presets, kind, addr, data, expect_word, fd, status;
  int errors = 0;

  // retention is not exercised: RET low, VDDR at the corner's value for the retention power
  lw_rf16x16_model #(`LW_MODEL_PARAMS) dut (.CLK(clk), .A(a), .WE(we), .EN(en), .D(d),
                                          .SLEEP(sleep), .RET(1'b0), .VDDR(`LW_MODEL_VDDR), .Q(q));

  // last Q change in the measured read's cycle
  always @(q) if ($realtime >= t_measure && $realtime < t_measure + 2 * HALF_NS) t_last = $realtime;

  initial begin
    t_measure = 1.0e9;
    fd = $fopen("vectors.txt", "r");
    if (fd == 0) begin
      $display("ERROR: no vectors.txt");
      $finish;
    end
    status = $fscanf(fd, "%d %f %d %d\n", slots, t_measure, expect_word, presets);
    if (status != 4) errors++;
    // words the deck presets by .ic
    for (int i = 0; i < presets; i++) begin
      status = $fscanf(fd, "%d %d\n", addr, data);
      if (status != 2) errors++;
      dut.mem[addr] = data;
    end
    for (int i = 0; i < slots; i++) begin
      status = $fscanf(fd, "%d %d %d\n", kind, addr, data);
      if (status != 3) errors++;
      a = addr;
      d = data;
      en = (kind != 0);
      we = (kind == 2);
      #(HALF_NS) clk = 1;
      #(HALF_NS) clk = 0;
    end
    $fclose(fd);
    if (q !== expect_word[15:0]) begin
      $display("ERROR: Q %h after the measured read, expected %h", q, expect_word[15:0]);
      errors++;
    end
    if (errors) $display("ERROR: %0d errors", errors);
    else begin
      $display("t_model_ns = %.6f", t_last - t_measure);
      $display("t_wake_model_ns = %.6f", dut.T_WAKE_NS);
      $display("i_standby_model_na = %.6f", dut.I_STANDBY_VDD_NA);
      $display("e_read_model_pj = %.6f", dut.e_read_pj(expect_word[15:0]));
      $display("t_ret_exit_model_ns = %.6f", dut.T_RET_EXIT_NS);
      $display("i_ret_vdd_model_na = %.6f", dut.I_RETENTION_VDD_NA);
      $display("i_ret_vddr_model_na = %.6f", dut.I_RETENTION_VDDR_NA);
      $display("p_ret_model_nw = %.6f", dut.p_retention_nw());
    end
    $finish;
  end
endmodule
