// Testbench of the whole-circuit wrapper: runs one program and logs THERM per frame from the first DIN_TAKE.
`timescale 1ns / 1ps

module cosim_tb;

  localparam realtime HALF_PERIOD = 24.4140625;  // 20.48 MHz

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic speed;
  logic [1:0] program_select;
  wire din_take;
  wire ph1;
  wire ph2;
  wire speed_q;
  wire [7:0] therm;

  imacal_cosim dut (
    .clk(clk),
    .rst_n(rst_n),
    .speed(speed),
    .program_select(program_select),
    .din_take(din_take),
    .ph1(ph1),
    .ph2(ph2),
    .speed_q(speed_q),
    .therm(therm)
  );

  always #(HALF_PERIOD) clk = ~clk;

  string frame_path;
  int program_number;
  int speed_value;
  int frames;
  int frame_file;
  int frame;

  initial begin
    if (!$value$plusargs("program=%d", program_number)) $fatal(1, "missing +program");
    if (!$value$plusargs("frames=%d", frames)) $fatal(1, "missing +frames");
    if (!$value$plusargs("frame_log=%s", frame_path)) $fatal(1, "missing +frame_log");
    if (!$value$plusargs("speed=%d", speed_value)) speed_value = 1;
    program_select = program_number[1:0];
    speed = speed_value[0];
    frame_file = $fopen(frame_path, "w");
    if (frame_file == 0) $fatal(1, "cannot open %s", frame_path);

    // RESET
    // Released between edges at 150 ns, as in the whole-circuit decks.
    #150 rst_n = 1'b1;

    // FRAMES
    frame = 0;
    while (frame < frames) begin
      @(negedge clk);
      if (din_take === 1'b1) begin
        $fdisplay(frame_file, "%02x", therm);
        frame = frame + 1;
      end
    end
    $fclose(frame_file);
    $finish;
  end

endmodule
