`timescale 1ns/1ps
// Self-checking testbench of lw_seq around the macro's model, with its reset test.

module sequencer_tb;

  localparam int SEED         = 1071;
  localparam int CYCLES       = 8000;
  localparam int RESETS       = 8;
  localparam int RESET_CYCLES = 2;
  localparam int DRAIN_CYCLES = 8;
  localparam int REPORTED     = 20;
  localparam int DEPTH        = 16;
  localparam real HALF_NS     = 10.0;

  // Clock and system side
  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        sleep_req = 1'b0;
  logic        ret_req = 1'b0;
  logic        req_valid = 1'b0;
  logic        req_we = 1'b0;
  logic [3:0]  req_addr = 4'd0;
  logic [15:0] req_wdata = 16'd0;
  wire         req_ready;
  wire         rsp_valid;
  wire  [15:0] rsp_rdata;

  // Macro pins
  wire         SLEEP;
  wire         RET;
  wire         EN;
  wire         WE;
  wire  [3:0]  A;
  wire  [15:0] D;
  wire  [15:0] Q;

  real         VDDR = 0.6;

  always #(HALF_NS) clk = ~clk;

  lw_seq dut (
    .clk(clk), .rst_n(rst_n), .sleep_req(sleep_req), .ret_req(ret_req),
    .req_valid(req_valid), .req_we(req_we), .req_addr(req_addr), .req_wdata(req_wdata),
    .req_ready(req_ready), .rsp_valid(rsp_valid), .rsp_rdata(rsp_rdata),
    .SLEEP(SLEEP), .RET(RET), .EN(EN), .WE(WE), .A(A), .D(D), .Q(Q)
  );

  // t_ret_exit at the whole low phase: an access issued sooner after RET falls is a break
  lw_rf16x16_model #(.T_RET_EXIT_NS(HALF_NS)) macro (
    .CLK(clk), .A(A), .WE(WE), .EN(EN), .D(D), .SLEEP(SLEEP), .RET(RET), .VDDR(VDDR), .Q(Q)
  );

  // Counts
  integer failures = 0;
  integer unknown_outputs = 0;
  integer wakes = 0;
  integer sleeps = 0;
  integer reads = 0;
  integer writes = 0;
  integer wake_reads = 0;
  integer entry_requests = 0;
  integer held_cycles = 0;
  integer resets = 0;
  integer resets_asleep = 0;
  integer resets_retained = 0;
  integer dropped_reads = 0;
  integer retentions = 0;
  integer retention_wakes = 0;
  integer retention_releases = 0;
  integer retention_reads = 0;
  integer model_breaks = 0;

  task automatic fail(input string message);
    failures = failures + 1;
    if (failures <= REPORTED)
      $display("FAIL at %0.1f ns: %s", $realtime, message);
  endtask

  // Reference memory and the reads waiting for their responses, oldest first
  logic [15:0] memory [0:15];
  logic [15:0] written = 16'd0;
  logic [15:0] expected_data [0:DEPTH-1];
  integer      expected_due  [0:DEPTH-1];
  integer      head = 0;
  integer      waiting = 0;

  task automatic push_read(input logic [15:0] data, input integer due);
    if (waiting == DEPTH) begin
      fail("more reads waiting than the scoreboard holds");
    end else begin
      expected_data[(head + waiting) % DEPTH] = data;
      expected_due[(head + waiting) % DEPTH]  = due;
      waiting = waiting + 1;
    end
  endtask

  task automatic pop_read();
    head    = (head + 1) % DEPTH;
    waiting = waiting - 1;
  endtask

  // Unknown outputs after a reset
  task automatic count_unknown_outputs();
    logic [41:0] outputs;
    outputs = {req_ready, rsp_valid, rsp_rdata, SLEEP, RET, EN, WE, A, D};
    for (int i = 0; i < 42; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
        unknown_outputs = unknown_outputs + 1;
    if (SLEEP !== 1'b1)
      fail("SLEEP is not 1 after reset");
    if (RET !== 1'b0)
      fail("RET is not 0 after reset");
  endtask

  // SLEEP and RET contract at the macro's pins
  logic    issued_en;
  realtime wake_time = -1.0e9;
  realtime sleep_time = -1.0e9;
  realtime retention_exit_time = -1.0e9;

  always @(posedge clk) begin
    issued_en = EN;
    if (EN === 1'b1 && WE === 1'b0 && $realtime - wake_time <= HALF_NS)
      wake_reads = wake_reads + 1;
    if (EN === 1'b1 && WE === 1'b0 && $realtime - retention_exit_time <= HALF_NS)
      retention_reads = retention_reads + 1;
  end

  always @(posedge SLEEP) begin
    sleep_time = $realtime;
    if (SLEEP === 1'b1 && rst_n)
      sleeps = sleeps + 1;
    if (clk !== 1'b0)
      fail("SLEEP rose with CLK high");
    if (issued_en !== 1'b0)
      fail("SLEEP rose in a cycle not issued with EN = 0");
  end

  // RET falls at the same edge at the latest: #0 lets it move first
  always @(negedge SLEEP) begin
    if (SLEEP === 1'b0) begin
      wakes = wakes + 1;
      wake_time = $realtime;
    end
    if (clk !== 1'b0)
      fail("SLEEP fell with CLK high");
    #0;
    if (RET !== 1'b0)
      fail("SLEEP fell before RET");
  end

  // SLEEP may rise at the same edge: #0 lets its block take the time first
  always @(posedge RET) begin
    if (RET === 1'b1)
      retentions = retentions + 1;
    #0;
    if (clk !== 1'b0)
      fail("RET rose with CLK high");
    if (SLEEP !== 1'b1)
      fail("RET rose with SLEEP not 1");
    else if ($realtime - sleep_time < 2 * HALF_NS)
      fail("RET rose less than a cycle after SLEEP");
  end

  always @(negedge RET) begin
    if (clk !== 1'b0)
      fail("RET fell with CLK high");
    #0;
    if (SLEEP === 1'b0) begin
      retention_wakes = retention_wakes + 1;
      retention_exit_time = $realtime;
    end else if (rst_n) begin
      retention_releases = retention_releases + 1;
    end
  end

  // Pins against the requests at each falling edge
  // SLEEP falls only on a request, and rises after an idle cycle issued under sleep_req; RET
  // rises under ret_req once the macro has slept through an edge, and falls when ret_req falls
  // or a request wakes the macro. In reset EN falls at the first edge and RET with it.
  always @(negedge clk) begin : pins
    logic sampled_reset, was_sleep, was_en, valid, sleep_wanted, ret_wanted;
    sampled_reset = !rst_n;
    was_sleep     = SLEEP;
    was_en        = EN;
    valid         = req_valid;
    sleep_wanted  = sleep_req;
    ret_wanted    = ret_req;
    #1;
    if (sampled_reset) begin
      if (EN !== 1'b0 || RET !== 1'b0)
        fail("EN or RET not 0 after a falling edge in reset");
    end else if (was_sleep === 1'b1 || was_sleep === 1'b0) begin
      if (valid && SLEEP !== 1'b0)
        fail("SLEEP not 0 at the edge that presents a request");
      else if (!valid && sleep_wanted && was_en === 1'b0 && SLEEP !== 1'b1)
        fail("SLEEP did not rise after an idle cycle under sleep_req");
      else if (!valid && !(sleep_wanted && was_en === 1'b0) && SLEEP !== was_sleep)
        fail("SLEEP moved with neither a request nor sleep_req");
      if (RET !== (ret_wanted && was_sleep && !valid))
        fail($sformatf("RET %b, expected %b", RET, ret_wanted && was_sleep && !valid));
    end
  end

  // The model's own reports, after the power-up reset
  logic powered_up = 1'b0;

  always @(macro.breaks)
    if (powered_up) begin
      model_breaks = model_breaks + 1;
      fail("the macro's model reports a contract break");
    end

  // A request at the falling edge where SLEEP was due to rise
  always @(negedge clk)
    if (rst_n && sleep_req && req_valid && SLEEP === 1'b0 && EN === 1'b0)
      entry_requests = entry_requests + 1;

  // Stimulus state
  integer seed = SEED;
  integer phase = 0;
  integer phase_left = 0;
  integer sleep_left = 0;
  integer ret_left = 0;
  integer reset_left = 0;
  integer reset_at [0:RESETS-1];
  integer next_reset = 0;
  integer cycle = 0;
  logic   accepted;
  logic   last_we;
  logic   asleep;
  logic   in_reset;
  logic [15:0] q_taken;

  function automatic integer pick(input integer range);
    pick = {$random(seed)} % range;
  endfunction

  // Responses, checked after the edge that produced them
  task automatic check_responses();
    if (rsp_valid === 1'b1) begin
      if (waiting == 0) begin
        fail("response without an accepted read");
      end else begin
        if (expected_due[head] != cycle)
          fail($sformatf("response at edge %0d for a read due at edge %0d", cycle, expected_due[head]));
        if ((^q_taken) === 1'bx)
          fail("Q unknown where the response was taken");
        if (rsp_rdata !== expected_data[head])
          fail($sformatf("read data %h, expected %h", rsp_rdata, expected_data[head]));
        pop_read();
      end
    end else if (rsp_valid !== 1'b0) begin
      fail("rsp_valid unknown");
    end
    while (waiting > 0 && expected_due[head] <= cycle) begin
      fail($sformatf("no response for the read due at edge %0d", expected_due[head]));
      pop_read();
    end
  endtask

  // Accepted request into the reference
  task automatic take_request();
    if (req_we) begin
      memory[req_addr]  = req_wdata;
      written[req_addr] = 1'b1;
      writes = writes + 1;
    end else begin
      push_read(memory[req_addr], cycle + 1);
      reads = reads + 1;
    end
  endtask

  // Next request and sleep request
  // Phases of random length set the load: idle, sparse or dense. A word never written is
  // written before it is read, because the model reads it as X.
  task automatic drive();
    integer rate;
    if (!req_valid) begin
      if (phase_left == 0) begin
        phase      = pick(3);
        phase_left = 1 + pick(24);
      end
      phase_left = phase_left - 1;
      rate = (phase == 0) ? 0 : (phase == 1) ? 25 : 85;
      if (pick(100) < rate) begin
        req_valid = 1'b1;
        req_addr  = pick(16);
        req_we    = !written[req_addr] || pick(100) < 45;
        req_wdata = $random(seed);
      end
    end
    if (sleep_left == 0) begin
      sleep_req  = !sleep_req;
      sleep_left = 1 + pick(40);
    end
    sleep_left = sleep_left - 1;
    if (ret_left == 0) begin
      ret_req  = !ret_req;
      ret_left = 1 + pick(60);
    end
    ret_left = ret_left - 1;
  endtask

  // Mid-run resets
  // They come in turn after an edge that accepted a read, after one that accepted a write (so the
  // access is under way when rst_n falls), in standby and in retention. The read's response is
  // lost with the requester.
  function automatic logic reset_due(input integer kind);
    case (kind % 4)
      0:       reset_due = accepted && !last_we;
      1:       reset_due = accepted && last_we;
      2:       reset_due = asleep && RET === 1'b0;
      default: reset_due = RET === 1'b1;
    endcase
  endfunction

  task automatic control_reset();
    if (reset_left > 0) begin
      reset_left = reset_left - 1;
      if (reset_left == 0) begin
        count_unknown_outputs();
        rst_n = 1'b1;
      end
    end else if (next_reset < RESETS && cycle >= reset_at[next_reset] && reset_due(next_reset)) begin
      if (next_reset % 4 == 2) resets_asleep = resets_asleep + 1;
      if (next_reset % 4 == 3) resets_retained = resets_retained + 1;
      next_reset    = next_reset + 1;
      resets        = resets + 1;
      dropped_reads = dropped_reads + waiting;
      waiting       = 0;
      rst_n         = 1'b0;
      reset_left    = RESET_CYCLES;
    end
  endtask

  initial begin
    for (int i = 0; i < RESETS; i++)
      reset_at[i] = (i + 1) * CYCLES / (RESETS + 1) + pick(200);

    // Power-up reset
    repeat (RESET_CYCLES + 1) @(posedge clk);
    #1;
    count_unknown_outputs();
    rst_n = 1'b1;
    powered_up = 1'b1;

    // Random traffic, sleep and resets
    for (cycle = 0; cycle < CYCLES + DRAIN_CYCLES; cycle++) begin
      @(posedge clk);
      accepted = (req_valid === 1'b1 && req_ready === 1'b1);
      asleep   = (SLEEP === 1'b1);
      in_reset = !rst_n;
      q_taken  = Q;
      #1;

      if (!in_reset && asleep && req_ready !== 1'b1)
        fail("req_ready not 1 in sleep");
      if (!in_reset && (^{req_ready, rsp_valid, rsp_rdata, SLEEP, RET, EN, WE, A, D}) === 1'bx)
        fail("sequencer output unknown");

      check_responses();
      if (accepted) begin
        last_we = req_we;
        take_request();
        req_valid = 1'b0;
      end else if (req_valid) begin
        held_cycles = held_cycles + 1;
      end

      control_reset();
      if (cycle < CYCLES)
        drive();
    end

    // End of run
    if (req_valid)
      fail("request never accepted");
    while (waiting > 0) begin
      fail($sformatf("no response for the read due at edge %0d", expected_due[head]));
      pop_read();
    end
    if (wakes == 0)          fail("no wake");
    if (sleeps == 0)         fail("no sleep entry");
    if (reads == 0)          fail("no read");
    if (writes == 0)         fail("no write");
    if (wake_reads == 0)     fail("no read issued at a wake edge");
    if (entry_requests == 0) fail("no request during a sleep entry");
    if (held_cycles == 0)    fail("no request held while req_ready = 0");
    if (resets != RESETS)    fail("mid-run resets missing");
    if (dropped_reads == 0)  fail("no reset during a read");
    if (resets_asleep == 0)  fail("no reset in standby");
    if (resets_retained == 0) fail("no reset in retention");
    if (retentions == 0)     fail("no retention entry");
    if (retention_wakes == 0) fail("no wake from retention");
    if (retention_releases == 0) fail("no retention left for standby");
    if (retention_reads == 0) fail("no read issued at a wake from retention");

    $display("sequencer_tb: %0d cycles, %0d wakes, %0d sleep entries, %0d reads (%0d at a wake edge), %0d writes",
             CYCLES, wakes, sleeps, reads, wake_reads, writes);
    $display("sequencer_tb: %0d retention entries, %0d wakes from retention (%0d issuing a read), %0d returns to standby",
             retentions, retention_wakes, retention_reads, retention_releases);
    $display("sequencer_tb: %0d requests during a sleep entry, %0d cycles held while not ready, %0d resets in mid-run (%0d in standby, %0d in retention), %0d reads dropped by them",
             entry_requests, held_cycles, resets, resets_asleep, resets_retained, dropped_reads);
    $display("sequencer_tb: %0d contract breaks reported by the model after the power-up reset", model_breaks);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
