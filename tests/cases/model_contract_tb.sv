`timescale 1ns/1ps
// Contract cases of the macro's model, for tests/test_model.py: each case prints one line.
module model_contract_tb;
  logic clk = 0, we = 0, en = 0, sleep = 0, ret = 0;
  logic [3:0] a = 0;
  logic [15:0] d = 0;
  real vddr = 0.6;
  wire [15:0] q, q_defaults;
  realtime t_rise, t_change;

  lw_rf16x16_model #(.T_CTRL_NS(1.0), .T_DEC_NS(0.5), .C_RBL_FF(20.0), .V_TRIP_V(0.8),
                     .I_READ_UA(10.0), .T_SENSE_NS(0.3), .T_OUT_NS(0.2), .T_RAIL_NS(0.4),
                     .I_CELL_NA(0.05), .I_COLREAD_NA(0.2), .I_COLWRITE_NA(0.3), .I_CTRL_NA(4.0),
                     .I_DECODER_NA(2.0), .T_RET_EXIT_NS(2.0), .I_CELL_RET_NA(0.02),
                     .I_BULK_RET_NA(0.001), .I_HEADER_RET_NA(0.1), .C_READ_FF(100.0),
                     .C_IDLE_FF(200.0))
    dut (.CLK(clk), .A(a), .WE(we), .EN(en), .D(d), .SLEEP(sleep), .RET(ret), .VDDR(vddr), .Q(q));

  // retention terms left at their defaults
  lw_rf16x16_model defaults (.CLK(1'b0), .A(4'd0), .WE(1'b0), .EN(1'b0), .D(16'd0), .SLEEP(1'b1),
                             .RET(1'b0), .VDDR(vddr), .Q(q_defaults));

  always @(q) t_change = $realtime;

  task automatic cycle(input logic access, input logic write, input logic [3:0] addr,
                       input logic [15:0] data);
    en = access; we = write; a = addr; d = data;
    #10 clk = 1; t_rise = $realtime;
    #10 clk = 0;
  endtask

  task automatic write_both();
    cycle(1, 1, 3, 16'h1234);
    cycle(1, 1, 4, 16'hbeef);
  endtask

  // idle cycle, SLEEP rising 1 ns after CLK falls, one cycle asleep
  task automatic enter_sleep();
    cycle(0, 0, 0, 0);
    #1 sleep = 1;
    #9 clk = 1;
    #10 clk = 0;
  endtask

  // enter_sleep, RET rising 1 ns after CLK falls, one cycle in retention
  task automatic enter_retention();
    enter_sleep();
    #1 ret = 1;
    #9 clk = 1;
    #10 clk = 0;
  endtask

  initial begin
    write_both();
    cycle(1, 0, 3, 0);
    $display("read %h %.3f", q, t_change - t_rise);
    enter_sleep();
    // wake: SLEEP falls 0.3 ns after the edge that issues the read
    en = 1; we = 0; a = 4;
    #10 clk = 1; t_rise = $realtime;
    #0.3 sleep = 0;
    #9.7 clk = 0;
    $display("wake %h %.3f", q, t_change - t_rise);

    // retention: RET and SLEEP fall at one falling edge, the read issued at the next rising edge
    enter_retention();
    ret = 0;
    sleep = 0;
    cycle(1, 0, 3, 0);
    $display("retention_read %h", q);
    $display("breaks_before %0d", dut.breaks);

    // SLEEP rising in a write cycle
    cycle(1, 1, 3, 16'h1234);
    #1 sleep = 1;
    #1 $display("rise_after_write %h", q);
    #8 sleep = 0;
    cycle(1, 0, 3, 0);
    $display("written_word %h", q);
    cycle(1, 0, 4, 0);
    $display("other_word %h", q);
    // SLEEP rising with CLK high in an idle cycle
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
    $display("late_fall_word %h", q);

    // unknown SLEEP at CLK rising, then unknown CLK
    write_both();
    sleep = 1'bx;
    cycle(0, 0, 0, 0);
    sleep = 0;
    cycle(1, 0, 4, 0);
    $display("sleep_unknown_word %h", q);
    write_both();
    #5 clk = 1'bx;
    #5 clk = 0;
    cycle(1, 0, 3, 0);
    $display("clk_unknown_word %h", q);

    // RET rising less than a cycle after SLEEP
    write_both();
    cycle(0, 0, 0, 0);
    #1 sleep = 1;
    #1 ret = 1;
    #1 $display("ret_early %h", q);
    #7 clk = 1;
    #10 clk = 0;
    ret = 0;
    sleep = 0;
    cycle(1, 0, 4, 0);
    $display("ret_early_word %h", q);
    // SLEEP falling a cycle before RET, with a write issued in retention
    enter_retention();
    sleep = 0;
    #1 $display("ret_late_exit %h", q);
    #9 cycle(1, 1, 4, 16'h5555);
    ret = 0;
    cycle(1, 0, 4, 0);
    $display("write_in_retention %h", q);
    cycle(1, 0, 3, 0);
    $display("retention_other_word %h", q);
    // RET falling 1 ns before the rising edge at which SLEEP falls: shorter than t_ret_exit
    write_both();
    enter_retention();
    en = 1; we = 0; a = 3;
    #9 ret = 0;
    #1 clk = 1;
    #0.3 sleep = 0;
    #9.7 clk = 0;
    $display("ret_exit_short %h", q);
    // VDDR below its range in retention
    write_both();
    enter_retention();
    vddr = 0.5;
    #5 vddr = 0.6;
    ret = 0;
    sleep = 0;
    cycle(1, 0, 4, 0);
    $display("vddr_low_word %h", q);
    $display("breaks_after %0d", dut.breaks);

    // the latch opens at T_CTRL (1.0 ns): Q is unknown until the access time (2.8 ns)
    write_both();
    cycle(1, 0, 4, 0);
    en = 1; we = 0; a = 3;
    #10 clk = 1;
    #0.9 $display("before_open %h", q);
    #0.2 $display("window %h", q);
    #1.8 $display("valid %h", q);
    #7.1 clk = 0;

    $display("currents %.3f %.3f %.3f %.3f", dut.I_STANDBY_VDD_NA, dut.I_RETENTION_VDD_NA,
             dut.I_RETENTION_VDDR_NA, dut.p_retention_nw());
    $display("default_retention %f %f", defaults.T_RET_EXIT_NS, defaults.I_RETENTION_VDDR_NA);
    $display("energy %.4f", dut.e_read_pj(16'h0003));
    $finish;
  end
endmodule
