`timescale 1ps/1ps

module isetta_fdc_cosim #(
  parameter int UNKNOWN_LIMIT = 1000  // ps an input may sit between the bridge thresholds
) (
  input  logic [29:0] pins_in,   // clk en qa1..qb7 oa1..ob7
  output logic [4:0]  pins_out   // code0..code3 valid
);

  logic [29:0] pins = 'x;
  logic        clk;
  logic        en;
  logic [6:0]  even_a;
  logic [6:0]  even_b;
  logic [6:0]  odd_a;
  logic [6:0]  odd_b;
  logic [3:0]  code;
  logic        valid;

  // INPUT LEVELS
  // The bridge reports x while an edge crosses its band, and 0-x-1 would be two rising edges in
  // Verilog. A known level therefore passes at once and x only once it outlasts UNKNOWN_LIMIT.
  for (genvar i = 0; i < 30; i++) begin : g_pin
    always @(pins_in[i])
      if (!$isunknown(pins_in[i]))
        pins[i] = pins_in[i];

    always @(pins_in[i])
      if ($isunknown(pins_in[i])) begin
        #(UNKNOWN_LIMIT);
        if ($isunknown(pins_in[i]))
          pins[i] = 1'bx;
      end
  end

  // The inputs hold their start values without an event, so they are copied once after time zero
  // to let en assert the reset while the clock is still gated off.
  initial #0 pins = pins_in;

  // PORT ORDER
  // The first node of a d_cosim vector is the most significant bit of its port.
  assign {clk, en,
          even_a[0], even_a[1], even_a[2], even_a[3], even_a[4], even_a[5], even_a[6],
          even_b[0], even_b[1], even_b[2], even_b[3], even_b[4], even_b[5], even_b[6],
          odd_a[0], odd_a[1], odd_a[2], odd_a[3], odd_a[4], odd_a[5], odd_a[6],
          odd_b[0], odd_b[1], odd_b[2], odd_b[3], odd_b[4], odd_b[5], odd_b[6]} = pins;

  assign pins_out = {code[0], code[1], code[2], code[3], valid};

  isetta_fdc fdc (.*);

endmodule
