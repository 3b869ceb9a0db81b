// Correction logic reset test

`timescale 1ns / 1ps

module logic_reset_tb;

  localparam int RUN_CYCLES = 40;

  logic clk = 1'b1;
  logic rst_n;
  logic [14:0] raw = 'x;
  logic [7:0] d;
  logic valid;
  logic in_reset = 1'b0;
  int observed = 0;
  int unknown = 0;
  int seed = 7;

  correction dut (.clk(clk), .rst_n(rst_n), .raw(raw), .d(d), .valid(valid));

  always #50 clk = ~clk;

  // Count unknown output bits halfway through every half cycle
  always @(clk) begin
    #25;
    if (in_reset || rst_n === 1'b1) begin
      logic [8:0] outputs;
      outputs = {valid, d};
      for (int index = 0; index < 9; index++) begin
        observed++;
        if (outputs[index] === 1'bx || outputs[index] === 1'bz) unknown++;
      end
    end
  end

  // Fresh comparator decisions after every clock edge once out of reset
  always @(clk) begin
    #2;
    if (rst_n === 1'b1) raw = $random(seed);
  end

  task automatic hold_reset(input int cycles);
    rst_n = 1'b0;
    #1 in_reset = 1'b1;
    repeat (cycles) @(posedge clk);
    #5 raw = $random(seed);
    #5 rst_n = 1'b1;
    in_reset = 1'b0;
  endtask

  initial begin
    // Assert at power-up with undecided comparators, then again in mid-cycle
    #1 hold_reset(3);
    repeat (RUN_CYCLES) @(posedge clk);
    #30 hold_reset(2);
    repeat (RUN_CYCLES) @(posedge clk);
    $display("observed = %0d", observed);
    $display("minimum = %0d", 9 * 2 * 2 * RUN_CYCLES);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
