// Slot counter and registered phase, strobe and mode outputs of one frame.
`timescale 1ns / 1ps

module imacal_phase (
  input  logic clk,
  input  logic rst_n,
  input  logic speed,     // synchronised SPEED
  output logic speed_q,   // mode of the running frame
  output logic ph1,
  output logic ph2,
  output logic din_take,  // high in slot 0
  output logic advance    // last slot: the frame edge follows
);

  // SLOT MAP
  // The counter holds the slots left in the frame (last slot - slot number),
  // so its reset value of zero makes the first edge after release a frame edge
  // and every flop resets to zero.
  localparam logic [5:0] SLOW_LAST = 6'd39;
  localparam logic [5:0] SLOW_PH1_LAST = 6'd18;
  localparam logic [5:0] SLOW_PH2_FIRST = 6'd20;
  localparam logic [5:0] FAST_LAST = 6'd7;
  localparam logic [5:0] FAST_PH1_LAST = 6'd2;
  localparam logic [5:0] FAST_PH2_FIRST = 6'd4;

  logic [5:0] remaining;
  logic [5:0] remaining_next;
  logic mode_next;
  logic [5:0] last;
  logic [5:0] ph1_low;
  logic [5:0] ph2_high;

  always_comb begin
    advance = remaining == 6'd0;
    mode_next = advance ? speed : speed_q;
    last = mode_next ? FAST_LAST : SLOW_LAST;
    ph1_low = last - (mode_next ? FAST_PH1_LAST : SLOW_PH1_LAST);
    ph2_high = last - (mode_next ? FAST_PH2_FIRST : SLOW_PH2_FIRST);
    remaining_next = advance ? last : remaining - 6'd1;
  end

  // Outputs are decoded from the next slot and registered, so they change
  // on the clock edge that starts the slot and never glitch.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      remaining <= 6'd0;
      speed_q <= 1'b0;
      ph1 <= 1'b0;
      ph2 <= 1'b0;
      din_take <= 1'b0;
    end else begin
      remaining <= remaining_next;
      speed_q <= mode_next;
      ph1 <= !advance && remaining_next >= ph1_low;
      ph2 <= remaining_next <= ph2_high;
      din_take <= advance;
    end
  end

endmodule
