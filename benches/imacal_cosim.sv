// Testbench wrapper that feeds the logic its input words inside the whole-circuit decks.
`timescale 1ns / 1ps

module imacal_cosim (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       speed,
  input  logic [1:0] program_select,  // 0 midscale, 1 one static word (+level), 2 tone
  output logic       din_take,
  output logic       ph1,
  output logic       ph2,
  output logic       speed_q,
  output logic [7:0] therm
);

  localparam int FRAMES_PER_TONE = 1280;  // 2 kHz at 2.56 MHz, 400 Hz at 512 kHz
  localparam real TONE_AMPLITUDE = 29204.0;  // -1 dBFS of 32767

  logic [15:0] din;
  int frame;
  int level;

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

  // STATIC WORD CHOSEN BY +level
  // Without the plusarg the static program holds the first word; the decks always give it, and
  // their code check against the bit-true loop of the word they meant catches a wrong one.
  initial begin
    if (!$value$plusargs("level=%d", level)) level = 0;
    if (level < 0 || level > 4) $fatal(1, "imacal_cosim: +level=%0d is not one of the five static words", level);
  end

  // NEXT WORD AFTER EACH TAKE
  always @(negedge din_take or negedge rst_n) begin
    if (!rst_n) frame <= 0;
    else frame <= frame + 1;
  end

  always_comb begin
    case (program_select)
      2'd1: din = static_word(level);
      2'd2: din = $rtoi($floor(TONE_AMPLITUDE * $sin(6.283185307179586 * frame / FRAMES_PER_TONE) + 0.5));
      default: din = 16'd0;
    endcase
  end

  // SEGMENT START
  // With +first_frame=F the run continues one continuous run from its absolute frame F. After each
  // reset release, and before the first frame edge, the bit-true state of frame F given by the other
  // plusargs is written into the logic by hierarchical assignment. The plusargs are plain integers,
  // because d_cosim passes only numbers through sim_args unchanged.
  bit load_state;
  int first_frame;
  int state_x1;
  int state_x2;
  int state_x3;
  int state_word;
  int state_pointer;

  initial begin
    load_state = $value$plusargs("first_frame=%d", first_frame);
    if (load_state) begin
      if (!$value$plusargs("x1=%d", state_x1)) $fatal(1, "imacal_cosim: +first_frame without +x1");
      if (!$value$plusargs("x2=%d", state_x2)) $fatal(1, "imacal_cosim: +first_frame without +x2");
      if (!$value$plusargs("x3=%d", state_x3)) $fatal(1, "imacal_cosim: +first_frame without +x3");
      if (!$value$plusargs("word=%d", state_word)) $fatal(1, "imacal_cosim: +first_frame without +word");
      if (!$value$plusargs("pointer=%d", state_pointer)) $fatal(1, "imacal_cosim: +first_frame without +pointer");
      if (first_frame < 0 || state_pointer < 0 || state_pointer > 7)
        $fatal(1, "imacal_cosim: state out of range (first_frame %0d, pointer %0d)", first_frame, state_pointer);
      $display("imacal_cosim: frame %0d loaded after reset: x1 %0d x2 %0d x3 %0d word %0d pointer %0d",
               first_frame, state_x1, state_x2, state_x3, state_word, state_pointer);
    end
  end

  always @(posedge logic_core.rst_sync_n) begin
    if (load_state) begin
      @(negedge clk);
      logic_core.modulator.x1 = state_x1;
      logic_core.modulator.x2 = state_x2;
      logic_core.modulator.x3 = state_x3;
      logic_core.modulator.word = state_word;
      logic_core.dwa.pointer = state_pointer;
      frame = first_frame;
    end
  end

endmodule
