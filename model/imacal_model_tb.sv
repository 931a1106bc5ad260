// The chip's logic driving the real-number model, one input word a frame from a file.
`timescale 1ns / 1ps

module imacal_model_tb;

  localparam int MAX_FRAMES = 1 << 17;
  localparam realtime HALF_PERIOD = 24.4140625;  // 20.48 MHz

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic speed = 1'b0;
  logic [15:0] din = '0;
  wire din_take;
  wire ph1;
  wire ph2;
  wire speed_q;
  wire [7:0] therm;
  real vo, vg, pin, pin_last;
  int frames_done;

  imacal_logic logic_block (
    .clk(clk),
    .rst_n(rst_n),
    .speed(speed),
    .din(din),
    .din_take(din_take),
    .ph1(ph1),
    .ph2(ph2),
    .speed_q(speed_q),
    .therm(therm)
  );

  imacal_model analog_block (
    .ph1(ph1),
    .ph2(ph2),
    .therm(therm),
    .vo(vo),
    .vg(vg),
    .pin(pin),
    .pin_last(pin_last),
    .frames(frames_done)
  );

  always #(HALF_PERIOD) clk = ~clk;

  logic [15:0] words [0:MAX_FRAMES-1];
  string words_path;
  int frames;
  int mode;
  int taken;

  initial begin
    if (!$value$plusargs("words=%s", words_path)) $fatal(1, "missing +words");
    if (!$value$plusargs("frames=%d", frames)) $fatal(1, "missing +frames");
    if (!$value$plusargs("speed=%d", mode)) $fatal(1, "missing +speed");
    if (frames > MAX_FRAMES) $fatal(1, "%0d frames, %0d at most", frames, MAX_FRAMES);
    $readmemh(words_path, words, 0, frames - 1);

    // RESET
    speed = mode[0];
    repeat (4) @(posedge clk);
    #7 rst_n = 1'b1;

    // WORDS
    taken = 0;
    while (taken < frames) begin
      @(negedge clk);
      if (din_take) begin
        din = words[taken];
        taken = taken + 1;
      end
    end

    // The last word's frame ends with its PH2.
    wait (frames_done >= frames);
    $finish;
  end

endmodule
