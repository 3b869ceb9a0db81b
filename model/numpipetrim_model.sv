// numpipetrim real-number model

`timescale 1ns / 1ps

module numpipetrim_model (
    input  logic        clk,
    input  real         vin,
    output logic [14:0] raw,
    output logic [7:0]  code,
    output logic [14:0] decisions,
    output real         residues [1:6]
);

  localparam int STAGES = 6;
  localparam real VREF = 0.4;

  // Parameters, ideal until the file is read
  real gain [1:STAGES];
  real step [1:STAGES];
  real offset [1:STAGES];
  real mismatch [1:STAGES];
  real settling [1:STAGES];
  real memory [1:STAGES];
  real noise [1:STAGES];
  real high_offset [1:STAGES];
  real low_offset [1:STAGES];
  real flash_offset [0:2];
  real trim_weight [0:3];
  integer trim_code;
  integer trim_reference;
  real swing;
  real decision_delay;
  integer seed;

  initial begin
    for (int k = 1; k <= STAGES; k++) begin
      gain[k] = 2.0;
      step[k] = VREF;
      offset[k] = 0.0;
      mismatch[k] = 0.0;
      settling[k] = 0.0;
      memory[k] = 0.0;
      noise[k] = 0.0;
      high_offset[k] = 0.0;
      low_offset[k] = 0.0;
    end
    for (int f = 0; f < 3; f++) flash_offset[f] = 0.0;
    for (int b = 0; b < 4; b++) trim_weight[b] = 0.0;
    trim_code = 8;
    trim_reference = 8;
    swing = 1.0;
    decision_delay = 1.0;
    seed = 1;
    load_parameters();
  end

  // Read "name value" lines from the file given by +numpipetrim_params=FILE
  task automatic load_parameters();
    string path, line, name;
    real value;
    int file, count, index;
    if (!$value$plusargs("numpipetrim_params=%s", path)) begin
      $display("numpipetrim_model: no parameter file, ideal converter");
      return;
    end
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "numpipetrim_model: can't open parameter file %s", path);
    while (!$feof(file)) begin
      line = "";
      if ($fgets(line, file) == 0) break;
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
      count = $sscanf(line, "%s %f", name, value);
      if (count != 2) $fatal(1, "numpipetrim_model: unreadable line in %s: %s", path, line);
      set_parameter(name, value);
    end
    $fclose(file);
    $display("numpipetrim_model: parameters from %s", path);
  endtask

  // Names are NAME or NAME_K for stage K (flash_offset_0 to _2, trim_weight_0 to _3)
  task automatic set_parameter(input string name, input real value);
    int k;
    string base;
    k = 0;
    base = name;
    if (name.len() > 2 && name[name.len() - 2] == "_"
        && name[name.len() - 1] >= "0" && name[name.len() - 1] <= "9") begin
      k = name[name.len() - 1] - "0";
      base = name.substr(0, name.len() - 3);
    end
    if (base == "flash_offset" && k <= 2) flash_offset[k] = value;
    else if (base == "trim_weight" && k <= 3) trim_weight[k] = value;
    else if (base == "trim_code") trim_code = $rtoi(value);
    else if (base == "trim_reference") trim_reference = $rtoi(value);
    else if (base == "swing") swing = value;
    else if (base == "decision_delay") decision_delay = value;
    else if (base == "seed") seed = $rtoi(value);
    else if (k < 1 || k > STAGES) $fatal(1, "numpipetrim_model: unknown parameter %s", name);
    else if (base == "gain") gain[k] = value;
    else if (base == "step") step[k] = value;
    else if (base == "offset") offset[k] = value;
    else if (base == "mismatch") mismatch[k] = value;
    else if (base == "settling") settling[k] = value;
    else if (base == "memory") memory[k] = value;
    else if (base == "noise") noise[k] = value;
    else if (base == "high_offset") high_offset[k] = value;
    else if (base == "low_offset") low_offset[k] = value;
    else $fatal(1, "numpipetrim_model: unknown parameter %s", name);
  endtask

  // The functions below are static, the module default: none calls itself or runs in two
  // processes at once, and Icarus runs the model about 1.7 times as fast as with automatic ones.

  // Comparator with its offset added to the threshold
  function logic compare(input real x, input real threshold, input real offset_volts);
    return x > threshold + offset_volts;
  endfunction

  // Capacitor ratio error (and the stage-1 trim) scales Cs/Cf, so both the
  // gain above one and the DAC step
  function real ratio_gain(input real g, input real ratio_error);
    return 1.0 + (g - 1.0) * (1.0 + ratio_error);
  endfunction

  function real ratio_step(input real s, input real ratio_error);
    return s * (1.0 + ratio_error);
  endfunction

  // Stage-1 trim from the code of the block runs to the code of this part, each bit
  // with its measured weight
  function real trim_ratio(input int to_code, input int from_code);
    real change;
    change = 0.0;
    for (int b = 0; b < 4; b++)
      change += trim_weight[b] * (((to_code >> b) & 1) - ((from_code >> b) & 1));
    return change;
  endfunction

  // Flip-around MDAC: gain, DAC step and output offset from the block runs
  function real mdac(input real x, input int decision, input real g, input real s,
                               input real o);
    return g * x - s * decision + o;
  endfunction

  // Shared OTA memory: a share of the previous residue stays on its inputs
  function real carry(input real residue, input real previous, input real share);
    return residue + share * previous;
  endfunction

  // Finite settling from the previous output toward the final residue
  function real settle(input real final_value, input real start, input real error);
    return final_value + error * (start - final_value);
  endfunction

  function real clip(input real x, input real limit);
    if (x > limit) return limit;
    if (x < -limit) return -limit;
    return x;
  endfunction

  // Sampled kT/C noise, seeded
  function real sampled_noise(input real rms);
    if (rms == 0.0) return 0.0;
    return rms * $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  // One sample through the pipeline: {flash, stage bits, code}
  localparam int WIDTH = 3 + 2 * STAGES + 8;

  real held [1:STAGES];  // last residue of each OTA, odd stages read it from the even one

  function logic [WIDTH-1:0] convert(input real sample);
    real x, residue, start, g, s, ratio;
    int decision, sum;
    logic high, low;
    logic [2*STAGES-1:0] bits;
    logic [2:0] flash;
    logic [7:0] clipped;
    x = sample;
    sum = 0;
    for (int k = 1; k <= STAGES; k++) begin
      x = x + sampled_noise(noise[k]);
      high = compare(x, VREF / 4, high_offset[k]);
      low = compare(x, -VREF / 4, low_offset[k]);
      bits[2*k-1 -: 2] = {high, low};
      decision = int'(high) + int'(low) - 1;
      ratio = mismatch[k] + ((k == 1) ? trim_ratio(trim_code, trim_reference) : 0.0);
      g = ratio_gain(gain[k], ratio);
      s = ratio_step(step[k], ratio);
      // the OTA last drove the even stage of the previous sample before an odd stage,
      // and this sample's odd stage before an even stage
      start = (k % 2 == 1) ? held[k + 1] : held[k - 1];
      residue = mdac(x, decision, g, s, offset[k]);
      residue = carry(residue, start, memory[k]);
      residue = settle(residue, start, settling[k]);
      residue = clip(residue, swing);
      held[k] = residue;
      sum += (decision + 1) << (7 - k);
      x = residue;
    end
    flash = {compare(x, VREF / 2, flash_offset[2]), compare(x, 0.0, flash_offset[1]),
             compare(x, -VREF / 2, flash_offset[0])};
    sum += int'(flash[2]) + int'(flash[1]) + int'(flash[0]);
    clipped = (sum > 255) ? 8'd255 : ((sum < 0) ? 8'd0 : 8'(sum));
    return {flash, bits, clipped};
  endfunction

  // Decision pipeline: entry 0 is the sample taken at the last falling edge
  logic [2:0] flash_line [0:4];
  logic [2*STAGES-1:0] bits_line [0:4];
  logic [7:0] code_line [0:4];
  real residue_line [0:4][1:STAGES];

  initial begin
    for (int k = 1; k <= STAGES; k++) held[k] = 0.0;
    for (int n = 0; n <= 4; n++) begin
      flash_line[n] = '0;
      bits_line[n] = '0;
      code_line[n] = '0;
      for (int k = 1; k <= STAGES; k++) residue_line[n][k] = 0.0;
    end
    raw = '0;
    code = 8'd0;
    decisions = '0;
    for (int k = 1; k <= STAGES; k++) residues[k] = 0.0;
  end

  // Sample at the falling clock edge, where stage 1 samples, and fire odd stages and flash
  always @(negedge clk) begin
    for (int n = 4; n > 0; n--) begin
      flash_line[n] = flash_line[n - 1];
      bits_line[n] = bits_line[n - 1];
      code_line[n] = code_line[n - 1];
      for (int k = 1; k <= STAGES; k++) residue_line[n][k] = residue_line[n - 1][k];
    end
    {flash_line[0], bits_line[0], code_line[0]} = convert(vin);
    for (int k = 1; k <= STAGES; k++) residue_line[0][k] = held[k];
    raw[1:0] <= #(decision_delay) bits_line[0][1:0];
    raw[5:4] <= #(decision_delay) bits_line[1][5:4];
    raw[9:8] <= #(decision_delay) bits_line[2][9:8];
    raw[14:12] <= #(decision_delay) flash_line[3];
  end

  // Even stages fire after the rising edge, and the code leaves with correction's d,
  // together with every decision and residue of its sample
  always @(posedge clk) begin
    raw[3:2] <= #(decision_delay) bits_line[0][3:2];
    raw[7:6] <= #(decision_delay) bits_line[1][7:6];
    raw[11:10] <= #(decision_delay) bits_line[2][11:10];
    code <= code_line[3];
    decisions <= {flash_line[3], bits_line[3]};
    for (int k = 1; k <= STAGES; k++) residues[k] <= residue_line[3][k];
  end

endmodule
