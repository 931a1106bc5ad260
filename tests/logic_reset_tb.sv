// Reset test of imacal_logic and of the bench wrapper: every output must be known from the assertion of RST_N on.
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

  // BENCH WRAPPER, ONE A PROGRAM
  // d_cosim sets every input to 0 before time 0 without an event, so no process wakes on it: the
  // wrappers' reset and program inputs start that way and the reset acts on the first clock edge.
  localparam int PROGRAMS = 3;
  logic [2*PROGRAMS-1:0] programs = 6'b10_01_00;
  logic wrapper_rst_n = 1'b0;
  bit wrapper_clocked = 1'b0;
  wire [12*PROGRAMS-1:0] wrapper_outputs;  // 12 bits a program, ordered as the logic's below

  for (genvar index = 0; index < PROGRAMS; index++) begin : wrapper
    imacal_cosim cosim (
      .clk(clk),
      .rst_n(wrapper_rst_n),
      .speed(speed),
      .program_select(programs[2*index +: 2]),
      .din_take(wrapper_outputs[12*index + 11]),
      .ph1(wrapper_outputs[12*index + 10]),
      .ph2(wrapper_outputs[12*index + 9]),
      .speed_q(wrapper_outputs[12*index + 8]),
      .therm(wrapper_outputs[12*index +: 8])
    );
  end

  always @(rst_n) if (clock_on) wrapper_rst_n = rst_n;
  always @(posedge clk) wrapper_clocked <= 1'b1;

  always #(HALF_PERIOD) if (clock_on) clk = ~clk;

  logic [11:0] unknown_bits = '0;
  logic [12*PROGRAMS-1:0] wrapper_unknown_bits = '0;
  int wrapper_unknown;
  int failures = 0;
  int samples = 0;
  int frames = 0;

  task automatic sample(input bit in_reset);
    logic [11:0] outputs;
    outputs = {din_take, ph1, ph2, speed_q, therm};
    samples++;
    for (int bit_index = 0; bit_index < 12; bit_index++)
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) unknown_bits[bit_index] = 1'b1;
    for (int index = 0; index < PROGRAMS && wrapper_clocked; index++)
      for (int bit_index = 0; bit_index < 12; bit_index++)
        if (wrapper_outputs[12*index + bit_index] !== 1'b0 && wrapper_outputs[12*index + bit_index] !== 1'b1) begin
          if (!wrapper_unknown_bits[12*index + bit_index])
            $display("failure at %0t: wrapper output bit %0d of program %0d is %b", $time, bit_index, index,
                     wrapper_outputs[12*index + bit_index]);
          wrapper_unknown_bits[12*index + bit_index] = 1'b1;
        end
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
    for (int index = 0; index < PROGRAMS; index++) begin
      wrapper_unknown = 0;
      for (int bit_index = 0; bit_index < 12; bit_index++)
        wrapper_unknown += wrapper_unknown_bits[12*index + bit_index];
      $display("unknown_wrapper_outputs_%0d = %0d", index, wrapper_unknown);
    end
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
