// numpipetrim model runner

`timescale 1ns / 1ps

module numpipetrim_model_run;

  localparam real PERIOD = 100.0;
  localparam int LATENCY = 4;

  logic clk = 1'b0;
  real vin = 0.0;
  logic [14:0] raw;
  logic [7:0] code;
  logic [14:0] decisions;
  real residues [1:6];

  numpipetrim_model model (.clk(clk), .vin(vin), .raw(raw), .code(code), .decisions(decisions),
                           .residues(residues));

  // Clock high in the first half of each cycle, as p1 is
  always #(PERIOD / 2) clk = ~clk;

  real inputs [$];
  string input_path, code_path, decision_path;
  int input_file, code_file, decision_file, count;
  real value;

  initial begin
    // Read the input samples, one differential voltage a line
    if (!$value$plusargs("inputs=%s", input_path)) $fatal(1, "model run: no +inputs=FILE");
    if (!$value$plusargs("codes=%s", code_path)) $fatal(1, "model run: no +codes=FILE");
    input_file = $fopen(input_path, "r");
    if (input_file == 0) $fatal(1, "model run: can't open %s", input_path);
    while ($fscanf(input_file, "%f", value) == 1) inputs.push_back(value);
    if (!$feof(input_file)) $fatal(1, "model run: unreadable input in %s after %0d samples",
                                   input_path, inputs.size());
    $fclose(input_file);
    if (inputs.size() == 0) $fatal(1, "model run: no samples in %s", input_path);
    code_file = $fopen(code_path, "w");
    if (code_file == 0) $fatal(1, "model run: can't write %s", code_path);
    decision_file = 0;
    if ($value$plusargs("decisions=%s", decision_path)) begin
      decision_file = $fopen(decision_path, "w");
      if (decision_file == 0) $fatal(1, "model run: can't write %s", decision_path);
    end

    // Set each sample during the high clock phase, ahead of the falling edge that samples it
    for (int n = 0; n < inputs.size() + LATENCY; n++) begin
      @(posedge clk);
      #(PERIOD / 4);
      if (n < inputs.size()) vin = inputs[n];
      // the code of sample n - LATENCY left at this rising edge
      if (n >= LATENCY) $fdisplay(code_file, "%0d", code);
      // raw bits of the sample, flash first, and the residue of each stage
      if (n >= LATENCY && decision_file != 0)
        $fdisplay(decision_file, "%015b %.9e %.9e %.9e %.9e %.9e %.9e", decisions, residues[1],
                  residues[2], residues[3], residues[4], residues[5], residues[6]);
    end
    $fclose(code_file);
    if (decision_file != 0) $fclose(decision_file);
    $display("model run: %0d samples", inputs.size());
    $finish;
  end

endmodule
