// Real-number model of the isetta converter: two ring phase accumulators, the clock gate, the samplers and the logic.

`timescale 1ns/1ps

// RING
// The pin sits behind the bench's source resistance and the network's input resistance, and
// f = sum of c[k] (vpin - center)^k. The fourteen restored edges fall at fractions of the period
// taken from the transistor sweep, interpolated in the pin voltage.
module isetta_ring_model #(
  parameter string   NAME     = "a",
  parameter real     R_SOURCE = 500.0,   // ohm
  parameter realtime STEP     = 1.0      // model step, ns
) (
  input  real               vsource,     // source voltage behind R_SOURCE
  input  logic              run,         // ring powered and released
  output logic [6:0]        phase,       // restored phases
  output longint unsigned   transitions  // restored transitions since time zero
);

  localparam int MAX_ORDER  = 8;
  localparam int MAX_POINTS = 32;
  localparam int POLES      = 11;        // flicker sections, two a decade from 100 Hz

  real     coeff [MAX_ORDER];
  int      order = 0;
  real     center = 0.6;
  real     edge_vpin [MAX_POINTS];
  real     edge_rise [MAX_POINTS][7];
  real     edge_fall [MAX_POINTS][7];
  int      points = 0;
  real     rin = 1e12;                   // network input resistance, ohm
  real     vopen = 0.6;                  // open-circuit pin voltage
  real     white_psd = 0.0;              // one-sided frequency noise, Hz^2/Hz
  real     flicker_corner = 0.0;         // Hz where flicker equals white
  longint unsigned noise_seed = 1;

  real     cycles = 0.0;                 // accumulated phase, periods
  real     flicker [POLES];
  real     pole_gain [POLES];
  real     pole_drive [POLES];
  real     vpin;
  real     frequency = 0.0;
  logic [6:0]      state = '0;
  longint unsigned count = 0;
  longint unsigned random_state = 64'h9E3779B97F4A7C15;

  assign vpin = vopen + (vsource - vopen) * rin / (rin + R_SOURCE);
  assign phase = state;
  assign transitions = count;

  // NOISE SOURCE
  // xorshift64* with Box-Muller, so that Verilator and Icarus draw the same numbers from a seed.
  function automatic real uniform();
    longint unsigned word;
    random_state = random_state ^ (random_state >> 12);
    random_state = random_state ^ (random_state << 25);
    random_state = random_state ^ (random_state >> 27);
    word = random_state * 64'h2545F4914F6CDD1D;
    return (real'(word >> 11) + 0.5) / 9007199254740992.0;  // 2^53
  endfunction

  function automatic real normal();
    real u1, u2;
    u1 = uniform();
    u2 = uniform();
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

  // PARAMETERS
  function automatic void load(input string path);
    int    file, found;
    string key, ring;
    real   value;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "ring %s: cannot open %s", NAME, path);
    while (!$feof(file)) begin
      found = $fscanf(file, "%s %s", key, ring);
      if (found <= 0) break;
      if (found != 2) $fatal(1, "ring %s: short line at key %s", NAME, key);
      if (key == "#" || ring != NAME) begin
        found = $fgets(key, file);
        continue;
      end
      case (key)
        "poly": begin
          found = $fscanf(file, "%d", order);
          if (found != 1 || order < 1 || order > MAX_ORDER) $fatal(1, "ring %s: bad order", NAME);
          for (int k = 0; k < order; k++)
            if ($fscanf(file, "%g", coeff[k]) != 1) $fatal(1, "ring %s: short poly", NAME);
        end
        "network":
          if ($fscanf(file, "%g %g", rin, vopen) != 2) $fatal(1, "ring %s: bad network", NAME);
        "center":
          if ($fscanf(file, "%g", center) != 1) $fatal(1, "ring %s: bad center", NAME);
        "edges": begin
          if (points == MAX_POINTS) $fatal(1, "ring %s: too many edge rows", NAME);
          if ($fscanf(file, "%g", edge_vpin[points]) != 1) $fatal(1, "ring %s: bad edges", NAME);
          for (int k = 0; k < 7; k++)
            if ($fscanf(file, "%g %g", edge_rise[points][k], edge_fall[points][k]) != 2)
              $fatal(1, "ring %s: short edge row", NAME);
          if (points > 0 && edge_vpin[points] <= edge_vpin[points-1])
            $fatal(1, "ring %s: edge rows must rise in vpin", NAME);
          points++;
        end
        "noise":
          if ($fscanf(file, "%g %g", white_psd, flicker_corner) != 2)
            $fatal(1, "ring %s: bad noise", NAME);
        "noise_seed": begin
          if ($fscanf(file, "%g", value) != 1) $fatal(1, "ring %s: bad noise seed", NAME);
          noise_seed = longint'(value);
        end
        default: $fatal(1, "ring %s: unknown key %s", NAME, key);
      endcase
    end
    $fclose(file);
    if (order == 0) $fatal(1, "ring %s: no poly in %s", NAME, path);
    if (points == 0) $fatal(1, "ring %s: no edges in %s", NAME, path);
  endfunction

  function automatic real tuning(input real v);
    real x, sum;
    x = v - center;
    sum = 0.0;
    for (int k = order - 1; k >= 0; k--)
      sum = sum * x + coeff[k];
    return sum;
  endfunction

  // Edge fractions at this pin voltage, held flat beyond the swept range.
  function automatic bit level(input int k, input real v, input real fraction);
    int  low;
    real weight, rise, fall;
    low = 0;
    while (low < points - 2 && v > edge_vpin[low + 1]) low++;
    if (points == 1 || v <= edge_vpin[0]) weight = 0.0;
    else if (v >= edge_vpin[points - 1]) begin
      low = points - 2;
      weight = 1.0;
    end else weight = (v - edge_vpin[low]) / (edge_vpin[low + 1] - edge_vpin[low]);
    if (points == 1) begin
      rise = edge_rise[0][k];
      fall = edge_fall[0][k];
    end else begin
      rise = edge_rise[low][k] + weight * (edge_rise[low + 1][k] - edge_rise[low][k]);
      fall = edge_fall[low][k] + weight * (edge_fall[low + 1][k] - edge_fall[low][k]);
    end
    if (rise <= fall) return fraction >= rise && fraction < fall;
    return fraction >= rise || fraction < fall;
  endfunction

  // FLICKER SECTIONS
  // First-order sections a half decade apart, each of variance ln(10)/2 times the flicker
  // coefficient, sum to a 1/f spectrum within about 1 dB between their end poles.
  function automatic void noise_setup();
    real pole, variance;
    for (int i = 0; i < POLES; i++) begin
      pole = 100.0 * 10.0 ** (0.5 * i);
      variance = 0.5 * $ln(10.0) * white_psd * flicker_corner;
      pole_gain[i] = $exp(-6.283185307179586 * pole * STEP * 1e-9);
      pole_drive[i] = $sqrt(variance * (1.0 - pole_gain[i] * pole_gain[i]));
      flicker[i] = $sqrt(variance) * normal();
    end
  endfunction

  // PHASE ACCUMULATOR
  // Steps fall half a step off the whole nanoseconds, so that no clock edge meets a phase update.
  task automatic advance();
    logic [6:0] next;
    real        fraction, deviation;
    if (!run) begin
      cycles = 0.0;
      next = '0;
    end else begin
      deviation = 0.0;
      if (white_psd > 0.0) begin
        for (int i = 0; i < POLES; i++) begin
          flicker[i] = pole_gain[i] * flicker[i] + pole_drive[i] * normal();
          deviation += flicker[i];
        end
        // white frequency noise as a phase step of variance S/2 times the step
        deviation += $sqrt(0.5 * white_psd / (STEP * 1e-9)) * normal();
      end
      frequency = tuning(vpin);
      cycles += (frequency + deviation) * STEP * 1e-9;
      fraction = cycles - $floor(cycles);
      for (int k = 0; k < 7; k++)
        next[k] = level(k, vpin, fraction);
    end
    count = count + longint'($countones(next ^ state));
    state = next;
  endtask

  initial begin
    string path;
    if (!$value$plusargs("model_params=%s", path)) $fatal(1, "no +model_params=FILE");
    load(path);
    random_state = noise_seed ^ 64'h9E3779B97F4A7C15;
    if (random_state == 0) random_state = 64'h2545F4914F6CDD1D;
    noise_setup();
    #(STEP / 2);
    forever begin
      advance();
      #(STEP);
    end
  end

endmodule


// CONVERTER
module isetta_model #(
  parameter realtime START = 200.0       // en to both rings running, ns
) (
  input  real              vinp,         // source voltages behind the bench's 500 ohm
  input  real              vinn,
  input  logic             clk,
  input  logic             en,
  output logic [3:0]       code,
  output logic             valid,
  output longint unsigned  transitions_a,
  output longint unsigned  transitions_b
);

  logic       run = 1'b0;
  realtime    risen = 0.0;
  logic [6:0] phase_a, phase_b;
  logic [6:0] even_a, even_b, odd_a, odd_b;
  logic       select = 1'b0;
  logic [1:0] enable_sync = '0;
  logic       gate_open;
  logic       gclk;

  // HEADERS AND KICK
  initial forever begin
    @(posedge en);
    risen = $realtime;
  end

  initial forever begin
    #(1.0);
    run = en && ($realtime - risen >= START);
  end

  // RINGS
  // Ring A runs from inn and ring B from inp.
  isetta_ring_model #(.NAME("a")) ring_a (.vsource(vinn), .run(run), .phase(phase_a), .transitions(transitions_a));
  isetta_ring_model #(.NAME("b")) ring_b (.vsource(vinp), .run(run), .phase(phase_b), .transitions(transitions_b));

  // CLOCK GATE
  // Two-flop synchroniser on the ungated clock and a latch gate, as in the control block.
  always_ff @(posedge clk)
    enable_sync <= {enable_sync[0], en};

  always_latch
    if (!clk) gate_open = enable_sync[1];

  assign gclk = clk & gate_open;

  // SAMPLERS
  // Two banks take alternate edges of the gated clock, as the bank select in the samplers does.
  always_ff @(posedge gclk) begin
    select <= !select;
    if (!select) begin
      even_a <= phase_a;
      even_b <= phase_b;
    end else begin
      odd_a <= phase_a;
      odd_b <= phase_b;
    end
  end

  isetta_fdc fdc (.clk(gclk), .en(en), .even_a(even_a), .even_b(even_b), .odd_a(odd_a), .odd_b(odd_b),
                  .code(code), .valid(valid));

endmodule
