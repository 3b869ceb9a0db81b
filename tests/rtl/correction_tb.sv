// Correction logic testbench

`timescale 1ns / 1ps

module correction_tb;

  localparam int SAMPLES = 40;
  localparam real VREF = 0.4;

  logic clk = 1'b1;
  logic rst_n;
  logic [14:0] raw = '0;
  logic [7:0] d;
  logic valid;

  correction dut (.clk(clk), .rst_n(rst_n), .raw(raw), .d(d), .valid(valid));

  always #50 clk = ~clk;

  // Stage bits of every sample, as {qh, ql}, and the flash as a thermometer
  logic [1:0] bits [0:SAMPLES-1][1:6];
  logic [2:0] flash [0:SAMPLES-1];
  int expected [0:SAMPLES-1];
  real vin [0:SAMPLES-1];
  int failures = 0;
  int checked = 0;

  // Resolve one sample with ideal 1.5-bit stages and a 2-bit flash
  task automatic convert(input int n);
    real residue;
    int code;
    residue = vin[n];
    for (int stage = 1; stage <= 6; stage++) begin
      bits[n][stage] = {residue > VREF / 4, residue > -VREF / 4};
      code = int'(bits[n][stage][1]) + int'(bits[n][stage][0]) - 1;
      residue = 2.0 * residue - code * VREF;
    end
    flash[n] = {residue > VREF / 2, residue > 0.0, residue > -VREF / 2};
    code = $floor((vin[n] + VREF) / (2.0 * VREF) * 256.0);
    expected[n] = code < 0 ? 0 : (code > 255 ? 255 : code);
  endtask

  initial begin
    // Build a ramp with over-range samples at both ends
    for (int n = 0; n < SAMPLES; n++) begin
      vin[n] = -0.45 + 0.9 * (n + 0.37) / SAMPLES;
      convert(n);
    end

    // Place one comparator bubble (qh without ql) on a sample whose stage 3 decides mid
    for (int n = 0; n < SAMPLES; n++) begin
      if (bits[n][3] == 2'b01) begin
        bits[n][3] = 2'b10;
        $display("bubble placed on sample %0d, stage 3", n);
        break;
      end
    end

    // Check that reset leaves no unknown output
    #1 rst_n = 1'b0;
    #4;
    if ((^{d, valid}) === 1'bx) begin
      $display("MISS outputs unknown in reset: d %b valid %b", d, valid);
      failures++;
    end
    #5 rst_n = 1'b1;
  end

  // Drive each stage half a cycle later than the one before it
  int half = 0;
  always @(clk) begin
    half++;
    #1;
    for (int stage = 1; stage <= 7; stage++) begin
      int n;
      if ((half - stage) % 2 == 0 && half >= stage) begin
        n = (half - stage) / 2;
        if (n < SAMPLES) begin
          if (stage == 7) raw[14:12] = flash[n];
          else raw[2*stage-1 -: 2] = bits[n][stage];
        end
      end
    end
  end

  // Check the code four cycles after its sample
  always @(posedge clk) begin
    #10;
    if (half % 2 == 0 && half / 2 - 4 >= 0 && half / 2 - 4 < SAMPLES) begin
      int n;
      n = half / 2 - 4;
      checked++;
      if (d !== expected[n][7:0] || valid !== 1'b1) begin
        failures++;
        $display("MISS sample %0d vin %f: d %0d expected %0d valid %b", n, vin[n], d, expected[n], valid);
      end
    end
    if (half / 2 - 4 >= SAMPLES) begin
      $display("correction_tb: %0d samples checked, %0d failures", checked, failures);
      if (checked != SAMPLES || failures != 0) $fatal(1, "correction_tb FAILED");
      $display("correction_tb PASSED");
      $finish;
    end
  end

endmodule
