// Thermometer codes from a file held one a frame on the real-number model, without the logic.
`timescale 1ns / 1ps

module imacal_codes_tb;

  localparam int MAX_FRAMES = 4096;
  localparam realtime SLOT = 48.828125;

  logic ph1 = 1'b0;
  logic ph2 = 1'b0;
  logic [7:0] therm = '0;
  real vo, vg, pin, pin_last;
  int frames_done;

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

  logic [7:0] codes [0:MAX_FRAMES-1];
  string codes_path;
  int frames;

  // FRAMES
  // Eight slots: gap, PH1 in slots 1 and 2, gap, PH2 in slots 4 to 7. The model takes the settling
  // time of PH2 from its parameters, so the same frames serve either mode.
  initial begin
    if (!$value$plusargs("codes=%s", codes_path)) $fatal(1, "missing +codes");
    if (!$value$plusargs("frames=%d", frames)) $fatal(1, "missing +frames");
    if (frames > MAX_FRAMES) $fatal(1, "%0d frames, %0d at most", frames, MAX_FRAMES);
    $readmemh(codes_path, codes, 0, frames - 1);
    for (int frame = 0; frame < frames; frame++) begin
      therm = codes[frame];
      #(SLOT) ph1 = 1'b1;
      #(2 * SLOT) ph1 = 1'b0;
      #(SLOT) ph2 = 1'b1;
      #(4 * SLOT) ph2 = 1'b0;
    end
    #(SLOT) $finish;
  end

endmodule
