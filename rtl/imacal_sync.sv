// Synchronisers of the asynchronous inputs: the release of RST_N and SPEED.
`timescale 1ns / 1ps

// Reset asserts with RST_N at once and releases on the second clock edge after it.
module imacal_reset (
  input  logic clk,
  input  logic rst_n,
  output logic rst_sync_n
);

  logic stage;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      stage <= 1'b0;
      rst_sync_n <= 1'b0;
    end else begin
      stage <= 1'b1;
      rst_sync_n <= stage;
    end
  end

endmodule

// Two flops for SPEED.
module imacal_sync (
  input  logic clk,
  input  logic rst_n,
  input  logic in,
  output logic out
);

  logic stage;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      stage <= 1'b0;
      out <= 1'b0;
    end else begin
      stage <= in;
      out <= stage;
    end
  end

endmodule
