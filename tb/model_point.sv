`timescale 1ns / 1ps
module model_point;
  `include "sequenced_cell.svh"
  real background, signal;
  int  steer_falls = 0;

  // the system's calibration: ten times the selected detector's background while CAL is high
  always @* ical = (cal && sel != 4'b0000) ? 10.0 * background : 0.0;

  // the signal joins the background with the first skimming frame
  always @(negedge preset) if (rsel) for (int k = 0; k < 4; k++) idet[k] = background + signal;

  initial begin
    if (!$value$plusargs("background=%f", background)) $fatal(1, "model_point: no +background");
    if (!$value$plusargs("signal=%f", signal)) $fatal(1, "model_point: no +signal");
    for (int k = 0; k < 4; k++) idet[k] = background;
    #1000 rst_n = 1'b1;
    #1000 en = 1'b1;
  end

  // detector 0's sub-frame of the second skimming frame
  always @(negedge steer) begin
    steer_falls++;
    if (steer_falls == 5) begin
      #1000;
      $display("model_int_v = %.9f", int_v);
      $display("model_skim_error_pct = %.6f", 100.0 * unit.skim_error);
      $display("model_noise_mv = %.6f", 1e3 * noise_v);
      @(posedge sel[1]);
      #5000;
      $display("model_out_v = %.9f", out_v);
      $finish;
    end
  end

  initial begin
    #20_000_000;
    $fatal(1, "model_point: no fifth integration within 20 ms");
  end
endmodule
