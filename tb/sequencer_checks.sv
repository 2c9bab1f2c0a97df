`timescale 1ns / 1ps

module sequencer_checks (
  input logic       EN,
  input logic       RANGE,
  input logic [3:0] SEL,
  input logic       CAL,
  input logic       PHI1,
  input logic       PHI2,
  input logic       SKIM,
  input logic       PRESET,
  input logic       RST,
  input logic       STEER,
  input logic       SH,
  input logic       RSEL,
  input logic       RANGE_OUT
);

  // sub-frame table, ns
  localparam real HOLD      = 500.0;
  localparam real INTEGRATE = 12000.0;
  localparam real SAMPLE    = 2000.0;
  localparam real RESET     = 500.0;

  // gaps that order the edges, ns
  localparam real CAL_AFTER_SKIM   = 200.0;
  localparam real STEER_AFTER_RST  = 200.0;
  localparam real SKIM_AFTER_STEER = 100.0;
  localparam real RST_AFTER_SH     = 100.0;
  localparam real SEL_GAP          = 100.0;

  // EN passes a two-flop synchroniser, so a start may lag EN by a few clocks
  localparam real START_LIMIT = 500.0;
  localparam real PIN_SETTLED = 1000.0;

  function automatic real memorize(input logic high);
    return high ? 15000.0 : 60000.0;
  endfunction

  function automatic real fine(input logic high);
    return high ? 35000.0 : 150000.0;
  endfunction

  function automatic real skim(input logic high);
    return high ? 10000.0 : 40000.0;
  endfunction

  function automatic real subframe(input logic high);
    return memorize(high) + fine(high) + HOLD + skim(high) + STEER_AFTER_RST + INTEGRATE + SAMPLE + RESET;
  endfunction

  // bit positions of the watched lines; SEL0 to SEL3 are bits 0 to 3
  localparam int B_CAL    = 4;
  localparam int B_PHI1   = 5;
  localparam int B_PHI2   = 6;
  localparam int B_SKIM   = 7;
  localparam int B_PRESET = 8;
  localparam int B_RST    = 9;
  localparam int B_STEER  = 10;
  localparam int B_SH     = 11;
  localparam int B_RSEL   = 12;
  localparam int B_RANGE  = 13;
  localparam int NBITS    = 14;

  function automatic string name(input int b);
    case (b)
      0, 1, 2, 3: return $sformatf("SEL%0d", b);
      B_CAL:      return "CAL";
      B_PHI1:     return "PHI1";
      B_PHI2:     return "PHI2";
      B_SKIM:     return "SKIM";
      B_PRESET:   return "PRESET";
      B_RST:      return "RST";
      B_STEER:    return "STEER";
      B_SH:       return "SH";
      B_RSEL:     return "RSEL";
      default:    return "RANGE_OUT";
    endcase
  endfunction

  wire [NBITS-1:0] lines = {RANGE_OUT, RSEL, SH, STEER, RST, PRESET, SKIM, PHI2, PHI1, CAL, SEL};

  int failures = 0;
  string where;

  task automatic fail(input string what);
    failures++;
    $display("FAIL %s", what);
  endtask

  // the open sub-frame and its edges
  logic [NBITS-1:0] was;
  bit   active, parked, open;
  int   k, run_index, subframes;
  logic high, background;
  real  started, parked_at;
  int   rises[NBITS], falls[NBITS];
  real  rise_at[NBITS], fall_at[NBITS];

  // what the bench has seen, by range or kind
  int skimming_checked[2], background_frames[2], ranges_taken[2], parks_after_en[2];
  int ranges_taken_parked, runs_started;

  // pins
  real en_rose_at = -1.0e9, en_fell_at = -1.0e9, range_pin_at = -1.0e9;
  always @(EN) if (EN) en_rose_at = $realtime; else en_fell_at = $realtime;
  always @(RANGE) range_pin_at = $realtime;

  function automatic string us(input real t);
    return $sformatf("%0.4f us", t / 1000.0);
  endfunction

  // a window from one edge to another against its length in the table
  task automatic window(input string what, input real from, input real to, input real expected);
    if (from < 0.0 || to < 0.0)
      fail($sformatf("%s: %s not measured, an edge is missing", where, what));
    else if ((to - from - expected) > 1.0 || (to - from - expected) < -1.0)
      fail($sformatf("%s: %s is %s, expected %s", where, what, us(to - from), us(expected)));
  endtask

  // exactly one rise, then one fall
  task automatic pulse_once(input int b);
    if (rises[b] != 1 || falls[b] != 1 || fall_at[b] < rise_at[b])
      fail($sformatf("%s: %s rose %0d and fell %0d times", where, name(b), rises[b], falls[b]));
  endtask

  // exactly one fall, then one rise
  task automatic opens_once(input int b);
    if (rises[b] != 1 || falls[b] != 1 || rise_at[b] < fall_at[b])
      fail($sformatf("%s: %s opened %0d and closed %0d times", where, name(b), falls[b], rises[b]));
  endtask

  task automatic quiet(input int b);
    if (rises[b] != 0 || falls[b] != 0 || was[b] !== 1'b0)
      fail($sformatf("%s: %s switched in a background sub-frame", where, name(b)));
  endtask

  function automatic real first_rise(input int b);
    return rises[b] > 0 ? rise_at[b] : -1.0;
  endfunction

  function automatic real first_fall(input int b);
    return falls[b] > 0 ? fall_at[b] : -1.0;
  endfunction

  task automatic close_subframe(input real ended, input bit to_park);
    real sel_fall;
    where = $sformatf("sub-frame %0d (SEL%0d, %0s range, %0s, from %s)", subframes, k,
                      high ? "high" : "low", background ? "background" : "skimming", us(started));
    sel_fall = first_fall(k);

    // select and length
    if (falls[k] != 1)
      fail($sformatf("%s: SEL%0d fell %0d times", where, k, falls[k]));
    window("SEL fall to the next SEL rise", sel_fall, ended, SEL_GAP);
    window("sub-frame length", started, ended, subframe(high));

    // reset and sample, in both kinds
    opens_once(B_RST);
    pulse_once(B_SH);
    window("SH fall to RST closing", first_fall(B_SH), first_rise(B_RST), RST_AFTER_SH);
    window("reset (SH fall to the next SEL rise)", first_fall(B_SH), ended, RESET);

    if (background) begin
      quiet(B_CAL);
      quiet(B_PHI1);
      quiet(B_PHI2);
      quiet(B_SKIM);
      quiet(B_STEER);
      window("SEL rise to SH rise", started, first_rise(B_SH), memorize(high) + fine(high) + HOLD);
      window("skim (SH rise to RST opening)", first_rise(B_SH), first_fall(B_RST), skim(high));
      window("RST opening to SH fall", first_fall(B_RST), first_fall(B_SH),
             STEER_AFTER_RST + INTEGRATE + SAMPLE);

      // PRESET may end only in the select gap ahead of the first memorize
      if (rises[B_PRESET] != 0)
        fail($sformatf("%s: PRESET rose inside a background sub-frame", where));
      if (falls[B_PRESET] != 0 && (to_park || run_index != 3))
        fail($sformatf("%s: PRESET fell at %s though no memorize follows", where, us(fall_at[B_PRESET])));
      else if (falls[B_PRESET] != 0 && (sel_fall < 0.0 || fall_at[B_PRESET] < sel_fall))
        fail($sformatf("%s: PRESET fell at %s, before SEL%0d", where, us(fall_at[B_PRESET]), k));
      if (run_index == 3 && !to_park)
        background_frames[high]++;
    end else begin
      if (rises[B_PRESET] != 0 || falls[B_PRESET] != 0)
        fail($sformatf("%s: PRESET switched inside a skimming sub-frame", where));

      // memorize, fine, hold
      pulse_once(B_CAL);
      pulse_once(B_PHI1);
      pulse_once(B_PHI2);
      window("SEL rise to CAL rise", started, first_rise(B_CAL), 0.0);
      window("SEL rise to PHI1 rise", started, first_rise(B_PHI1), 0.0);
      window("SEL rise to PHI2 rise", started, first_rise(B_PHI2), 0.0);
      window("memorize (SEL rise to PHI1 fall)", started, first_fall(B_PHI1), memorize(high));
      window("fine (PHI1 fall to PHI2 fall)", first_fall(B_PHI1), first_fall(B_PHI2), fine(high));
      window("hold (PHI2 fall to SKIM closing)", first_fall(B_PHI2), first_rise(B_SKIM), HOLD);

      // skim
      pulse_once(B_SKIM);
      window("SKIM closing to CAL opening", first_rise(B_SKIM), first_fall(B_CAL), CAL_AFTER_SKIM);
      window("SKIM closing to SH rise", first_rise(B_SKIM), first_rise(B_SH), 0.0);
      window("skim (SKIM closing to RST opening)", first_rise(B_SKIM), first_fall(B_RST), skim(high));

      // integrate and sample
      pulse_once(B_STEER);
      window("RST opening to STEER rise", first_fall(B_RST), first_rise(B_STEER), STEER_AFTER_RST);
      window("integrate (STEER high)", first_rise(B_STEER), first_fall(B_STEER), INTEGRATE);
      window("STEER fall to SKIM opening", first_fall(B_STEER), first_fall(B_SKIM), SKIM_AFTER_STEER);
      window("sample (STEER fall to SH fall)", first_fall(B_STEER), first_fall(B_SH), SAMPLE);
      skimming_checked[high]++;
    end
    open = 1'b0;
  endtask

  task automatic open_subframe(input real t, input int selected);
    where = $sformatf("at %s", us(t));
    if (parked) begin
      if (selected != 0)
        fail($sformatf("%s: a run starts with SEL%0d", where, selected));
      if (!EN)
        fail($sformatf("%s: a run starts with EN low", where));
      else if (t - en_rose_at > START_LIMIT)
        fail($sformatf("%s: a run starts %s after EN rose", where, us(t - en_rose_at)));
      run_index = 0;
      runs_started++;
    end else begin
      if (selected != (k + 1) % 4)
        fail($sformatf("%s: SEL%0d follows SEL%0d", where, selected, k));
      if (!EN && t - en_fell_at > PIN_SETTLED)
        fail($sformatf("%s: a sub-frame starts %s after EN fell", where, us(t - en_fell_at)));
      run_index++;
    end

    k = selected;
    started = t;
    high = RANGE_OUT;
    background = run_index < 4;
    parked = 1'b0;
    open = 1'b1;
    subframes++;
    for (int b = 0; b < NBITS; b++) begin
      rises[b] = 0;
      falls[b] = 0;
    end

    if (PRESET !== background)
      fail($sformatf("%s: PRESET is %b at the start of a %0s sub-frame", where, PRESET,
                     background ? "background" : "skimming"));

    // a frame takes the RANGE pin as it stood before the boundary
    if (run_index % 4 == 0 && t - range_pin_at > PIN_SETTLED && RANGE_OUT !== RANGE)
      fail($sformatf("%s: a frame starts with RANGE_OUT %b and RANGE %b", where, RANGE_OUT, RANGE));
  endtask

  // a RANGE_OUT edge must sit in reset with no select high, at a frame boundary or parked
  task automatic range_changed(input real t, input logic [NBITS-1:0] now);
    where = $sformatf("at %s", us(t));
    if (was[3:0] != 4'b0000 || now[3:0] != 4'b0000)
      fail($sformatf("%s: RANGE_OUT changed on a select edge or with a select high", where));
    if (!was[B_RST] || !now[B_RST])
      fail($sformatf("%s: RANGE_OUT changed with RST open", where));
    if (parked)
      ranges_taken_parked++;
    else if (open && run_index % 4 == 3 && falls[k] > 0)
      ranges_taken[now[B_RANGE]]++;
    else
      fail($sformatf("%s: RANGE_OUT changed inside a frame", where));
  endtask

  // states that must never occur; each is counted once as it starts
  localparam int NRULES = 9;
  bit broken[NRULES];

  task automatic rule(input int i, input bit holds, input real t, input string what);
    if (!holds && !broken[i])
      fail($sformatf("at %s: %s", us(t), what));
    broken[i] = !holds;
  endtask

  task automatic state_rules(input real t);
    rule(0, $countones(SEL) <= 1, t, "two selects high");
    rule(1, !(STEER && RST), t, "STEER high with RST on");
    rule(2, !(STEER && !SKIM), t, "STEER high with SKIM open");
    rule(3, SEL != 4'b0000 || (!CAL && !PHI1 && !PHI2 && !SKIM && !STEER && !SH && RST), t,
         "a phase line active with no select high");
    rule(4, !(PRESET && (CAL || PHI1 || PHI2 || SKIM || STEER)), t, "a skimmer line active under PRESET");
    rule(5, !((PHI1 || PHI2) && !CAL), t, "PHI1 or PHI2 high without CAL");
    rule(6, !(PHI1 && !PHI2), t, "PHI1 high after PHI2 fell");
    rule(7, SEL == 4'b0000 || RSEL, t, "a select high with RSEL low");
    rule(8, !parked || (SEL == 4'b0000 && RST && PRESET && !RSEL && !CAL && !PHI1 && !PHI2
                        && !SKIM && !STEER && !SH), t, "parked cell left the park state");
  endtask

  task automatic step(input real t);
    logic [NBITS-1:0] now;
    now = lines;

    if (!active) begin
      if ($isunknown(now)) return;
      active = 1'b1;
      parked = 1'b1;
      parked_at = t;
      was = now;
      state_rules(t);
      return;
    end
    if ($isunknown(now)) begin
      fail($sformatf("at %s: an output is unknown (%b)", us(t), now));
      return;
    end
    if (now == was) return;

    if (now[B_RANGE] != was[B_RANGE])
      range_changed(t, now);

    // a select rising ends the open sub-frame and starts the next; RSEL falling parks the cell
    if ((now[3:0] & ~was[3:0]) != 4'b0000) begin
      if (open) close_subframe(t, 1'b0);
      for (int b = 0; b < 4; b++)
        if (now[b] && !was[b]) open_subframe(t, b);
    end else if (was[B_RSEL] && !now[B_RSEL] && open) begin
      close_subframe(t, 1'b1);
      parked = 1'b1;
      parked_at = t;
    end

    if (open)
      for (int b = 0; b < NBITS; b++) begin
        if (now[b] && !was[b]) begin
          if (rises[b] == 0) rise_at[b] = t;
          rises[b]++;
        end
        if (!now[b] && was[b]) begin
          if (falls[b] == 0) fall_at[b] = t;
          falls[b]++;
        end
      end

    state_rules(t);
    was = now;
  endtask

  // every change of the outputs is taken once all of its time step has settled
  initial begin
    real t;
    #1;
    step(0.0);
    forever begin
      @(lines);
      t = $realtime;
      #1;
      step(t);
    end
  end

  // a run starts soon after EN rises
  always @(posedge EN) begin
    #(START_LIMIT + 1.0);
    if (active && EN && parked)
      fail($sformatf("at %s: no sub-frame within %s of EN rising", us($realtime), us(START_LIMIT)));
  end

  // EN falling lets the running sub-frame end, then the cell parks at once
  real due;
  logic due_kind;
  always @(negedge EN)
    if (active && open && started + subframe(high) - $realtime > PIN_SETTLED) begin
      due = started + subframe(high);
      due_kind = background;
      #(due - $realtime + 50.0);
      if (parked && parked_at - due < 1.0 && due - parked_at < 1.0)
        parks_after_en[due_kind]++;
      else if (open && started < due)
        fail($sformatf("at %s: EN fell and the sub-frame ran past its end at %s", us($realtime), us(due)));
      else if (parked)
        fail($sformatf("at %s: parked at %s, expected at the sub-frame's end at %s", us($realtime),
                       us(parked_at), us(due)));
    end

  // what the run must have reached for its checks to mean anything
  task automatic need(input int seen, input int least, input string what);
    if (seen < least)
      fail($sformatf("coverage: %s seen %0d times, at least %0d needed", what, seen, least));
  endtask

  task report;
    if (!active) fail("coverage: the outputs never left X");
    need(skimming_checked[0], 8, "low-range skimming sub-frame");
    need(skimming_checked[1], 8, "high-range skimming sub-frame");
    need(background_frames[0], 1, "low-range background frame");
    need(background_frames[1], 1, "high-range background frame");
    need(ranges_taken[1], 1, "low-to-high RANGE_OUT change at a frame boundary");
    need(ranges_taken[0], 1, "high-to-low RANGE_OUT change at a frame boundary");
    need(ranges_taken_parked, 1, "RANGE_OUT change while parked");
    need(parks_after_en[0], 1, "park at the end of a skimming sub-frame after EN fell");
    need(parks_after_en[1], 1, "park at the end of a background sub-frame after EN fell");
    need(runs_started, 2, "run started by EN");
    $display("failures = %0d", failures);
  endtask

endmodule
