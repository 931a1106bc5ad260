// Testbench of imacal_logic: drives one word a frame and logs THERM per frame and the outputs per slot.
`timescale 1ns / 1ps

module logic_tb;

  localparam int MAX_FRAMES = 1 << 16;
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

  imacal_logic dut (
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

  always #(HALF_PERIOD) clk = ~clk;

  logic [15:0] words [0:MAX_FRAMES-1];
  string words_path;
  string frame_path;
  string slot_path;
  int frames;
  int initial_speed;
  int speed_change;
  int reset_at;
  int frame_file;
  int slot_file;
  int frame;
  int level;

  initial begin
    if (!$value$plusargs("words=%s", words_path)) $fatal(1, "missing +words");
    if (!$value$plusargs("frames=%d", frames)) $fatal(1, "missing +frames");
    if (!$value$plusargs("frame_log=%s", frame_path)) $fatal(1, "missing +frame_log");
    if (!$value$plusargs("speed=%d", initial_speed)) initial_speed = 0;
    if (!$value$plusargs("speed_change=%d", speed_change)) speed_change = -1;
    if (!$value$plusargs("reset_at=%d", reset_at)) reset_at = -1;
    slot_file = 0;
    if ($value$plusargs("slot_log=%s", slot_path)) slot_file = $fopen(slot_path, "w");
    $readmemh(words_path, words, 0, frames - 1);
    frame_file = $fopen(frame_path, "w");
    if (frame_file == 0) $fatal(1, "cannot open %s", frame_path);

    // RESET
    speed = initial_speed[0];
    repeat (4) @(posedge clk);
    #7 rst_n = 1'b1;

    // FRAMES
    frame = 0;
    level = 0;
    while (frame < frames) begin
      @(negedge clk);
      if (dut.rst_sync_n) begin
        if (slot_file != 0) $fdisplay(slot_file, "%0d %0d %0d %0d %0d", din_take, ph1, ph2, speed_q, speed);
        if (dut.advance) level = dut.level;
        if (din_take) begin
          $fdisplay(frame_file, "%02x %0d", therm, level);
          din = words[frame];
          frame = frame + 1;
        end
      end
    end
    $fclose(frame_file);
    if (slot_file != 0) $fclose(slot_file);
    $finish;
  end

  // RESET MID-RUN
  // RST_N falls between clock edges, is held for three clocks and released as at the start.
  initial begin
    #1;
    if (reset_at >= 0) begin
      wait (frame == reset_at);
      @(negedge clk);
      #11 rst_n = 1'b0;
      din = '0;
      level = 0;
      repeat (3) @(posedge clk);
      #7 rst_n = 1'b1;
    end
  end

  // SPEED CHANGE
  // SPEED toggles between clock edges, as an asynchronous pin would.
  initial begin
    #1;
    if (speed_change >= 0) begin
      wait (frame == speed_change);
      @(negedge clk);
      #13 speed = ~speed;
    end
  end

endmodule
