`timescale 1ns/1ps

module fdc_reset_tb;

  localparam realtime PERIOD = 10.0;
  localparam int      SEED   = 1;

  logic       clk_source = 1'b0;
  logic       clock_enable = 1'b1;
  logic       clock_gate;
  logic       clk;
  logic       en = 1'b0;
  logic [6:0] ring_a = 'x;  // samplers have no reset either
  logic [6:0] ring_b = 'x;
  logic [3:0] code;
  logic       valid;

  int unknown_outputs = 0;
  bit counting = 1'b0;
  int seed = SEED;

  isetta_fdc dut (.*);

  // CLOCK
  // Latch-based gate as in the macro's clock path, so that clk never carries a runt pulse.
  always #(PERIOD / 2) clk_source = ~clk_source;

  always_latch
    if (!clk_source) clock_gate = clock_enable;

  assign clk = clk_source & clock_gate;

  // PHASE SAMPLES
  // New random phases shortly after each edge, once the rings have run.
  always @(posedge clk) begin
    #0.4;
    if (en) begin
      ring_a = 7'($urandom);
      ring_b = 7'($urandom);
    end
  end

  // OUTPUT MONITOR
  task automatic inspect();
    if (!counting) return;
    if ($isunknown(code))  unknown_outputs++;
    if ($isunknown(valid)) unknown_outputs++;
  endtask

  initial begin
    repeat (2) @(posedge clk);
    #0.25;
    counting = 1'b1;
    forever begin
      inspect();
      #(PERIOD / 20);
    end
  end

  always @(code or valid) inspect();

  // ENABLE SEQUENCE
  task automatic burst(realtime rise_phase, int cycles, realtime fall_phase, bit stop_clock);
    @(posedge clk_source);
    #(rise_phase);
    en = 1'b1;
    clock_enable = 1'b1;
    repeat (cycles) @(posedge clk_source);
    #(fall_phase);
    en = 1'b0;
    if (stop_clock) clock_enable = 1'b0;
    repeat (1 + $urandom_range(5)) @(posedge clk_source);
  endtask

  initial begin
    void'($urandom(seed));

    // power-down with the clock running
    repeat (5) @(posedge clk_source);

    // edges of en swept over the clock period, bursts inside and past blanking
    for (int step = 0; step <= 20; step++) begin
      burst(step * PERIOD / 20, 2 + $urandom_range(3), (20 - step) * PERIOD / 20, step[0]);
      burst((step * 7 % 20) * PERIOD / 20, 70 + $urandom_range(40), step * PERIOD / 20, !step[0]);
    end

    // pulses of en shorter than one clock period
    for (int step = 1; step < 10; step++)
      burst(step * PERIOD / 10, 0, step * 0.3, 1'b0);

    // en edges at random phases
    for (int trial = 0; trial < 20; trial++)
      burst($urandom_range(999) * PERIOD / 1000, $urandom_range(120), $urandom_range(999) * PERIOD / 1000,
            $urandom_range(1));

    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule
