// Cold start of the model

// Runs in Icarus Verilog 13 with the fitted parameters in kindle_params.svh.
`timescale 1ns/1ps

module cold_start_tb;
  parameter real SAMPLE_TIME = 100e-6;
  parameter real BOUND = 3e-3;
  parameter real TARGET = 2.0;

  logic light = 1'b0;
  logic hold = 1'b0;
  logic clear = 1'b0;
  logic load_en = 1'b0;
  logic pg;

  kindle_model dut (.light(light), .hold(hold), .clear(clear), .load_en(load_en), .pg(pg));
  `include "kindle_params.svh"

  // Sample the output at the comparison time
  initial begin
    #(SAMPLE_TIME * 1e9);
    $display("vout_sample_v = %.6g", dut.vout);
  end

  // Light the cell at the start and wait for the output to pass the target
  initial begin
    light = 1'b1;
    while (dut.vout < TARGET && $realtime < BOUND * 1e9)
      #(dut.STEP * 1e9);
    if (dut.vout >= TARGET)
      $display("t_2v0_us = %.6g", $realtime / 1e3);
    else
      $display("not reached: output %.4f V at the %.0f us bound", dut.vout, BOUND * 1e6);
    if ($realtime < SAMPLE_TIME * 1e9)
      #(SAMPLE_TIME * 1e9 - $realtime + 1);
    $finish;
  end
endmodule
