`timescale 1ns/1ps

module fdc_reset_tb;

  localparam realtime PERIOD   = 10.0;
  localparam realtime POWER_UP = 1.0;         // en driven low once the supply is up
  localparam realtime TICK     = PERIOD / 20;
  localparam realtime OFFSET   = 0.125;       // keeps the ticks off every en and clock edge
  localparam int      SEED     = 1;
  localparam int      REPORTED = 10;          // failures printed in full

  logic       clk_source = 1'b0;
  logic [1:0] clock_sync = '0;
  logic       gate_enable;
  logic       gate_open;
  logic       clk;
  logic       en;                             // unknown until power-up
  logic [6:0] even_a;                         // samplers have no reset either
  logic [6:0] even_b;
  logic [6:0] odd_a;
  logic [6:0] odd_b;
  logic       select;                         // nor has their bank select
  logic [3:0] code;
  logic       valid;

  bit powered = 1'b0;
  int unknown_outputs = 0;
  int outputs_checked = 0;
  int register_failures = 0;
  int registers_checked = 0;
  int valid_rises = 0;
  int seed = SEED;

  isetta_fdc dut (.*);

  // CLOCK GATE
  // Two-flop synchroniser and latch gate on the ungated clock, as in the control block. The
  // synchroniser starts cleared, because no edge at all on clk after power-up is the logic's
  // worst case.
  always #(PERIOD / 2) clk_source = ~clk_source;

  always @(posedge clk_source)
    clock_sync <= {clock_sync[0], en};

  assign gate_enable = clock_sync[1];

  always_latch
    if (!clk_source) gate_open = gate_enable;

  assign clk = clk_source & gate_open;

  // PHASE SAMPLES
  // The two banks take alternate edges, from a bank select that starts unknown.
  always @(posedge clk) begin
    #0.4;
    select = (select === 1'b1) ? 1'b0 : 1'b1;
    if (select) begin
      even_a = 7'($urandom);
      even_b = 7'($urandom);
    end else begin
      odd_a = 7'($urandom);
      odd_b = 7'($urandom);
    end
  end

  // OUTPUT MONITOR
  task automatic inspect_outputs();
    outputs_checked++;
    if ($isunknown(code) || $isunknown(valid)) begin
      if (unknown_outputs < REPORTED)
        $display("%0.3f ns: code %b valid %b", $realtime, code, valid);
      unknown_outputs++;
    end
  endtask

  // REGISTER MONITOR
  // A register with an asynchronous clear must sit at zero whenever en is low. Every register,
  // the word with its synchronous reset and the held-register clock's latch too, must be known
  // whenever valid is high.
  task automatic inspect(string name, logic [15:0] value, bit at_reset);
    registers_checked++;
    if ($isunknown(value) || (at_reset && value != 0)) begin
      if (register_failures < REPORTED)
        $display("%0.3f ns: %s is %b with en %b valid %b", $realtime, name, value, en, valid);
      register_failures++;
    end
  endtask

  task automatic inspect_cleared();
    inspect("enable_sync", 16'(dut.enable_sync), 1'b1);
    inspect("blank_count", 16'(dut.blank_count), 1'b1);
    inspect("valid", 16'(dut.valid), 1'b1);
  endtask

  task automatic inspect_known();
    inspect("enable_sync", 16'(dut.enable_sync), 1'b0);
    inspect("blank_count", 16'(dut.blank_count), 1'b0);
    inspect("valid", 16'(dut.valid), 1'b0);
    inspect("word", 16'(dut.word), 1'b0);
    inspect("held_enable", 16'(dut.held_enable), 1'b0);
  endtask

  initial begin
    #(POWER_UP + OFFSET);
    forever begin
      inspect_outputs();
      if (en === 1'b0) inspect_cleared();
      if (valid === 1'b1) inspect_known();
      #(TICK);
    end
  end

  // Checked a picosecond after each change, once the registers of that edge have all settled.
  always @(code or valid)
    if (powered)
      fork
        #0.001 inspect_outputs();
      join_none

  always @(posedge valid) begin
    #0.001;
    valid_rises++;
    inspect_known();
  end

  // ENABLE SEQUENCE
  task automatic burst(realtime rise_phase, int cycles, realtime fall_phase);
    @(posedge clk_source);
    #(rise_phase);
    en = 1'b1;
    repeat (cycles) @(posedge clk_source);
    #(fall_phase);
    en = 1'b0;
    repeat (1 + $urandom_range(5)) @(posedge clk_source);
  endtask

  initial begin
    void'($urandom(seed));

    // power-up with en low and the clock gated off
    #(POWER_UP);
    en = 1'b0;
    powered = 1'b1;
    repeat (5) @(posedge clk_source);

    // edges of en swept over the clock period, bursts inside and past blanking
    for (int step = 0; step <= 20; step++) begin
      burst(step * PERIOD / 20, 2 + $urandom_range(3), (20 - step) * PERIOD / 20);
      burst((step * 7 % 20) * PERIOD / 20, 70 + $urandom_range(40), step * PERIOD / 20);
    end

    // pulses of en shorter than one clock period
    for (int step = 1; step < 10; step++)
      burst(step * PERIOD / 10, 0, step * 0.3);

    // en edges at random phases
    for (int trial = 0; trial < 20; trial++)
      burst($urandom_range(999) * PERIOD / 1000, $urandom_range(120), $urandom_range(999) * PERIOD / 1000);

    $display("outputs_checked = %0d", outputs_checked);
    $display("registers_checked = %0d", registers_checked);
    $display("valid_rises = %0d", valid_rises);
    $display("register_failures = %0d", register_failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule
