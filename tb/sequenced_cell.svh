// the sequencer driving the model, for the model's testbenches
logic clk = 1'b0, rst_n = 1'b0, en = 1'b0, range_in = 1'b0;
logic [3:0] sel;
logic cal, phi1, phi2, skim, preset, rst, steer, sh, rsel, range_cell;
real idet[4], ical, int_v, hold_v, out_v, noise_v;

sequencer control (
  .CLK(clk), .RST_N(rst_n), .EN(en), .RANGE(range_in),
  .SEL(sel), .CAL(cal), .PHI1(phi1), .PHI2(phi2), .SKIM(skim), .PRESET(preset), .RST(rst),
  .STEER(steer), .SH(sh), .RSEL(rsel), .RANGE_OUT(range_cell)
);

lewskim_cell unit (
  .SEL(sel), .CAL(cal), .PHI1(phi1), .PHI2(phi2), .SKIM(skim), .PRESET(preset), .RST(rst),
  .STEER(steer), .RANGE(range_cell), .SH(sh), .RSEL(rsel),
  .IDET0(idet[0]), .IDET1(idet[1]), .IDET2(idet[2]), .IDET3(idet[3]), .ICAL(ical),
  .INT(int_v), .HOLD(hold_v), .OUT(out_v), .NOISE(noise_v)
);

always #50 clk = ~clk;
