// Modulator, DWA and phase logic of the calibration DAC, clocked at 20.48 MHz.
`timescale 1ns / 1ps

module imacal_logic (
  input  logic clk,
  input  logic rst_n,
  input  logic speed,
  input  logic [15:0] din,
  output logic din_take,
  output logic ph1,
  output logic ph2,
  output logic speed_q,
  output logic [7:0] therm
);

  logic rst_sync_n;
  logic speed_sync;
  logic advance;
  logic signed [3:0] level;

  imacal_reset reset (
    .clk(clk),
    .rst_n(rst_n),
    .rst_sync_n(rst_sync_n)
  );

  imacal_sync speed_synchroniser (
    .clk(clk),
    .rst_n(rst_sync_n),
    .in(speed),
    .out(speed_sync)
  );

  imacal_phase phase (
    .clk(clk),
    .rst_n(rst_sync_n),
    .speed(speed_sync),
    .speed_q(speed_q),
    .ph1(ph1),
    .ph2(ph2),
    .din_take(din_take),
    .advance(advance)
  );

  imacal_modulator modulator (
    .clk(clk),
    .rst_n(rst_sync_n),
    .take(din_take),
    .advance(advance),
    .din(din),
    .level(level)
  );

  imacal_dwa dwa (
    .clk(clk),
    .rst_n(rst_sync_n),
    .advance(advance),
    .level(level),
    .therm(therm)
  );

endmodule
