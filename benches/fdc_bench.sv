`timescale 1ns/1ps

module fdc_bench;

  localparam realtime PERIOD     = 10.0;
  localparam real     COMMON     = 0.6;
  localparam real     FULL_SCALE = 0.3;       // peak differential input, V
  localparam realtime SWEEP      = 100_000.0; // period of the input triangle, ns
  localparam realtime GUARD      = 0.05;      // checks sit this far either side of a clock edge
  localparam int      LONG_RUN   = 12_000;    // cycles of the last burst
  localparam int      REPORTED   = 10;        // failures printed in full

  logic            clk = 1'b0;
  logic            en = 1'b1;
  real             vinp = COMMON;
  real             vinn = COMMON;
  logic [3:0]      code;
  logic            valid;
  longint unsigned transitions_a, transitions_b;

  bit              powered = 1'b0;
  realtime         fell = -1.0e9;           // last fall of en
  realtime         last_edge = 0.0;
  longint unsigned seen_a [2];
  longint unsigned seen_b [2];
  int              expected = 0;
  int              failures = 0;
  int              words_checked = 0;
  int              falls_checked = 0;

  isetta_model dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // INPUT
  // A triangle over full scale, held for each model step.
  always #(1.0) begin
    real position, vid;
    position = $realtime / SWEEP - $floor($realtime / SWEEP);
    vid = FULL_SCALE * (4.0 * (position < 0.5 ? position : 1.0 - position) - 1.0);
    vinp = COMMON + vid / 2;
    vinn = COMMON - vid / 2;
  end

  task automatic fail(string what);
    if (failures < REPORTED)
      $display("%0.2f ns: %s", $realtime, what);
    failures++;
  endtask

  // EXPECTED WORD
  // The samplers take the phases at gated edge n and the logic registers the transitions between
  // the samples of edges n-1 and n at edge n+1, so the word after a gated edge is the count the
  // rings made between the two gated edges before it. The model steps its rings half a
  // nanosecond off the clock edges, so the counts read at an edge are those of its samples.
  always @(posedge dut.gclk) begin
    expected <= int'(seen_a[0] - seen_a[1]) - int'(seen_b[0] - seen_b[1]);
    seen_a <= '{transitions_a, seen_a[0]};
    seen_b <= '{transitions_b, seen_b[0]};
  end

  // CHECKS BEFORE EACH EDGE
  // What a register downstream takes at the rising edge of the ungated clock.
  task automatic check_word();
    if ($isunknown(code) || $isunknown(valid))
      fail($sformatf("code %b valid %b unknown", code, valid));
    else if (valid) begin
      words_checked++;
      if (int'($signed(code)) != expected)
        fail($sformatf("code %0d where the rings made %0d", $signed(code), expected));
    end else if (code != 0)
      fail($sformatf("code %0d with valid low", $signed(code)));
  endtask

  initial begin
    #(PERIOD / 2 - GUARD);
    forever begin
      if (powered) check_word();
      #(PERIOD);
    end
  end

  // CHECKS AFTER EACH EDGE
  always @(negedge en)
    fell <= $realtime;

  initial begin
    #(PERIOD / 2 + GUARD);
    forever begin
      if (powered && (fell > $realtime - PERIOD || !en)) begin
        falls_checked += int'(fell > $realtime - PERIOD);
        if (valid !== 1'b0)
          fail("valid still high after the first edge with en low");
      end
      #(PERIOD);
    end
  end

  // WORD STABILITY
  always @(posedge clk)
    last_edge <= $realtime;

  always @(code or posedge valid)
    if (powered && valid && $realtime != last_edge)
      fail($sformatf("code %0d valid %b changed between clock edges", $signed(code), valid));

  // ENABLE SEQUENCE
  // Edges of en fall on a grid of a fortieth of the period, offset so that none meets a clock edge,
  // a check or a model step.
  function automatic realtime phase(int step);
    return 0.15 + (step % 40) * PERIOD / 40;
  endfunction

  task automatic burst(int rise_step, int cycles, int fall_step);
    @(posedge clk);
    #(phase(rise_step));
    en = 1'b1;
    repeat (cycles) @(posedge clk);
    #(phase(fall_step));
    en = 1'b0;
    repeat (2 + $urandom_range(6)) @(posedge clk);
  endtask

  task automatic pulse(int rise_step, int width_step);
    @(posedge clk);
    #(phase(rise_step));
    en = 1'b1;
    #(0.2 + width_step * PERIOD / 40);
    en = 1'b0;
    repeat (2 + $urandom_range(6)) @(posedge clk);
  endtask

  task automatic dip(int fall_step, int width_step, int cycles);
    @(posedge clk);
    #(phase(fall_step));
    en = 1'b0;
    #(0.2 + width_step * PERIOD / 40);
    en = 1'b1;
    repeat (cycles) @(posedge clk);
  endtask

  initial begin
    // The registers start from random levels, not unknown ones, so en starts high and falls at
    // once. Its falling edge gives the asynchronous clears that en held low gives while vdd ramps.
    #0.2;
    en = 1'b0;
    powered = 1'b1;
    repeat (10) @(posedge clk);

    // bursts past blanking, en rising and falling at every phase
    for (int step = 0; step < 40; step++)
      burst(step * 7, 100 + $urandom_range(200), step);

    // bursts inside blanking
    for (int step = 0; step < 40; step++)
      burst(step, 1 + $urandom_range(65), step * 13);

    // pulses of en shorter than one clock
    for (int step = 0; step < 40; step++)
      pulse(step * 3, step * 39 / 40);

    // dips of en shorter than one clock while converting
    @(posedge clk);
    #(phase(5));
    en = 1'b1;
    repeat (100) @(posedge clk);
    for (int step = 0; step < 40; step++)
      dip(step, (step * 11) % 39, 70 + $urandom_range(60));
    @(posedge clk);
    #(phase(31));
    en = 1'b0;
    repeat (5) @(posedge clk);

    // long run over the full scale
    burst(17, LONG_RUN, 23);

    $display("falls_checked = %0d", falls_checked);
    $display("words_checked = %0d", words_checked);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
