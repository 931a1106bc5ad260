// VO from a file at the model's sub-steps drives the model's buffer alone; the pin's frame means go to a record.
`timescale 1ns / 1ps

module imacal_buffer_tb;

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

  // INPUT
  // The first line holds the frame count and the pin at the first frame's start; then one frame a line,
  // VO's mean over each of the parameters' sub-steps.
  string input_path, output_path;
  int input_file, output_file, frames, found;
  real h, v, area, piece;
  initial begin
    if (!$value$plusargs("vo_table=%s", input_path)) $fatal(1, "missing +vo_table");
    if (!$value$plusargs("out=%s", output_path)) $fatal(1, "missing +out");
    #1;
    input_file = $fopen(input_path, "r");
    if (input_file == 0) $fatal(1, "cannot open %s", input_path);
    output_file = $fopen(output_path, "w");
    if (output_file == 0) $fatal(1, "cannot open %s", output_path);
    if ($fscanf(input_file, "%d %f", frames, analog_block.pin_now) != 2) $fatal(1, "%s: no first line", input_path);
    h = analog_block.frame_time / analog_block.substeps;
    for (int frame = 0; frame < frames; frame++) begin
      area = 0.0;
      for (int k = 0; k < analog_block.substeps; k++) begin
        found = $fscanf(input_file, "%f", v);
        if (found != 1) $fatal(1, "%s: frame %0d ends after %0d sub-steps", input_path, frame, k);
        analog_block.buffer_follow(analog_block.buffer_transfer(v), h, piece);
        area += piece;
      end
      $fdisplay(output_file, "%.12e", area / analog_block.frame_time);
    end
    $fdisplay(output_file, "# frames %0d out_of_range %0d", frames, analog_block.out_of_range);
    $fclose(output_file);
    $finish;
  end

endmodule
