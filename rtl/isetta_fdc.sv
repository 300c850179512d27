// Frequency-to-digital converter that counts ring A minus ring B phase transitions per clock.

module isetta_fdc #(
  parameter int BLANK_CYCLES = 60
) (
  input  logic       clk,
  input  logic       en,
  input  logic [6:0] even_a,     // samples of ring A's phases on even clock edges
  input  logic [6:0] even_b,
  input  logic [6:0] odd_a,      // the same phases on odd clock edges
  input  logic [6:0] odd_b,
  output logic [3:0] code,
  output logic       valid
);

  localparam int COUNT_BITS = $clog2(BLANK_CYCLES + 1);

  // The first word after blanking needs both sample banks loaded.
  if (BLANK_CYCLES < 2) begin : g_blank_check
    $error("BLANK_CYCLES must be at least 2");
  end

  logic [1:0]            enable_sync;
  logic                  run;          // internal reset, active low
  logic [COUNT_BITS-1:0] blank_count;
  logic                  blank_done;
  logic [2:0]            count_a;
  logic [2:0]            count_b;
  logic [3:0]            difference;
  logic [3:0]            word;         // last whole count
  logic                  held_enable;  // latched while clk is low
  logic                  held_clk;     // stops once valid is high

  function automatic logic [1:0] full_add(input logic a, input logic b, input logic c);
    return {1'b0, a} + {1'b0, b} + {1'b0, c};
  endfunction

  // A carry-save tree, which the flow maps to the kit's full adders. A loop of additions became
  // a chain of adders whose outputs switched several times in each clock.
  function automatic logic [2:0] popcount(input logic [6:0] bits);
    logic [1:0] low, high, ones, twos;
    low  = full_add(bits[0], bits[1], bits[2]);
    high = full_add(bits[3], bits[4], bits[5]);
    ones = full_add(low[0], high[0], bits[6]);
    twos = full_add(low[1], high[1], ones[1]);
    return {twos, ones[0]};
  endfunction

  // HELD-REGISTER CLOCK
  // The synchroniser, the blanking counter and valid hold their values from the edge after valid
  // rises until en falls, so their clock stops then. Each of those flops takes about 2.3 uA at
  // 100 MHz on its clock pin alone. The enable is latched while clk is low, so held_clk never
  // glitches. The latch needs no reset, because clk rests low whenever en is low and the latch
  // then passes the cleared valid.
  always_latch
    if (!clk)
      held_enable = !valid;

  assign held_clk = clk & held_enable;

  // ENABLE SYNCHRONISER
  // Asserted at once when en falls and released two edges after it rises.
  always_ff @(posedge held_clk or negedge en)
    if (!en)
      enable_sync <= '0;
    else
      enable_sync <= {enable_sync[0], 1'b1};

  assign run = enable_sync[1];

  // TRANSITION COUNT
  // The samplers load the even and the odd bank on alternate edges, so the two banks always
  // hold the last two samples of every phase, whichever of them is newer.
  assign count_a    = popcount(even_a ^ odd_a);
  assign count_b    = popcount(even_b ^ odd_b);
  assign difference = {1'b0, count_a} - {1'b0, count_b};

  // BLANKING
  assign blank_done = (blank_count == COUNT_BITS'(BLANK_CYCLES));

  always_ff @(posedge held_clk or negedge run)
    if (!run)
      blank_count <= '0;
    else if (!blank_done)
      blank_count <= blank_count + 1'b1;

  // Cleared through run so that valid drops as soon as en falls, even with the clock stopped.
  always_ff @(posedge held_clk or negedge run)
    if (!run)
      valid <= 1'b0;
    else
      valid <= valid | blank_done;

  // OUTPUT WORD
  // Synchronous reset only, so that the word never changes between clock edges.
  always_ff @(posedge clk)
    if (!run)
      word <= '0;
    else
      word <= blank_done ? difference : word;

  // The clock is stopped in power-down, so code is gated by valid to be known there. Every code
  // bit then falls after valid does, and no clock edge can take valid high with a partial word.
  assign code = valid ? word : '0;

endmodule
