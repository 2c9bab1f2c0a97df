// Every window is a whole number of 100 ns counts at the 10 MHz clock, the shortest
// being the 100 ns gaps that order SEL, SKIM and RST, so the low range's 265.2 us
// sub-frame fits a 12-bit count.
module sequencer #(
  // window lengths in clock counts, low range (0.88 pF) and high range (8.8 pF)
  parameter int TMEM_LO  = 600,
  parameter int TMEM_HI  = 150,
  parameter int TFINE_LO = 1500,
  parameter int TFINE_HI = 350,
  parameter int THOLD    = 5,
  parameter int TSKIM_LO = 400,
  parameter int TSKIM_HI = 100,
  parameter int TINT     = 120,
  parameter int TSAMP    = 20,
  parameter int TRES     = 5,
  // gaps that order the edges
  parameter int TMBB     = 2,   // SKIM closes before CAL opens
  parameter int TRSO     = 2,   // RST opens before the drain is steered to INT
  parameter int TSKOFF   = 1,   // SKIM opens after the drain is steered back
  parameter int TSRST    = 1,   // RST closes after SH falls
  parameter int TNOV     = 1    // SEL non-overlap
) (
  input  logic       CLK,
  input  logic       RST_N,
  input  logic       EN,
  input  logic       RANGE,
  output logic [3:0] SEL,
  output logic       CAL,
  output logic       PHI1,
  output logic       PHI2,
  output logic       SKIM,
  output logic       PRESET,
  output logic       RST,
  output logic       STEER,
  output logic       SH,
  output logic       RSEL,
  output logic       RANGE_OUT
);

  localparam int TEND_LO = TMEM_LO + TFINE_LO + THOLD + TSKIM_LO + TRSO + TINT + TSAMP + TRES;
  localparam int TEND_HI = TMEM_HI + TFINE_HI + THOLD + TSKIM_HI + TRSO + TINT + TSAMP + TRES;
  localparam int W = $clog2(TEND_LO > TEND_HI ? TEND_LO : TEND_HI);

  // edge positions in a sub-frame, counted from the rise of SEL
  function automatic logic [W-1:0] at(input logic hi, input int lo_count, input int hi_count);
    return hi ? W'(hi_count) : W'(lo_count);
  endfunction

  logic         reset_meta, reset_sync_n;
  logic         en_meta, en_sync;
  logic         range_meta, range_sync;
  logic         run, background, range_q;
  logic [1:0]   detector;
  logic [W-1:0] count;

  // reset: asserted at once, released on the clock
  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) {reset_sync_n, reset_meta} <= 2'b00;
    else        {reset_sync_n, reset_meta} <= {reset_meta, 1'b1};

  // EN and RANGE come from the system's clock domain or a pad
  always_ff @(posedge CLK or negedge reset_sync_n)
    if (!reset_sync_n) begin
      {en_sync, en_meta} <= 2'b00;
      {range_sync, range_meta} <= 2'b00;
    end else begin
      {en_sync, en_meta} <= {en_meta, EN};
      {range_sync, range_meta} <= {range_meta, RANGE};
    end

  logic [W-1:0] t_mem, t_fine, t_hold, t_mbb, t_skim, t_rso, t_int, t_samp, t_end;
  logic [W-1:0] t_cal_off, t_skim_on, t_rst_open, t_steer_on, t_steer_off, t_skim_off;
  logic [W-1:0] t_sh_off, t_rst_close, t_sel_off;

  always_comb begin
    t_mem       = at(range_q, TMEM_LO, TMEM_HI);
    t_fine      = t_mem + at(range_q, TFINE_LO, TFINE_HI);
    t_hold      = t_fine + W'(THOLD);
    t_skim_on   = t_hold;
    t_cal_off   = t_hold + W'(TMBB);
    t_rst_open  = t_hold + at(range_q, TSKIM_LO, TSKIM_HI);
    t_steer_on  = t_rst_open + W'(TRSO);
    t_steer_off = t_steer_on + W'(TINT);
    t_skim_off  = t_steer_off + W'(TSKOFF);
    t_sh_off    = t_steer_off + W'(TSAMP);
    t_rst_close = t_sh_off + W'(TSRST);
    t_end       = at(range_q, TEND_LO, TEND_HI);
    t_sel_off   = t_end - W'(TNOV);
  end

  wire last_count    = count == t_end - W'(1);
  wire last_detector = detector == 2'd3;

  // frame counter; RANGE is taken only at a frame boundary, where the cell is in reset,
  // and EN low lets the running sub-frame end before the cell parks
  always_ff @(posedge CLK or negedge reset_sync_n)
    if (!reset_sync_n) begin
      run        <= 1'b0;
      background <= 1'b0;
      range_q    <= 1'b0;
      detector   <= 2'd0;
      count      <= '0;
    end else if (!run) begin
      if (en_sync) begin
        run        <= 1'b1;
        background <= 1'b1;
        range_q    <= range_sync;
        detector   <= 2'd0;
        count      <= '0;
      end
    end else if (last_count) begin
      count    <= '0;
      detector <= detector + 2'd1;
      if (!en_sync) run <= 1'b0;
      if (last_detector) begin
        background <= 1'b0;
        range_q    <= range_sync;
      end
    end else begin
      count <= count + W'(1);
    end

  // the lines, decoded from the count and registered, so that none glitches
  logic [3:0] sel_d;
  logic       cal_d, phi1_d, phi2_d, skim_d, preset_d, rst_d, steer_d, sh_d;
  wire        skims = run && !background;

  always_comb begin
    sel_d    = (run && count < t_sel_off) ? 4'b0001 << detector : 4'b0000;
    cal_d    = skims && count < t_cal_off;
    phi1_d   = skims && count < t_mem;
    phi2_d   = skims && count < t_fine;
    skim_d   = skims && count >= t_skim_on && count < t_skim_off;
    steer_d  = skims && count >= t_steer_on && count < t_steer_off;
    sh_d     = run && count >= t_skim_on && count < t_sh_off;
    rst_d    = !(run && count >= t_rst_open && count < t_rst_close);
    // the background frame ends with SEL3, ahead of the first memorize; PRESET stays high
    // if EN has gone, since the cell parks instead
    preset_d = !run || (background && !(last_detector && count >= t_sel_off && en_sync));
  end

  always_ff @(posedge CLK or negedge reset_sync_n)
    if (!reset_sync_n) begin
      SEL       <= 4'b0000;
      CAL       <= 1'b0;
      PHI1      <= 1'b0;
      PHI2      <= 1'b0;
      SKIM      <= 1'b0;
      PRESET    <= 1'b1;
      RST       <= 1'b1;
      STEER     <= 1'b0;
      SH        <= 1'b0;
      RSEL      <= 1'b0;
    end else begin
      SEL       <= sel_d;
      CAL       <= cal_d;
      PHI1      <= phi1_d;
      PHI2      <= phi2_d;
      SKIM      <= skim_d;
      PRESET    <= preset_d;
      RST       <= rst_d;
      STEER     <= steer_d;
      SH        <= sh_d;
      RSEL      <= run;
    end

  // RANGE_OUT moves on the falling edge, in the middle of the select gap, so that it never
  // shares an edge with a select
  always_ff @(negedge CLK or negedge reset_sync_n)
    if (!reset_sync_n) RANGE_OUT <= 1'b0;
    else               RANGE_OUT <= range_q;

endmodule
