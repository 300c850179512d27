// Drives the converter model with a coherent sine or a constant input and writes its codes.

`timescale 1ns/1ps

module isetta_model_tb;

  localparam realtime PERIOD      = 10.0;  // 100 MS/s
  localparam real     COMMON      = 0.6;
  localparam real     FULL_SCALE  = 0.3;   // peak differential input, V
  localparam int      SETTLE      = 20;    // words dropped after valid

  logic            clk = 1'b0;
  logic            en = 1'b0;
  real             vinp = COMMON;
  real             vinn = COMMON;
  logic [3:0]      code;
  logic            valid;
  longint unsigned transitions_a, transitions_b;

  string  mode = "sine";
  string  out_path;
  int     samples = 16384;
  int     sine_bin = 27;
  real    level_dbfs = -1.0;
  real    vid = 0.0;
  real    amplitude;
  realtime start;
  int     out;

  isetta_model dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // INPUT
  // The sine is held for each model step; its phase counts from the first recorded clock edge.
  always #(1.0) begin
    real x;
    if (mode == "sine")
      x = amplitude * $sin(6.283185307179586 * sine_bin * ($realtime - start) / (samples * PERIOD));
    else
      x = vid;
    vinp = COMMON + x / 2;
    vinn = COMMON - x / 2;
  end

  initial begin
    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "no +out=FILE");
    void'($value$plusargs("mode=%s", mode));
    void'($value$plusargs("samples=%d", samples));
    void'($value$plusargs("bin=%d", sine_bin));
    void'($value$plusargs("level_dbfs=%g", level_dbfs));
    void'($value$plusargs("vid=%g", vid));
    if (mode != "sine" && mode != "dc") $fatal(1, "mode must be sine or dc");
    amplitude = FULL_SCALE * 10.0 ** (level_dbfs / 20.0);

    out = $fopen(out_path, "w");
    if (out == 0) $fatal(1, "cannot write %s", out_path);
    $fdisplay(out, "# mode %s", mode);
    $fdisplay(out, "# fs_hz %0.6e", 1e9 / PERIOD);
    $fdisplay(out, "# samples %0d", samples);
    if (mode == "sine") begin
      $fdisplay(out, "# bin %0d", sine_bin);
      $fdisplay(out, "# level_dbfs %0.4f", level_dbfs);
    end else
      $fdisplay(out, "# vid_v %0.6f", vid);

    // WAKE
    // The sine's phase is set from the clock edge that raises valid, so that the input is one
    // continuous sine from there on. Set at the record itself, it jumped under the record's
    // first words, which counted the input before the jump.
    start = 1e12;
    #20.3 en = 1'b1;
    wait (valid);
    start = $realtime + (SETTLE + 1) * PERIOD;
    repeat (SETTLE) @(posedge clk);

    // RECORD
    // Each word is read just before the edge that replaces it.
    #(PERIOD - 0.5);
    if ($realtime + 0.5 != start) $fatal(1, "the record starts at %0t, the sine at %0t", $realtime + 0.5, start);
    for (int n = 0; n < samples; n++) begin
      if ($isunknown(code) || !valid) $fatal(1, "word %0d is unknown or not valid", n);
      $fdisplay(out, "%0d", $signed(code));
      #(PERIOD);
    end
    $fdisplay(out, "# transitions_a %0d", transitions_a);
    $fdisplay(out, "# transitions_b %0d", transitions_b);
    $fclose(out);
    $finish;
  end

endmodule
