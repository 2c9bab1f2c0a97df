`timescale 1ns / 1ps
module model_frames;
  `include "sequenced_cell.svh"
  real low, high, signal, background[4];
  int  frames, frame = 0, detector = 0;

  // the system calibrates each detector at its background of the frame
  real calibration = 0.0;
  always @* ical = cal ? calibration : 0.0;

  // backgrounds step across the range from frame to frame, a different order on each detector
  function automatic real level(input int n, input int k);
    return low + (high - low) * ((7 * n + 5 * k) % 16) / 15.0;
  endfunction

  always @(posedge sel[0] or posedge sel[1] or posedge sel[2] or posedge sel[3])
    if (!preset)
      for (int k = 0; k < 4; k++)
        if (sel[k]) begin
          background[k] = level(frame, k);
          idet[k] = background[k] + signal;
          calibration = 10.0 * background[k];
        end

  always @(negedge sh) if (!preset) begin : sample
    int n, k;
    real bg;
    n = frame;
    k = detector;
    bg = background[k];
    detector = (detector + 1) % 4;
    if (detector == 0) frame++;
    #5500;
    $display("frame %0d detector %0d background %.6e out %.9f", n, k, bg, out_v);
    if (n == frames - 1 && k == 3) $finish;
  end

  initial begin
    if (!$value$plusargs("low=%f", low)) $fatal(1, "model_frames: no +low");
    if (!$value$plusargs("high=%f", high)) $fatal(1, "model_frames: no +high");
    if (!$value$plusargs("signal=%f", signal)) $fatal(1, "model_frames: no +signal");
    if (!$value$plusargs("frames=%d", frames)) $fatal(1, "model_frames: no +frames");
    if (!$value$plusargs("range=%d", range_in)) $fatal(1, "model_frames: no +range");
    for (int k = 0; k < 4; k++) begin
      background[k] = level(0, k);
      idet[k] = background[k];
    end
    #1000 rst_n = 1'b1;
    #1000 en = 1'b1;
  end
endmodule
