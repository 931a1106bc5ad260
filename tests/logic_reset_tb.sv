// Reset test of imacal_logic: every output must be known from the assertion of RST_N on.
`timescale 1ns / 1ps

module logic_reset_tb;

  localparam realtime HALF_PERIOD = 24.4140625;  // 20.48 MHz

  logic clk = 1'b0;
  logic clock_on = 1'b0;
  logic rst_n = 1'b1;
  logic speed = 1'b0;
  logic [15:0] din = 16'h1234;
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

  always #(HALF_PERIOD) if (clock_on) clk = ~clk;

  logic [11:0] unknown_bits = '0;
  int failures = 0;
  int samples = 0;
  int frames = 0;

  task automatic sample(input bit in_reset);
    logic [11:0] outputs;
    outputs = {din_take, ph1, ph2, speed_q, therm};
    samples++;
    for (int bit_index = 0; bit_index < 12; bit_index++)
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) unknown_bits[bit_index] = 1'b1;
    if (in_reset && (ph1 !== 1'b0 || ph2 !== 1'b0 || din_take !== 1'b0)) begin
      failures++;
      $display("failure at %0t: PH1 %b PH2 %b DIN_TAKE %b in reset", $time, ph1, ph2, din_take);
    end
    if (ph1 === 1'b1 && ph2 === 1'b1) begin
      failures++;
      $display("failure at %0t: PH1 and PH2 high together", $time);
    end
  endtask

  task automatic run_frames(input int count);
    int seen;
    seen = 0;
    while (seen < count) begin
      @(negedge clk);
      sample(1'b0);
      if (din_take === 1'b1) begin
        seen++;
        frames++;
        din = $urandom;
      end
    end
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 0);

    // Power-up: flops unknown, no clock yet
    #10 rst_n = 1'b0;
    #1 sample(1'b1);

    // Clock running in reset
    clock_on = 1'b1;
    repeat (6) begin
      @(negedge clk);
      sample(1'b1);
    end

    // Release between edges, then frames in both modes
    #5 rst_n = 1'b1;
    repeat (2) begin
      @(negedge clk);
      sample(1'b0);
    end
    run_frames(20);
    #3 speed = 1'b1;
    run_frames(100);

    // Assert again inside PH2 without a clock edge: PH2 must drop at once
    wait (ph2 === 1'b1);
    #(HALF_PERIOD / 2) rst_n = 1'b0;
    #1 sample(1'b1);
    repeat (4) begin
      @(negedge clk);
      sample(1'b1);
    end
    #11 rst_n = 1'b1;

    // The first frame after release is slow, then SPEED_Q follows SPEED
    fork
      begin
        @(posedge din_take);
        if (speed_q !== 1'b0) begin
          failures++;
          $display("failure: first frame after reset not in the slow mode");
        end
      end
      run_frames(60);
    join
    if (frames < 150) begin
      failures++;
      $display("failure: only %0d frames after reset", frames);
    end

    $display("samples = %0d", samples);
    $display("frames = %0d", frames);
    $display("unknown_outputs = %0d", $countones(unknown_bits));
    $display("failures = %0d", failures);
    $finish;
  end

  // Stop a hung simulation as a failure
  initial begin
    #1ms;
    $display("failure: simulation timed out");
    $fatal(1, "timeout");
  end

endmodule
