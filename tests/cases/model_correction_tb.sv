// Model raw bus into the correction logic

`timescale 1ns / 1ps

module model_correction_tb;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  real vin = 0.0;
  logic [14:0] raw;
  logic [7:0] code, d;
  logic valid;
  int checked = 0;
  int differ = 0;
  int seed = 7;

  numpipetrim_model model (.clk(clk), .vin(vin), .raw(raw), .code(code));
  correction dut (.clk(clk), .rst_n(rst_n), .raw(raw), .d(d), .valid(valid));

  always #50 clk = ~clk;

  // Inputs across the range and beyond both ends, changed during the high phase
  initial begin
    #320 rst_n = 1'b1;
    repeat (2010) begin
      @(posedge clk);
      #25 vin = ($urandom(seed) % 1000001) / 1.0e6 - 0.5;
      seed = seed + 1;
    end
    $display("%0d cycles checked, %0d differ", checked, differ);
    $finish;
  end

  // Compare just after every rising edge once valid
  always @(posedge clk) begin
    #5;
    if (valid && checked < 2000) begin
      checked++;
      if (d !== code) begin
        differ++;
        if (differ <= 5) $display("%t: d %0d, model code %0d", $time, d, code);
      end
    end
  end

endmodule
