// numpipetrim digital correction

`timescale 1ns / 1ps

module correction (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [14:0] raw,
    output logic [7:0]  d,
    output logic        valid
);

  // Stage codes from the latched comparator pairs
  logic [1:0] code [1:6];
  logic [1:0] flash_code;

  genvar stage;
  generate
    for (stage = 1; stage <= 6; stage++) begin : stage_code
      assign code[stage] = {1'b0, raw[2*stage-1]} + {1'b0, raw[2*stage-2]};
    end
  endgenerate

  assign flash_code = {1'b0, raw[12]} + {1'b0, raw[13]} + {1'b0, raw[14]};

  // Capture even stages half a cycle after their strobe.
  // Even stages decide just after the rising edge of clk, so they are taken on the falling edge.
  logic [1:0] even2, even4, even6;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      even2 <= '0;
      even4 <= '0;
      even6 <= '0;
    end else begin
      even2 <= code[2];
      even4 <= code[4];
      even6 <= code[6];
    end
  end

  // Align every stage to the flash decision of the same sample
  logic [1:0] stage1_a, stage1_b, stage1_c;
  logic [1:0] stage2_a, stage2_b;
  logic [1:0] stage3_a, stage3_b;
  logic [1:0] stage4_a;
  logic [1:0] stage5_a;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      {stage1_a, stage1_b, stage1_c} <= '0;
      {stage2_a, stage2_b} <= '0;
      {stage3_a, stage3_b} <= '0;
      stage4_a <= '0;
      stage5_a <= '0;
    end else begin
      {stage1_a, stage1_b, stage1_c} <= {code[1], stage1_a, stage1_b};
      {stage2_a, stage2_b} <= {even2, stage2_a};
      {stage3_a, stage3_b} <= {code[3], stage3_a};
      stage4_a <= even4;
      stage5_a <= code[5];
    end
  end

  // Add with one bit of overlap per stage
  logic [8:0] sum;

  always_comb begin
    sum = ({7'b0, stage1_c} << 6)
        + ({7'b0, stage2_b} << 5)
        + ({7'b0, stage3_b} << 4)
        + ({7'b0, stage4_a} << 3)
        + ({7'b0, stage5_a} << 2)
        + ({7'b0, even6} << 1)
        + {7'b0, flash_code};
  end

  // Clip and register the output
  logic [1:0] fill;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      d     <= '0;
      valid <= 1'b0;
      fill  <= '0;
    end else begin
      d <= (sum > 9'd255) ? 8'd255 : sum[7:0];
      if (fill != 2'd3) fill <= fill + 2'd1;
      valid <= (fill == 2'd3);
    end
  end

endmodule
