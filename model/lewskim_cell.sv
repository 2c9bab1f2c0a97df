`timescale 1ns / 1ps
module lewskim_cell (
  input  logic [3:0] SEL,
  input  logic       CAL,
  input  logic       PHI1,
  input  logic       PHI2,
  input  logic       SKIM,
  input  logic       PRESET,
  input  logic       RST,
  input  logic       STEER,
  input  logic       RANGE,
  input  logic       SH,
  input  logic       RSEL,
  input  real        IDET0,
  input  real        IDET1,
  input  real        IDET2,
  input  real        IDET3,
  input  real        ICAL,
  output real        INT,
  output real        HOLD,
  output real        OUT,
  output real        NOISE
);

  // fitted per range (0 low, 1 high); the skimmer's terms at the range's two ends, a and b
  real current_a[2], current_b[2];
  real mirror_a[2], mirror_b[2];
  real switch_a[2], switch_b[2];
  real droop_a[2], droop_b[2];
  real cint[2], eta[2], pedestal[2];
  real vrst, sh_gain, sh_offset, sf_gain, sf_offset;
  real noise_square;

  // state of the sub-frame
  real i_memory;
  real t_skim_on;
  real i_detector;
  real t_steer_on;
  real skim_error;
  int  range_index;

  function automatic real across(input real at_a, input real at_b, input real i, input int r);
    return at_a + (at_b - at_a) * $ln(i / current_a[r]) / $ln(current_b[r] / current_a[r]);
  endfunction

  function automatic real detector_current();
    case (SEL)
      4'b0001: return IDET0;
      4'b0010: return IDET1;
      4'b0100: return IDET2;
      4'b1000: return IDET3;
      default: return 0.0;
    endcase
  endfunction

  function automatic real skim_current(input real t);
    return i_memory + droop(t);
  endfunction

  real i_calibrated;
  function automatic real droop(input real t);
    return across(droop_a[range_index], droop_b[range_index], i_calibrated, range_index) * (t - t_skim_on) * 1e-9;
  endfunction

  // parameters
  initial begin : load
    string path, line;
    logic [8*16:1] name;
    real value;
    int fd, got, count;
    count = 0;
    noise_square = 0.0;
    if (!$value$plusargs("model_params=%s", path)) $fatal(1, "lewskim_cell: no +model_params=FILE");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "lewskim_cell: cannot read %s", path);
    while ($fgets(line, fd)) begin
      if (line.len() < 2 || line.substr(0, 0) == "#") continue;
      got = $sscanf(line, "%s %f", name, value);
      if (got != 2) $fatal(1, "lewskim_cell: unreadable line in %s: %s", path, line);
      if (name != "noise") count++;
      case (name)
        "current_a_lo": current_a[0] = value;   "current_a_hi": current_a[1] = value;
        "current_b_lo": current_b[0] = value;   "current_b_hi": current_b[1] = value;
        "mirror_a_lo":  mirror_a[0] = value;    "mirror_a_hi":  mirror_a[1] = value;
        "mirror_b_lo":  mirror_b[0] = value;    "mirror_b_hi":  mirror_b[1] = value;
        "switch_a_lo":  switch_a[0] = value;    "switch_a_hi":  switch_a[1] = value;
        "switch_b_lo":  switch_b[0] = value;    "switch_b_hi":  switch_b[1] = value;
        "droop_a_lo":   droop_a[0] = value;     "droop_a_hi":   droop_a[1] = value;
        "droop_b_lo":   droop_b[0] = value;     "droop_b_hi":   droop_b[1] = value;
        "cint_lo":      cint[0] = value;        "cint_hi":      cint[1] = value;
        "eta_lo":       eta[0] = value;         "eta_hi":       eta[1] = value;
        "pedestal_lo":  pedestal[0] = value;    "pedestal_hi":  pedestal[1] = value;
        "vrst":         vrst = value;
        "sh_gain":      sh_gain = value;
        "sh_offset":    sh_offset = value;
        "sf_gain":      sf_gain = value;
        "sf_offset":    sf_offset = value;
        "noise":        noise_square += value * value;
        default:        $fatal(1, "lewskim_cell: unknown parameter %0s in %s", name, path);
      endcase
    end
    $fclose(fd);
    if (count != 27 || noise_square == 0.0)
      $fatal(1, "lewskim_cell: %0d parameters and no noise term in %s, 27 and the terms expected", count, path);
    NOISE = $sqrt(noise_square);
    INT = vrst;
    HOLD = sh_gain * vrst + sh_offset;
    OUT = 0.0;
    i_memory = 0.0;
    i_calibrated = 0.0;
    skim_error = 0.0;
    range_index = 0;
  end

  // memorize: the mirror's tenth of ICAL, then the switches' charge as PHI1 and PHI2 open
  always @(negedge PHI1) if (!PRESET) begin
    range_index = RANGE ? 1 : 0;
    i_calibrated = ICAL / 10.0;
    i_memory = i_calibrated * (1.0 + across(mirror_a[range_index], mirror_b[range_index], i_calibrated, range_index));
  end

  always @(negedge PHI2) if (!PRESET)
    i_memory = i_memory * (1.0 + across(switch_a[range_index], switch_b[range_index], i_calibrated, range_index));

  always @(posedge PRESET) i_memory = 0.0;

  // skim from the memory, which droops from here on
  always @(posedge SKIM) t_skim_on = $realtime;

  // the skim error as the skim bench reads it, at RST's opening
  always @(negedge RST) if (SKIM && i_calibrated > 0.0)
    skim_error = skim_current($realtime) / i_calibrated - 1.0;

  // integrate: the signal and the skim's error over the window
  int integrate_range;
  always @(posedge STEER) begin
    t_steer_on = $realtime;
    i_detector = detector_current();
    integrate_range = RANGE ? 1 : 0;
  end

  always @(negedge STEER) begin : integrate
    real t_mid, i_net;
    t_mid = ($realtime + t_steer_on) / 2.0;
    i_net = i_detector - (SKIM ? skim_current(t_mid) : 0.0);
    INT = vrst + pedestal[integrate_range]
          - eta[integrate_range] * i_net * ($realtime - t_steer_on) * 1e-9 / cint[integrate_range];
  end

  always @(posedge RST) INT = vrst;

  // sample and follower
  always @(INT or SH) if (SH) HOLD = sh_gain * INT + sh_offset;
  always @(HOLD or RSEL) OUT = RSEL ? sf_gain * HOLD + sf_offset : 0.0;

endmodule
