`timescale 1ns / 1ps
module model_linearity;
  `include "sequenced_cell.svh"
  real background, step;
  int  steps, taken = 0, read = 0;

  always @* ical = (cal && sel != 4'b0000) ? 10.0 * background : 0.0;

  // each skimming sub-frame takes the next signal step; OUT is read 5 us into the next one
  always @(posedge sel[0] or posedge sel[1] or posedge sel[2] or posedge sel[3])
    if (!preset) begin
      for (int k = 0; k < 4; k++) if (sel[k]) idet[k] = background + step * taken;
      taken++;
    end

  always @(negedge sh) if (!preset) begin : sample
    real signal_now;
    signal_now = step * read;
    read++;
    #5500;
    $display("step %0d signal %.6e out %.9f", read - 1, signal_now, out_v);
    if (read == steps) $finish;
  end

  initial begin
    if (!$value$plusargs("background=%f", background)) $fatal(1, "model_linearity: no +background");
    if (!$value$plusargs("step=%f", step)) $fatal(1, "model_linearity: no +step");
    if (!$value$plusargs("steps=%d", steps)) $fatal(1, "model_linearity: no +steps");
    if (!$value$plusargs("range=%d", range_in)) $fatal(1, "model_linearity: no +range");
    for (int k = 0; k < 4; k++) idet[k] = background;
    #1000 rst_n = 1'b1;
    #1000 en = 1'b1;
  end
endmodule
