`timescale 1ns/1ps
// Contract cases of the macro's model, for tests/test_model.py: each case prints one line.
module model_contract_tb;
  logic clk = 0, we = 0, en = 0, sleep = 0;
  logic [3:0] a = 0;
  logic [15:0] d = 0;
  wire [15:0] q;
  realtime t_rise, t_change;

  lw_rf16x16_model #(.T_CTRL_NS(1.0), .T_DEC_NS(0.5), .C_RBL_FF(20.0), .V_TRIP_V(0.8),
                     .I_READ_UA(10.0), .T_SENSE_NS(0.3), .T_OUT_NS(0.2), .T_RAIL_NS(0.4))
    dut (.CLK(clk), .A(a), .WE(we), .EN(en), .D(d), .SLEEP(sleep), .Q(q));

  always @(q) t_change = $realtime;

  task automatic cycle(input logic access, input logic write, input logic [3:0] addr,
                       input logic [15:0] data);
    en = access; we = write; a = addr; d = data;
    #10 clk = 1; t_rise = $realtime;
    #10 clk = 0;
  endtask

  initial begin
    cycle(1, 1, 3, 16'h1234);
    cycle(1, 1, 4, 16'hbeef);
    cycle(1, 0, 3, 0);
    $display("read %h %.3f", q, t_change - t_rise);
    cycle(0, 0, 0, 0);
    #1 sleep = 1;
    cycle(0, 0, 0, 0);
    // wake: SLEEP falls 0.3 ns after the edge that issues the read
    en = 1; we = 0; a = 4;
    #10 clk = 1; t_rise = $realtime;
    #0.3 sleep = 0;
    #9.7 clk = 0;
    $display("wake %h %.3f", q, t_change - t_rise);
    // SLEEP rising in a cycle issued with EN = 1
    cycle(1, 0, 3, 0);
    #1 sleep = 1;
    #1 $display("rise_after_access %h", q);
    #8 sleep = 0;
    cycle(1, 0, 3, 0);
    $display("read_again %h", q);
    // SLEEP rising with CLK high
    en = 0;
    #10 clk = 1;
    #1 sleep = 1;
    #1 $display("rise_clk_high %h", q);
    #8 clk = 0;
    cycle(0, 0, 0, 0);
    // SLEEP falling 1 ns into the high phase
    en = 1; we = 0; a = 3;
    #10 clk = 1;
    #1 sleep = 0;
    #1 $display("late_fall %h", q);
    #8 clk = 0;
    cycle(1, 0, 4, 0);
    $display("read_after %h", q);
    // the latch opens at T_CTRL (1.0 ns): Q is unknown until the access time (2.8 ns)
    en = 1; we = 0; a = 3;
    #10 clk = 1;
    #0.9 $display("before_open %h", q);
    #0.2 $display("window %h", q);
    #1.8 $display("valid %h", q);
    #7.1 clk = 0;
    $finish;
  end
endmodule
