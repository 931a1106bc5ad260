// Third-order, 9-level delta-sigma loop with saturating integrators, advanced once a frame.
`timescale 1ns / 1ps

module imacal_modulator (
  input  logic clk,
  input  logic rst_n,
  input  logic take,                // load DIN at this edge
  input  logic advance,             // frame edge: integrators step
  input  logic signed [15:0] din,
  output logic signed [3:0] level   // -4..4, from the present x3
);

  `include "imacal_coefficients.svh"

  function automatic logic signed [SUM_WIDTH-1:0] saturate(input logic signed [SUM_WIDTH-1:0] x, input int width);
    logic signed [SUM_WIDTH-1:0] high;
    logic signed [SUM_WIDTH-1:0] low;
    high = (SUM_WIDTH'(1) <<< (width - 1)) - 1;
    low = -high - 1;
    if (x > high) return high;
    if (x < low) return low;
    return x;
  endfunction

  logic signed [15:0] word;
  logic signed [X1_WIDTH-1:0] x1;
  logic signed [X2_WIDTH-1:0] x2;
  logic signed [X3_WIDTH-1:0] x3;

  logic signed [SUM_WIDTH-1:0] rounded;
  logic signed [SUM_WIDTH-1:0] level_wide;
  logic signed [SUM_WIDTH-1:0] sum1;
  logic signed [SUM_WIDTH-1:0] sum2;
  logic signed [SUM_WIDTH-1:0] sum3;
  logic signed [SUM_WIDTH-1:0] x2_next;

  // QUANTIZER
  always_comb begin
    rounded = (SUM_WIDTH'(x3) + (SUM_WIDTH'(1) <<< (QUANTIZER_SHIFT - 1))) >>> QUANTIZER_SHIFT;
    if (rounded > MAX_LEVEL) level_wide = MAX_LEVEL;
    else if (rounded < -MAX_LEVEL) level_wide = -MAX_LEVEL;
    else level_wide = rounded;
    level = 4'(level_wide);
  end

  // INTEGRATORS
  always_comb begin
    sum1 = SUM_WIDTH'(x1) + SUM_WIDTH'(word) - level_wide * LEVEL_COUNTS;
    sum2 = SUM_WIDTH'(x2) + scale_c1(SUM_WIDTH'(x1)) - scale_g(SUM_WIDTH'(x3)) - level_wide * A2_COUNTS;
    x2_next = saturate(sum2, X2_WIDTH);
    sum3 = SUM_WIDTH'(x3) + scale_c2(x2_next) - level_wide * A3_COUNTS;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      word <= '0;
      x1 <= '0;
      x2 <= '0;
      x3 <= '0;
    end else begin
      if (take) word <= din;
      if (advance) begin
        x1 <= X1_WIDTH'(saturate(sum1, X1_WIDTH));
        x2 <= X2_WIDTH'(x2_next);
        x3 <= X3_WIDTH'(saturate(sum3, X3_WIDTH));
      end
    end
  end

endmodule
