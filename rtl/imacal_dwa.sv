// Data-weighted averaging of eight unit elements: a rotating pointer selects the units of each level.
`timescale 1ns / 1ps

module imacal_dwa (
  input  logic clk,
  input  logic rst_n,
  input  logic advance,
  input  logic signed [3:0] level,  // -4..4
  output logic [7:0] therm          // bit i: unit i to VREFP
);

  logic [2:0] pointer;
  logic [3:0] count;
  logic [7:0] mask;
  logic [15:0] rotated;

  // UNIT SELECTION
  always_comb begin
    count = 4'(level + 4'sd4);
    mask = 8'((9'd1 << count) - 9'd1);
    rotated = {mask, mask} << pointer;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      pointer <= 3'd0;
      therm <= 8'h00;
    end else if (advance) begin
      pointer <= pointer + count[2:0];
      therm <= rotated[15:8];
    end
  end

endmodule
