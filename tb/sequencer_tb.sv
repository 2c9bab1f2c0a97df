`timescale 1ns / 1ps

module sequencer_tb;

  logic       CLK = 1'b0;
  logic       RST_N, EN, RANGE;
  logic [3:0] SEL;
  logic       CAL, PHI1, PHI2, SKIM, PRESET, RST, STEER, SH, RSEL, RANGE_OUT;
  real        IDET0, IDET1, IDET2, IDET3, ICAL;
  real        INT, HOLD, OUT, NOISE;

  always #50 CLK = ~CLK;

  sequencer dut (
    .CLK(CLK), .RST_N(RST_N), .EN(EN), .RANGE(RANGE),
    .SEL(SEL), .CAL(CAL), .PHI1(PHI1), .PHI2(PHI2), .SKIM(SKIM), .PRESET(PRESET), .RST(RST),
    .STEER(STEER), .SH(SH), .RSEL(RSEL), .RANGE_OUT(RANGE_OUT)
  );

  lewskim_cell unit_cell (
    .SEL(SEL), .CAL(CAL), .PHI1(PHI1), .PHI2(PHI2), .SKIM(SKIM), .PRESET(PRESET), .RST(RST),
    .STEER(STEER), .RANGE(RANGE_OUT), .SH(SH), .RSEL(RSEL),
    .IDET0(IDET0), .IDET1(IDET1), .IDET2(IDET2), .IDET3(IDET3), .ICAL(ICAL),
    .INT(INT), .HOLD(HOLD), .OUT(OUT), .NOISE(NOISE)
  );

  sequencer_checks checks (
    .EN(EN), .RANGE(RANGE),
    .SEL(SEL), .CAL(CAL), .PHI1(PHI1), .PHI2(PHI2), .SKIM(SKIM), .PRESET(PRESET), .RST(RST),
    .STEER(STEER), .SH(SH), .RSEL(RSEL), .RANGE_OUT(RANGE_OUT)
  );

  // detector currents in amperes, low range; the high range carries ten times each.
  // detector 0 has no signal, the commonest case.
  real background[4] = '{50.0e-9, 65.0e-9, 80.0e-9, 100.0e-9};
  real signal[4]     = '{0.0, 10.0e-9, 25.0e-9, 40.0e-9};
  real scale;

  always @(RANGE_OUT) begin
    scale = RANGE_OUT === 1'b1 ? 10.0 : 1.0;
    IDET0 = scale * (background[0] + signal[0]);
    IDET1 = scale * (background[1] + signal[1]);
    IDET2 = scale * (background[2] + signal[2]);
    IDET3 = scale * (background[3] + signal[3]);
  end

  // calibration at ten times the selected detector's background, while CAL is high
  always @(CAL or SEL or RANGE_OUT)
    if (CAL !== 1'b1) ICAL = 0.0;
    else case (SEL)
      4'b0001: ICAL = 10.0 * scale * background[0];
      4'b0010: ICAL = 10.0 * scale * background[1];
      4'b0100: ICAL = 10.0 * scale * background[2];
      4'b1000: ICAL = 10.0 * scale * background[3];
      default: ICAL = 0.0;
    endcase

  // waveforms only on request, for the timing diagram
  string vcd;
  initial
    if ($value$plusargs("vcd=%s", vcd)) begin
      $dumpfile(vcd);
      $dumpvars(0, SEL, CAL, PHI1, PHI2, SKIM, PRESET, RST, STEER, SH, RSEL, RANGE_OUT);
    end

  // the next rise of SEL k, then some way into its sub-frame; the 23 ns keeps the pins
  // off the clock's edges
  task automatic into_select(input int k, input real microseconds);
    wait (SEL[k] === 1'b0);
    wait (SEL[k] === 1'b1);
    #(microseconds * 1000.0 + 23.0);
  endtask

  initial begin
    IDET0 = 0.0;
    IDET1 = 0.0;
    IDET2 = 0.0;
    IDET3 = 0.0;
    ICAL = 0.0;
    RST_N = 1'b0;
    EN = 1'b0;
    RANGE = 1'b0;
    #1030 RST_N = 1'b1;
    #2000 EN = 1'b1;

    // low range: background frame, two skimming frames, a RANGE pulse inside the first
    into_select(0, 1.0);
    into_select(0, 1.0);
    into_select(2, 20.0);
    RANGE = 1'b1;
    #30000 RANGE = 1'b0;
    into_select(1, 30.0);
    RANGE = 1'b1;

    // high range for two frames, then low again; EN falls inside a low-range sub-frame
    into_select(0, 1.0);
    into_select(0, 1.0);
    into_select(1, 5.0);
    RANGE = 1'b0;
    into_select(1, 30.0);
    EN = 1'b0;

    // parked: the range changes, then EN falls inside a high-range background frame
    wait (RSEL === 1'b0);
    #10023 RANGE = 1'b1;
    #10000 EN = 1'b1;
    into_select(3, 5.0);
    EN = 1'b0;

    // a whole high-range background frame, a skimming frame, then low range
    wait (RSEL === 1'b0);
    #20023 EN = 1'b1;
    into_select(0, 1.0);
    into_select(0, 1.0);
    into_select(2, 5.0);
    RANGE = 1'b0;
    into_select(0, 1.0);
    into_select(0, 1.0);

    checks.report();
    $finish;
  end

  // a sequence that stalls fails instead of running on
  initial begin
    #8.0ms;
    checks.fail("the stimulus did not reach its end by 8 ms");
    checks.report();
    $finish;
  end

endmodule
