`timescale 1ns / 1ps

// d_cosim maps its node lists to these two vectors element by element, in[0] and out[0] first
module sequencer_cosim (
  input  wire [0:3]  in,
  output wire [0:13] out
);

  sequencer sequencer (
    .CLK       (in[0]),
    .RST_N     (in[1]),
    .EN        (in[2]),
    .RANGE     (in[3]),
    .SEL       ({out[3], out[2], out[1], out[0]}),
    .CAL       (out[4]),
    .PHI1      (out[5]),
    .PHI2      (out[6]),
    .SKIM      (out[7]),
    .PRESET    (out[8]),
    .RST       (out[9]),
    .STEER     (out[10]),
    .SH        (out[11]),
    .RSEL      (out[12]),
    .RANGE_OUT (out[13])
  );

endmodule
