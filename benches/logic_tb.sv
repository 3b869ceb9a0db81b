// Correction logic against the converter model

`timescale 1ns / 1ps

module logic_tb;

  localparam real FULL_SCALE = 0.8;
  localparam int RAMP_SAMPLES = 1024;
  localparam int SINE_SAMPLES = 1024;
  localparam int SINE_CYCLES = 31;
  localparam int OVER_SAMPLES = 96;
  localparam int SAMPLES = RAMP_SAMPLES + SINE_SAMPLES + OVER_SAMPLES;
  localparam int RESET_CYCLES = 8;
  localparam int LATENCY = 4;

  logic clk = 1'b1;
  logic rst_n;
  real vin = 0.0;
  logic [14:0] raw;
  logic [7:0] model_code;
  logic [7:0] d;
  logic valid;

  numpipetrim_model model (.clk(clk), .vin(vin), .raw(raw), .code(model_code));
  correction dut (.clk(clk), .rst_n(rst_n), .raw(raw), .d(d), .valid(valid));

  always #50 clk = ~clk;

  // Samples, phases and counts
  real level [0:SAMPLES-1];
  int phase [0:SAMPLES-1];
  string phase_name [0:2] = '{"ramp", "sine", "over-range"};
  int checked [0:2] = '{0, 0, 0};
  int failures [0:2] = '{0, 0, 0};
  int total_checked = 0;
  int total_failures = 0;
  bit seen [0:255];
  int codes = 0;
  string vcd;

  // Build a ramp a little past both ends and a near full-scale sine
  initial begin
    for (int n = 0; n < RAMP_SAMPLES; n++) begin
      level[n] = -0.525 * FULL_SCALE + 1.05 * FULL_SCALE * (n + 0.5) / RAMP_SAMPLES;
      phase[n] = 0;
    end
    for (int n = 0; n < SINE_SAMPLES; n++) begin
      level[RAMP_SAMPLES + n] = 0.4975 * FULL_SCALE * $sin(2.0 * 3.14159265358979 * SINE_CYCLES * (n + 0.25) / SINE_SAMPLES);
      phase[RAMP_SAMPLES + n] = 1;
    end

    // Alternate over-range samples between the ends, so that every stage swings fully
    for (int n = 0; n < OVER_SAMPLES; n++) begin
      real depth;
      depth = 0.5 * FULL_SCALE * (1.01 + 0.02 * (n % 8) + 0.6 * ((n / 8) % 2));
      level[RAMP_SAMPLES + SINE_SAMPLES + n] = (n % 2) ? -depth : depth;
      phase[RAMP_SAMPLES + SINE_SAMPLES + n] = 2;
    end

    // Dump the logic's activity when asked
    if ($value$plusargs("vcd=%s", vcd)) begin
      $dumpfile(vcd);
      $dumpvars(0, dut);
    end
  end

  // Hold reset for the first cycles and release it after a rising edge
  initial begin
    #1 rst_n = 1'b0;
    repeat (RESET_CYCLES) @(posedge clk);
    #10 rst_n = 1'b1;
  end

  // Stop a run that never reaches its last sample, which leaves the counts unprinted
  initial begin
    #((RESET_CYCLES + SAMPLES + LATENCY + 10) * 100);
    $display("MISS run stopped before its last sample");
    $finish;
  end

  // Present one sample a cycle, steady well before the falling edge
  int cycle = 0;
  always @(posedge clk) begin
    cycle <= cycle + 1;
    #5;
    if (cycle >= RESET_CYCLES && cycle - RESET_CYCLES < SAMPLES) vin = level[cycle - RESET_CYCLES];
  end

  // Compare every valid code with the model's code for the same sample
  always @(posedge clk) begin
    int sample;
    #20;
    sample = cycle - RESET_CYCLES - LATENCY;
    if (valid === 1'b1 && sample >= 0 && sample < SAMPLES) begin
      checked[phase[sample]]++;
      if (!$isunknown(model_code) && !seen[model_code]) begin
        seen[model_code] = 1'b1;
        codes++;
      end
      if (d !== model_code) begin
        failures[phase[sample]]++;
        if (failures[phase[sample]] <= 10)
          $display("MISS sample %0d (%s) vin %.4f V: d %0d model %0d", sample, phase_name[phase[sample]], level[sample], d, model_code);
      end
    end else if (valid !== 1'b0 && cycle > RESET_CYCLES) begin
      total_failures++;
      $display("MISS cycle %0d: valid is %b", cycle, valid);
    end
    if (sample == SAMPLES - 1) begin
      for (int k = 0; k < 3; k++) begin
        $display("%s: %0d samples checked, %0d failures", phase_name[k], checked[k], failures[k]);
        total_checked += checked[k];
        total_failures += failures[k];
      end
      $display("checked = %0d", total_checked);
      $display("expected = %0d", SAMPLES);
      $display("codes = %0d", codes);
      $display("failures = %0d", total_failures);
      $finish;
    end
  end

endmodule
