// Testbench wrapper that feeds the logic its input words inside the whole-circuit decks.
`timescale 1ns / 1ps

module imacal_cosim (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       speed,
  input  logic [1:0] program_select,  // 0 midscale, 1 five static words, 2 tone
  output logic       din_take,
  output logic       ph1,
  output logic       ph2,
  output logic       speed_q,
  output logic [7:0] therm
);

  localparam int FRAMES_PER_TONE = 1280;  // 2 kHz at 2.56 MHz, 400 Hz at 512 kHz
  localparam int FRAMES_PER_WORD = 64;
  localparam real TONE_AMPLITUDE = 29204.0;  // -1 dBFS of 32767

  logic [15:0] din;
  int frame;

  imacal_logic logic_core (
    .clk(clk), .rst_n(rst_n), .speed(speed), .din(din),
    .din_take(din_take), .ph1(ph1), .ph2(ph2), .speed_q(speed_q), .therm(therm)
  );

  // STATIC WORDS
  function automatic logic [15:0] static_word(input int index);
    case (index)
      0: return -16'sd29491;
      1: return -16'sd14746;
      2: return 16'sd0;
      3: return 16'sd14746;
      default: return 16'sd29491;
    endcase
  endfunction

  // NEXT WORD AFTER EACH TAKE
  always @(negedge din_take or negedge rst_n) begin
    if (!rst_n) frame <= 0;
    else frame <= frame + 1;
  end

  always_comb begin
    case (program_select)
      2'd1: din = static_word(frame / FRAMES_PER_WORD);
      2'd2: din = $rtoi($floor(TONE_AMPLITUDE * $sin(6.283185307179586 * frame / FRAMES_PER_TONE) + 0.5));
      default: din = 16'd0;
    endcase
  end

endmodule
