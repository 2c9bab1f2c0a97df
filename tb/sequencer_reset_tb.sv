`timescale 1ns / 1ps

module sequencer_reset_tb;

  logic       CLK = 1'b0;
  logic       RST_N, EN, RANGE;
  logic [3:0] SEL;
  logic       CAL, PHI1, PHI2, SKIM, PRESET, RST, STEER, SH, RSEL, RANGE_OUT;

  always #50 CLK = ~CLK;

  sequencer dut (
    .CLK(CLK), .RST_N(RST_N), .EN(EN), .RANGE(RANGE),
    .SEL(SEL), .CAL(CAL), .PHI1(PHI1), .PHI2(PHI2), .SKIM(SKIM), .PRESET(PRESET), .RST(RST),
    .STEER(STEER), .SH(SH), .RSEL(RSEL), .RANGE_OUT(RANGE_OUT)
  );

  localparam int NBITS = 14;
  wire [NBITS-1:0] outputs = {RANGE_OUT, RSEL, SH, STEER, RST, PRESET, SKIM, PHI2, PHI1, CAL, SEL};

  function automatic string name(input int b);
    case (b)
      0, 1, 2, 3: return $sformatf("SEL%0d", b);
      4:  return "CAL";
      5:  return "PHI1";
      6:  return "PHI2";
      7:  return "SKIM";
      8:  return "PRESET";
      9:  return "RST";
      10: return "STEER";
      11: return "SH";
      12: return "RSEL";
      default: return "RANGE_OUT";
    endcase
  endfunction

  // every output bit, at every clock edge once RST_N has first been asserted
  bit  asserted;
  bit  unknown[NBITS];
  real first_seen[NBITS];

  always @(CLK)
    if (asserted)
      for (int b = 0; b < NBITS; b++)
        if ($isunknown(outputs[b]) && !unknown[b]) begin
          unknown[b] = 1'b1;
          first_seen[b] = $realtime;
        end

  // the sequence must have run and been cut mid-frame for the count to mean anything
  bit cut_mid_frame, restarted;

  initial begin
    int count;
    EN = 1'b1;
    RANGE = 1'b1;
    RST_N = 1'b0;
    asserted = 1'b1;
    #1030 RST_N = 1'b1;

    // into the first skimming frame, then reset in its second sub-frame
    wait (SEL[1] === 1'b1 && PRESET === 1'b0);
    #20023;
    cut_mid_frame = SEL[1] === 1'b1 && CAL === 1'b1;
    RST_N = 1'b0;
    #1000 RST_N = 1'b1;

    // the run starts again with its background frame
    wait (SEL[0] === 1'b1);
    restarted = PRESET === 1'b1;
    #60023;

    count = 0;
    for (int b = 0; b < NBITS; b++)
      if (unknown[b]) begin
        count++;
        $display("UNKNOWN %0s at %0.4f us", name(b), first_seen[b] / 1000.0);
      end
    if (!cut_mid_frame || !restarted)
      $display("error: the reset test did not cut a running frame and restart it");
    else
      $display("unknown_outputs = %0d", count);
    $finish;
  end

  initial begin
    #2.0ms;
    $display("error: the reset test stalled");
    $finish;
  end

endmodule
