// ===========================================================================
// sololock_lockdet_tb.sv : lock detector bench around the loop model
// ===========================================================================
`timescale 1ps/1fs

module sololock_lockdet_tb;

  // -------------------------------------------------------------------------
  // the specification's numbers
  // -------------------------------------------------------------------------
  localparam int  LOCK_SAMPLES = 64;        // equal samples in a row to lock
  localparam real LOCK_MARGIN  = 512000.0;  // ps from lock to the flag, at least

  // -------------------------------------------------------------------------
  // timing and expectations
  // -------------------------------------------------------------------------
  localparam real PERIOD       = 1000.0;    // reference, ps
  localparam real SETTLE_BAND  = 25.0;      // ps about the final phase error
  localparam real START_ERROR  = 10.0;      // ps, placement of the first edge
  localparam real HELD_BAND    = 100.0;     // ps about half a cycle
  localparam real STEP         = 0.4;       // cycles
  localparam int  FINAL_COUNT  = 200;       // samples averaged for the final error
  localparam int  LOCK_CYCLES  = 1500;      // reference cycles given to a lock
  localparam int  QUIET_CYCLES = 1000;      // reference cycles lock must stay low
  localparam int  IDLE_CYCLES  = 200;       // reference cycles with en low
  localparam real LOST_PS      = 1.0e6;     // reference stop
  localparam int  MAX_SAMPLES  = 1 << 17;
  // reference periods from its last edge until the model's qualifier falls
  localparam real LOST_CLEAR   = 5.0;

  // The reference divider's flop samples the tap TAP_APERTURE after the
  // reference edge midway between ref8 edges and drives tap_s TAP_OUT after
  // it; both dividers delay their outputs by DIVIDER_LATE.
  localparam real TAP_APERTURE = 80.0;      // ps
  localparam real TAP_OUT      = 300.0;     // ps
  localparam real DIVIDER_LATE = 300.0;     // ps
  // lateness cases of both divided clocks
  localparam int  LATE_CASES   = 2;
  real late_ps [LATE_CASES] = '{300.0, 800.0};

  // The tap reads low at a sample taken late by d when the phase error e
  // lies in (d - T/3, d + T/6).
  localparam real TAP_EARLY    = TAP_APERTURE - PERIOD / 3.0;
  localparam real TAP_LATE     = TAP_APERTURE + PERIOD / 6.0;

  // fb8 in step with ref8: each edge moved by up to FB_JITTER either way,
  // so it falls on both sides of the ref8 edge; it must stay within
  // IN_STEP of it (design review, U3)
  localparam real FB_JITTER    = 15.0;      // ps
  localparam real IN_STEP      = 20.0;      // ps
  // windows of 64 ref8 cycles that a locked case must hold, and that a case
  // must stay low for
  localparam int  HOLD_WINDOWS = 4;
  // aliasing tap frequencies, GHz
  localparam int  ALIAS_CASES  = 2;
  real alias_ghz [ALIAS_CASES] = '{0.875, 1.125};
  // fb8 generators off by these counts over each window of 512 ns
  localparam int  OFF_CASES    = 4;
  int  off_counts [OFF_CASES] = '{1, -1, 2, -2};

  // -------------------------------------------------------------------------
  // loop model and detector
  // -------------------------------------------------------------------------
  logic refclk   = 1'b0;
  logic clk_ref8 = 1'b0;
  logic ref8_pin = 1'b0;
  logic rst_n    = 1'b1;
  logic en_loop  = 1'b0;
  logic en_det   = 1'b0;
  logic acq_mode = 1'b0;
  logic stuck    = 1'b0;
  logic stuck_level = 1'b0;
  logic alias_on = 1'b0;
  logic alias_tap = 1'b1;
  logic tap_s    = 1'b0;
  logic fb8_pin  = 1'b0;
  wire  clk0, clk120, tap, fb8, lock;

  sololock_loop loop (.en(en_loop), .refclk(refclk), .clk0(clk0), .clk120(clk120));

  // a stuck tap buffer, or a generator at an aliasing frequency, replaces
  // clk120 at the detector and at the divider's sample
  assign tap = stuck ? stuck_level : alias_on ? alias_tap : clk120;

  // the divided reference reaches the detector late by ref8_late, fb8 by
  // fb8_late and a seeded draw for each edge, within FB_JITTER either way
  real ref8_late = DIVIDER_LATE;
  real fb8_late  = DIVIDER_LATE;
  real fb8_skew  = 0.0;
  logic fb_jitter = 1'b0;
  int   seed = 20251;

  always @(clk_ref8)
    ref8_pin <= #(ref8_late) clk_ref8;

  always @(fb8) begin
    fb8_skew = fb_jitter ? FB_JITTER * (({$random(seed)} % 2001) / 1000.0 - 1.0) : 0.0;
    fb8_pin <= #(fb8_late + fb8_skew) fb8;
  end

  // the macro's reference-present flag is the model's qualifier
  sololock_lockdet dut (.clk_ref8(ref8_pin), .rst_n(rst_n), .en(en_det), .ref_ok(loop.run),
                        .clk120(tap), .tap_s(tap_s), .fb8(fb8_pin), .acq(acq_mode), .lock(lock));

  // -------------------------------------------------------------------------
  // reference, its divided clock and the tap sample
  // -------------------------------------------------------------------------
  // The generator counts its own ref8 edges, so a step or a stop is tied to
  // an exact edge number without a race against the edge itself. A phase
  // step is placed just ahead of the reference edge on which the divider
  // samples the tap, so it samples the new phase before the loop has moved.
  logic ref_run     = 1'b1;
  real  ref_shift   = 0.0;    // added to the next low phase
  int   ref_count   = 0;      // reference edges, modulo 8 sets ref8
  int   ref8_edges  = 0;
  int   shift_edge  = 0;      // ref8 edges up to the shift
  int   shifts      = 0;
  real  last_ref    = -1.0e12;
  real  last_ref8   = -1.0e12;
  event tap_edge;

  always begin
    wait (ref_run);
    if (ref_count % 8 == 0) begin
      ref8_edges  = ref8_edges + 1;
      last_ref8   = $realtime;
      clk_ref8    = 1'b1;
    end
    if (ref_count % 8 == 4) begin
      clk_ref8 = 1'b0;
      -> tap_edge;
    end
    refclk    = 1'b1;
    last_ref  = $realtime;
    ref_count = ref_count + 1;
    #(PERIOD / 2) refclk = 1'b0;
    if (ref_shift != 0.0 && ref_count % 8 == 4) begin
      #(PERIOD / 2 + ref_shift);
      ref_shift  = 0.0;
      shift_edge = ref8_edges;
      shifts     = shifts + 1;
    end else
      #(PERIOD / 2);
  end

  // the reference divider's flop: the tap on one reference edge in eight,
  // four from the ref8 edge, held for eight cycles
  always @(tap_edge) begin
    #(TAP_APERTURE);
    tap_s <= #(TAP_OUT - TAP_APERTURE) tap;
  end

  // -------------------------------------------------------------------------
  // fb8: clk0, the aliasing tap or a generator, divided by 8
  // -------------------------------------------------------------------------
  // fb_source 0: clk0 divided by 8, its count set by align_fb8; 1: the
  // aliasing tap divided by 8; 2: a generator of period fb_period.
  int   fb_source = 0;
  int   fb_edges  = 0;
  int   alias_edges = 0;
  logic fb_divided = 1'b0;
  logic alias_divided = 1'b0;
  logic fb_generated = 1'b0;
  real  fb_period = 8000.0;
  real  fb_origin = 0.0;
  int   fb_generation = 0;

  always @(posedge clk0) begin
    fb_edges = fb_edges + 1;
    if (fb_edges % 8 == 0)
      fb_divided = 1'b1;
    else if (fb_edges % 8 == 4)
      fb_divided = 1'b0;
  end

  always @(posedge alias_tap) begin
    alias_edges = alias_edges + 1;
    if (alias_edges % 8 == 0)
      alias_divided = 1'b1;
    else if (alias_edges % 8 == 4)
      alias_divided = 1'b0;
  end

  // edges placed from one origin, so none drifts by rounding; a new origin
  // starts a new generation
  always begin
    int half, generation;
    real next;
    wait (fb_source == 2);
    half = 0;
    generation = fb_generation;
    while (fb_source == 2 && generation == fb_generation) begin
      next = fb_origin + half * fb_period / 2.0;
      if (next > $realtime)
        #(next - $realtime);
      if (fb_source == 2 && generation == fb_generation)
        fb_generated = half % 2 == 0;
      half = half + 1;
    end
    fb_generated = 1'b0;
  end

  assign fb8 = fb_source == 0 ? fb_divided : fb_source == 1 ? alias_divided : fb_generated;

  // fb8 against ref8 at the detector: the spacing of each pair of rising
  // edges within a reference period, fb8 late positive
  real last_ref8_pin = -1.0e12, last_fb8_pin = -1.0e12;
  real skew_least = 1.0e9, skew_most = -1.0e9;
  int  fb8_before = 0, fb8_after = 0, skew_pairs = 0;

  task automatic skew_record(input real skew);
    skew_pairs = skew_pairs + 1;
    if (skew < skew_least) skew_least = skew;
    if (skew > skew_most)  skew_most = skew;
    if (skew < 0.0) fb8_before = fb8_before + 1;
    if (skew > 0.0) fb8_after = fb8_after + 1;
  endtask

  task automatic skew_clear;
    skew_least = 1.0e9;
    skew_most  = -1.0e9;
    fb8_before = 0;
    fb8_after  = 0;
    skew_pairs = 0;
  endtask

  always @(posedge ref8_pin) begin
    last_ref8_pin = $realtime;
    if ($realtime - last_fb8_pin < PERIOD)
      skew_record(last_fb8_pin - $realtime);
  end

  int  fb8_rises = 0;

  always @(posedge fb8_pin) begin
    fb8_rises = fb8_rises + 1;
    last_fb8_pin = $realtime;
    if ($realtime - last_ref8_pin < PERIOD && $realtime != last_ref8_pin)
      skew_record($realtime - last_ref8_pin);
  end

  // -------------------------------------------------------------------------
  // tap generator at an aliasing frequency
  // -------------------------------------------------------------------------
  // Edges are placed from one origin, so none drifts by rounding. The origin
  // puts the middle of a low half on the divider's sample: with 8 ns a whole
  // number of its periods, every sample then reads the lock level.
  real alias_period = 1000.0;
  real alias_origin = 0.0;

  always begin
    int half;
    real next;
    wait (alias_on);
    half = 0;
    while (alias_on) begin
      next = alias_origin + half * alias_period / 2.0;
      if (next > $realtime)
        #(next - $realtime);
      alias_tap = half % 2 == 0 ? 1'b0 : 1'b1;
      half = half + 1;
    end
    alias_tap = 1'b1;
  end

  // -------------------------------------------------------------------------
  // phase error of the model, per clk0 edge
  // -------------------------------------------------------------------------
  real sample_time  [0:MAX_SAMPLES-1];
  real sample_error [0:MAX_SAMPLES-1];
  int  samples = 0;
  real gap;

  always @(posedge clk0) begin
    gap = $realtime - last_ref;
    if (gap < 1.5 * PERIOD && samples < MAX_SAMPLES) begin
      while (gap > PERIOD / 2)
        gap = gap - PERIOD;
      while (gap <= -PERIOD / 2)
        gap = gap + PERIOD;
      sample_time[samples]  = $realtime;
      sample_error[samples] = gap;
      samples = samples + 1;
    end
  end

  // -------------------------------------------------------------------------
  // lock edges
  // -------------------------------------------------------------------------
  int  rises = 0, falls = 0, unknowns = 0;
  real rise_time = 0.0, fall_time = 0.0;
  int  rise_edge = 0, fall_edge = 0;

  always @(posedge lock) begin
    rises     = rises + 1;
    rise_time = $realtime;
    rise_edge = ref8_edges;
  end

  always @(negedge lock) begin
    falls     = falls + 1;
    fall_time = $realtime;
    fall_edge = ref8_edges;
  end

  always @(lock)
    if ($isunknown(lock) && $realtime > 0)
      unknowns = unknowns + 1;

  // -------------------------------------------------------------------------
  // checks and listed misses
  // -------------------------------------------------------------------------
  int failures = 0;
  int misses = 0;

  task automatic check(input bit pass, input string name, input string detail);
    if (pass)
      $display("ok    %-28s %s", name, detail);
    else begin
      $display("FAIL  %-28s %s", name, detail);
      failures = failures + 1;
    end
  endtask

  // a known miss: a case outside what the detector claims stays in the
  // bench and is listed with its reason
  task automatic expect_miss(input bit pass, input string name, input string detail, input string reason);
    if (pass)
      $display("ok    %-28s %s", name, detail);
    else begin
      $display("miss: %s: %s; %s", name, detail, reason);
      misses = misses + 1;
    end
  endtask

  function automatic real ns(input real ps);
    return ps / 1000.0;
  endfunction

  // Settling of the phase error over [from, stop]: the final error is the
  // mean of the last FINAL_COUNT samples, and the loop has settled at the
  // first sample after which every sample stays within SETTLE_BAND of it.
  task automatic settling(input real from, input real stop,
                          output bit settled, output real settled_at, output real final_error);
    int first, last, k;
    real sum;
    settled = 1'b0;
    settled_at = stop;
    final_error = 0.0;
    first = 0;
    while (first < samples && sample_time[first] < from)
      first = first + 1;
    last = first;
    while (last < samples && sample_time[last] <= stop)
      last = last + 1;
    last = last - 1;
    if (last - first + 1 < 2 * FINAL_COUNT)
      return;
    sum = 0.0;
    for (k = last - FINAL_COUNT + 1; k <= last; k = k + 1)
      sum = sum + sample_error[k];
    final_error = sum / FINAL_COUNT;
    k = last;
    while (k >= first && sample_error[k] - final_error <= SETTLE_BAND
           && final_error - sample_error[k] <= SETTLE_BAND)
      k = k - 1;
    if (k > last - FINAL_COUNT)
      return;
    settled = 1'b1;
    settled_at = sample_time[k + 1];
  endtask

  // Lock as the tap shows it: the time from which every phase error up to
  // stop lies in the sampling window, or from if none before lies outside.
  function automatic real window_entry(input real from, input real stop);
    int k;
    real entry;
    entry = from;
    for (k = 0; k < samples && sample_time[k] <= stop; k = k + 1)
      if (sample_time[k] >= from
          && (sample_error[k] <= TAP_EARLY || sample_error[k] >= TAP_LATE))
        entry = k + 1 < samples ? sample_time[k + 1] : stop;
    return entry;
  endfunction

  // phase error of the first clk0 edge after a time
  function automatic real first_error(input real after);
    int k;
    for (k = 0; k < samples; k = k + 1)
      if (sample_time[k] > after)
        return sample_error[k];
    return 1.0e9;
  endfunction

  // smallest and largest phase error magnitude over [from, stop]
  function automatic real least_error(input real from, input real stop);
    int k;
    real least;
    least = 1.0e9;
    for (k = 0; k < samples; k = k + 1)
      if (sample_time[k] >= from && sample_time[k] <= stop) begin
        if (sample_error[k] < least && -sample_error[k] < least)
          least = sample_error[k] < 0.0 ? -sample_error[k] : sample_error[k];
      end
    return least;
  endfunction

  function automatic real largest_error(input real from, input real stop);
    int k;
    real largest;
    largest = -1.0;
    for (k = 0; k < samples; k = k + 1)
      if (sample_time[k] >= from && sample_time[k] <= stop) begin
        if (sample_error[k] > largest || -sample_error[k] > largest)
          largest = sample_error[k] < 0.0 ? -sample_error[k] : sample_error[k];
      end
    return largest;
  endfunction

  // Lock must rise once within the case and stay high to its end, only once
  // the loop has settled, and no sooner than LOCK_MARGIN after the phase
  // error last entered the window in which the tap reads the lock level.
  task automatic check_relock(input string name, input real from, input int rises_before);
    bit settled;
    real settled_at, final_error, stop, entry;
    stop = $realtime;
    settling(from, stop, settled, settled_at, final_error);
    check(settled && final_error <= SETTLE_BAND && final_error >= -SETTLE_BAND,
          {name, "_settled"},
          $sformatf("final error %.1f ps, settled %.1f ns after the start", final_error, ns(settled_at - from)));
    check(rises == rises_before + 1 && lock === 1'b1, {name, "_rises"},
          $sformatf("%0d rise(s), lock %b at the end", rises - rises_before, lock));
    if (rises > rises_before) begin
      entry = window_entry(from, rise_time);
      check(rise_time - entry >= LOCK_MARGIN, {name, "_after_lock"},
            $sformatf("lock %.1f ns after the error entered the tap's window, %.1f ns after the start",
                      ns(rise_time - entry), ns(rise_time - from)));
      check(settled && rise_time > settled_at, {name, "_after_settling"},
            $sformatf("lock %.1f ns after the error settled within %.0f ps",
                      ns(rise_time - settled_at), SETTLE_BAND));
    end
  endtask

  // -------------------------------------------------------------------------
  // sequencing
  // -------------------------------------------------------------------------
  task automatic cycles(input int count);
    repeat (count) @(posedge refclk);
  endtask

  task automatic wait_lock(input int limit);
    int k;
    for (k = 0; k < limit && lock !== 1'b1; k = k + 1)
      @(posedge refclk);
  endtask

  // mid-way between two ref8 edges, clear of both and after the divider's
  // tap sample
  task automatic mid_ref8;
    @(posedge clk_ref8);
    #(4 * PERIOD + PERIOD / 4);
  endtask

  task automatic shift_reference(input real cycles_later);
    int previous;
    previous = shifts;
    @(negedge refclk);
    ref_shift = cycles_later * PERIOD;
    wait (shifts != previous);
  endtask

  // en for loop and detector, placed so that the first clk0 edge lags the
  // reference by start cycles
  real start_delay;

  task automatic enable_at(input real start, output real enabled);
    real wait_ps;
    wait_ps = start * PERIOD - start_delay;
    while (wait_ps < 0.0)
      wait_ps = wait_ps + PERIOD;
    while (wait_ps >= PERIOD)
      wait_ps = wait_ps - PERIOD;
    @(posedge refclk);
    #(wait_ps);
    en_loop = 1'b1;
    en_det  = 1'b1;
    enabled = $realtime;
  endtask

  task automatic disable_all;
    en_loop = 1'b0;
    en_det  = 1'b0;
    cycles(IDLE_CYCLES);
  endtask

  // lock from en at a start phase
  task automatic lock_case(input string name, input real start);
    real enabled, first;
    int previous;
    disable_all();
    previous = rises;
    enable_at(start, enabled);
    cycles(LOCK_CYCLES);
    first = first_error(enabled);
    check(first - start * PERIOD <= START_ERROR && start * PERIOD - first <= START_ERROR,
          {name, "_placed"}, $sformatf("first error %.1f ps", first));
    check_relock(name, enabled, previous);
  endtask

  // Stuck tap after lock: lock falls on an exact ref8 edge and stays low.
  // The tap sticks after the divider's sample midway between ref8 edges, so
  // the next sample and the activity flags both show it on the fourth edge.
  task automatic stuck_after_lock(input string name, input logic level, input int fall_at);
    int base, previous;
    check(lock === 1'b1, {name, "_locked_before"}, $sformatf("lock %b", lock));
    mid_ref8();
    base = ref8_edges;
    stuck_level = level;
    stuck = 1'b1;
    previous = rises;
    cycles(8 * (fall_at + 1));
    check(lock === 1'b0 && fall_edge - base == fall_at, {name, "_falls"},
          $sformatf("fell on ref8 edge %0d after the stop, expected %0d", fall_edge - base, fall_at));
    cycles(QUIET_CYCLES);
    check(rises == previous && lock === 1'b0, {name, "_stays_low"},
          $sformatf("%0d rise(s) in %0d cycles", rises - previous, QUIET_CYCLES));
    stuck = 1'b0;
    wait_lock(LOCK_CYCLES);
    check(lock === 1'b1, {name, "_recovers"}, $sformatf("lock %b after release", lock));
  endtask

  // stuck tap from en: lock never rises
  task automatic stuck_from_enable(input string name, input logic level);
    int previous;
    en_det = 1'b0;
    cycles(IDLE_CYCLES);
    stuck_level = level;
    stuck = 1'b1;
    previous = rises;
    mid_ref8();
    en_det = 1'b1;
    cycles(QUIET_CYCLES);
    check(rises == previous && lock === 1'b0, name,
          $sformatf("%0d rise(s) in %0d cycles", rises - previous, QUIET_CYCLES));
    stuck = 1'b0;
  endtask

  // phase step after lock: lock falls on the third ref8 edge, relocks late enough
  task automatic step_case(input string name, input real step);
    int previous, previous_falls;
    real from;
    check(lock === 1'b1, {name, "_locked_before"}, $sformatf("lock %b", lock));
    previous = rises;
    previous_falls = falls;
    shift_reference(step);
    from = $realtime;
    cycles(LOCK_CYCLES);
    // the divider samples the new phase before the next ref8 edge, which
    // takes it in; two flops, then the clear
    check(falls > previous_falls && fall_edge - shift_edge == 2 + 1, {name, "_falls"},
          $sformatf("fell on ref8 edge %0d of the new phase, expected %0d", fall_edge - shift_edge, 2 + 1));
    check_relock(name, from, previous);
  endtask

  // The detector restarted by en in a mode, with both divided clocks late
  // by late: lock rises on the 64th sample after en's synchroniser, or
  // never. Returns the edge on which it rose counted from en, or 0; en_base
  // keeps the ref8 edge count at en, from which the windows run.
  int en_base = 0;

  task automatic restart(input real late, input logic mode, output int rose_on);
    int previous;
    en_det = 1'b0;
    mid_ref8();
    ref8_late = late;
    fb8_late = late;
    acq_mode = mode;
    cycles(8 * (2 + 2));
    mid_ref8();
    previous = rises;
    en_base = ref8_edges;
    en_det = 1'b1;
    cycles(8 * (2 + 64 + 4));
    rose_on = rises == previous + 1 && lock === 1'b1 ? rise_edge - en_base : 0;
  endtask

  // The feedback divider restarted in step with the reference's, with the
  // loop at lock: midway after the divider's tap sample, four clk0 edges
  // remain to the next ref8 edge, whose clk0 edge raises fb8.
  task automatic align_fb8;
    @(tap_edge);
    #(PERIOD / 2);
    fb_edges   = 4;
    fb_divided = 1'b0;
    fb_source  = 0;
  endtask

  // fb8 from a generator off by counts fb8 edges over each 512 ns window
  task automatic generate_fb8(input int counts);
    @(posedge clk_ref8);
    fb_period = 512000.0 / (64 + counts);
    fb_origin = $realtime + PERIOD / 2;
    fb_generation = fb_generation + 1;
    fb_source = 2;
  endtask

  // after lock, lock must hold for windows windows with no fall; edges
  // returns the fb8 edges at the detector over them
  task automatic holds(input string name, input int windows, output int edges);
    int previous_falls, first;
    previous_falls = falls;
    first = fb8_rises;
    cycles(8 * 64 * windows);
    edges = fb8_rises - first;
    check(falls == previous_falls && lock === 1'b1, name,
          $sformatf("%0d fall(s) in %0d windows, lock %b", falls - previous_falls, windows, lock));
  endtask

  // lock must stay low from en for windows windows more
  task automatic stays_low(input string name, input int rose_on, input int previous, input int windows,
                           input string what, output int edges);
    int first;
    first = fb8_rises;
    cycles(8 * 64 * windows);
    edges = fb8_rises - first;
    check(rose_on == 0 && rises == previous && lock === 1'b0, name,
          $sformatf("%0d rise(s) in %0d windows from en, lock %b, %s",
                    rises - previous, windows + 1, lock, what));
  endtask

  // the fb8 edges that a case gave the detector over its windows, within
  // one of those expected
  task automatic fb8_edges(input string name, input int edges, input int expected);
    check(edges >= expected - 1 && edges <= expected + 1, name,
          $sformatf("%0d fb8 edges in %0d windows, expected %0d", edges, HOLD_WINDOWS, expected));
  endtask

  // With the pump held the loop drifts slowly off half a cycle; a shift of
  // the reference puts the mean of the last 8 errors back there.
  function automatic real wrapped(input real ps);
    while (ps > PERIOD / 2)
      ps = ps - PERIOD;
    while (ps <= -PERIOD / 2)
      ps = ps + PERIOD;
    return ps;
  endfunction

  // The errors are taken 16 cycles after the call, clear of any shift just
  // made; a drift beyond HELD_BAND is left for the held check to fail.
  task automatic recentre_half;
    int k;
    real off;
    cycles(16);
    off = 0.0;
    for (k = samples - 8; k < samples; k = k + 1)
      off = off + wrapped(sample_error[k] - PERIOD / 2) / 8.0;
    if ((off >= 0.5 || off <= -0.5) && off < HELD_BAND && off > -HELD_BAND)
      shift_reference(off / PERIOD);
  endtask

  // -------------------------------------------------------------------------
  // cases
  // -------------------------------------------------------------------------
  initial begin : cases
    real enabled, least, largest, from;
    string detail, name;
    int  previous, previous_falls, base, rose_on, edges, k;

    // the loop model runs on one corner's block-run parameters only
    if (!$test$plusargs("params="))
      $fatal(1, "sololock_lockdet_tb: no +params=FILE for the loop model");

    // reset with en low
    cycles(20);
    rst_n = 1'b0;
    cycles(20);
    rst_n = 1'b1;
    cycles(20);

    // first clk0 edge after en, for the placed starts
    @(posedge refclk);
    en_loop = 1'b1;
    enabled = $realtime;
    @(posedge clk0);
    start_delay = $realtime - enabled;
    $display("note  clk0's first rising edge %.1f ps after en", start_delay);

    // ---------------------------------------------------------------------
    // pin mode: fb8 is clk0 / 8 and ignored
    // ---------------------------------------------------------------------

    // lock from both starts and from inside the sampling window
    lock_case("start_plus",  0.45);
    lock_case("start_minus", -0.45);
    lock_case("start_inside", -0.25);

    // detector en low with the loop locked, then its exact count from en
    en_det = 1'b0;
    previous = rises;
    cycles(QUIET_CYCLES);
    check(rises == previous && lock === 1'b0, "en_low_never_asserts",
          $sformatf("%0d rise(s) in %0d cycles", rises - previous, QUIET_CYCLES));
    mid_ref8();
    base = ref8_edges;
    en_det = 1'b1;
    cycles(8 * (2 + 64 + 8));
    check(rises == previous + 1 && rise_edge - base == 2 + 64, "count_from_en",
          $sformatf("rose on ref8 edge %0d after en, expected %0d", rise_edge - base, 2 + 64));
    mid_ref8();
    base = ref8_edges;
    en_det = 1'b0;
    cycles(8 * (2 + 4));
    check(lock === 1'b0 && fall_edge - base == 2 + 1, "en_falls_clears",
          $sformatf("fell on ref8 edge %0d after en fell, expected %0d", fall_edge - base, 2 + 1));
    en_det = 1'b1;
    wait_lock(LOCK_CYCLES);

    // stopped tap, after lock and from en
    stuck_after_lock("tap_high", 1'b1, 4);
    stuck_after_lock("tap_low",  1'b0, 4);
    stuck_from_enable("tap_high_from_en", 1'b1);
    stuck_from_enable("tap_low_from_en",  1'b0);
    wait_lock(LOCK_CYCLES);

    // phase steps after lock, both ways
    step_case("step_late",  STEP);
    step_case("step_early", -STEP);

    // loop held half a cycle off, then back at lock: exact count
    check(lock === 1'b1, "half_locked_before", $sformatf("lock %b", lock));
    previous = rises;
    loop.hold_pump = 1'b1;
    shift_reference(0.5);
    from = $realtime;
    cycles(QUIET_CYCLES);
    least = least_error(from + 8 * PERIOD, $realtime);
    check(least >= PERIOD / 2 - HELD_BAND, "half_held",
          $sformatf("phase error at least %.1f ps from lock", least));
    check(rises == previous && lock === 1'b0, "half_never_asserts",
          $sformatf("%0d rise(s) in %0d cycles", rises - previous, QUIET_CYCLES));
    shift_reference(-0.5);
    cycles(8 * (2 + 64 + 8));
    check(rises == previous + 1 && rise_edge - shift_edge == 2 + 64, "count_from_good_sample",
          $sformatf("rose on ref8 edge %0d of the good phase, expected %0d", rise_edge - shift_edge, 2 + 64));
    loop.hold_pump = 1'b0;
    cycles(IDLE_CYCLES);

    // both divided clocks late against the reference, at true lock: the
    // detector restarted by en must lock on its 64th sample
    check(lock === 1'b1, "late_locked_before", $sformatf("lock %b", lock));
    from = $realtime;
    for (k = 0; k < LATE_CASES; k = k + 1) begin
      restart(late_ps[k], 1'b0, rose_on);
      if (rose_on == 0)
        detail = "lock never rose at true lock";
      else
        detail = $sformatf("rose on ref8 edge %0d after en, expected %0d", rose_on, 2 + 64);
      check(rose_on == 2 + 64, $sformatf("late_%0.0fps_locks", late_ps[k]), detail);
    end
    largest = largest_error(from, $realtime);
    $display("note  true lock: phase error within %.1f ps", largest);

    // late, with the loop held half a cycle off: lock must stay low
    loop.hold_pump = 1'b1;
    shift_reference(0.5);
    from = $realtime;
    for (k = 0; k < LATE_CASES; k = k + 1) begin
      recentre_half();
      restart(late_ps[k], 1'b0, rose_on);
      if (rose_on == 0 && lock === 1'b0)
        detail = $sformatf("lock low for %0d ref8 edges after en at half a cycle", 2 + 64 + 4);
      else
        detail = $sformatf("lock rose at half a cycle, on ref8 edge %0d after en", rose_on);
      check(rose_on == 0 && lock === 1'b0, $sformatf("late_%0.0fps_clear_at_half", late_ps[k]), detail);
    end
    least = least_error(from + 8 * PERIOD, $realtime);
    largest = largest_error(from + 8 * PERIOD, $realtime);
    check(least >= PERIOD / 2 - HELD_BAND, "late_half_held",
          $sformatf("phase error %.1f to %.1f ps from lock", least, largest));
    shift_reference(-0.5);
    loop.hold_pump = 1'b0;
    ref8_late = DIVIDER_LATE;
    fb8_late = DIVIDER_LATE;
    cycles(IDLE_CYCLES);
    en_det = 1'b0;
    cycles(8 * (2 + 2));
    en_det = 1'b1;
    wait_lock(LOCK_CYCLES);

    // fb8 two counts off in pin mode: the count is not read
    previous = rises;
    generate_fb8(2);
    restart(DIVIDER_LATE, 1'b0, rose_on);
    check(rose_on == 2 + 64, "pin_ignores_count",
          $sformatf("rose on ref8 edge %0d after en with fb8 two counts over, expected %0d", rose_on, 2 + 64));

    // tap at an aliasing frequency, reference at 1 GHz, fb8 that tap / 8,
    // the detector restarted by en: the loop is not locked, so lock must
    // stay low; in pin mode a listed miss, in acquisition mode a check
    for (k = 0; k < 2 * ALIAS_CASES; k = k + 1) begin
      previous = rises;
      @(tap_edge);
      alias_period = 1000.0 / alias_ghz[k % ALIAS_CASES];
      alias_origin = $realtime + 8.0 * PERIOD + TAP_APERTURE - alias_period / 4.0;
      #(4 * PERIOD);
      alias_on = 1'b1;
      fb_source = 1;
      restart(DIVIDER_LATE, k >= ALIAS_CASES, rose_on);
      name = $sformatf("alias_%0.0fmhz", alias_ghz[k % ALIAS_CASES] * 1000.0);
      if (k >= ALIAS_CASES)
        name = {"acq_", name};
      if (k < ALIAS_CASES) begin
        if (rose_on != 0)
          detail = $sformatf("lock rose on ref8 edge %0d after en with the tap at %.3f GHz",
                             rose_on, alias_ghz[k]);
        else
          detail = $sformatf("%0d rise(s), lock %b with the tap at %.3f GHz",
                             rises - previous, lock, alias_ghz[k]);
        expect_miss(rises == previous && lock === 1'b0, name, detail,
                    "its samples alias to a constant at the lock level, which only the count check of the acquisition mode can tell from lock");
      end else begin
        stays_low(name, rose_on, previous, HOLD_WINDOWS,
                  $sformatf("tap and fb8 from %.3f GHz", alias_ghz[k % ALIAS_CASES]), edges);
        // 7 or 9 fb8 edges for every 8 ref8 edges
        fb8_edges({name, "_fb8"}, edges, HOLD_WINDOWS * (k % ALIAS_CASES == 0 ? 56 : 72));
      end
      alias_on = 1'b0;
    end

    // ---------------------------------------------------------------------
    // acquisition mode
    // ---------------------------------------------------------------------

    // true lock, fb8 in step with ref8 within 20 ps either way: each
    // window reads 63, 64 or 65 and lock rises on the 64th sample, with the
    // first window, and holds
    align_fb8();
    fb_jitter = 1'b1;
    restart(DIVIDER_LATE, 1'b1, rose_on);
    skew_clear();
    check(rose_on == 2 + 64, "acq_in_step_locks",
          $sformatf("rose on ref8 edge %0d after en, expected %0d", rose_on, 2 + 64));
    holds("acq_in_step_holds", HOLD_WINDOWS, edges);
    fb8_edges("acq_in_step_fb8", edges, HOLD_WINDOWS * 64);
    // both orders often enough that windows read 63 and 65 as well as 64
    check(skew_pairs >= 64 * HOLD_WINDOWS && fb8_before >= skew_pairs / 4 && fb8_after >= skew_pairs / 4
          && skew_least >= -IN_STEP && skew_most <= IN_STEP, "acq_in_step_skew",
          $sformatf("fb8 %.1f to %.1f ps from ref8 over %0d edges, %0d before and %0d after it",
                    skew_least, skew_most, skew_pairs, fb8_before, fb8_after));

    // a window two counts over clears lock at its end, and lock returns
    // with the next whole window within one count
    previous_falls = falls;
    previous = rises;
    mid_ref8();
    base = ref8_edges;
    generate_fb8(2);
    cycles(8 * (2 * 64 + 4));
    check(falls == previous_falls + 1 && fall_edge - base <= 2 * 64 && (fall_edge - en_base - 2) % 64 == 0,
          "acq_window_clears",
          $sformatf("fell on ref8 edge %0d after fb8 went two counts over, %0d after en; windows end 2 + 64 k after en",
                    fall_edge - base, fall_edge - en_base));
    align_fb8();
    cycles(8 * (2 * 64 + 4));
    check(rises == previous + 1 && lock === 1'b1 && (rise_edge - en_base - 2) % 64 == 0
          && rise_edge - fall_edge <= 3 * 64, "acq_window_recovers",
          $sformatf("rose %0d ref8 edges after the fall, %0d after en", rise_edge - fall_edge, rise_edge - en_base));
    fb_jitter = 1'b0;

    // fb8 one count off per window: locks on the 64th sample and holds;
    // two counts off: never locks
    for (k = 0; k < OFF_CASES; k = k + 1) begin
      if (off_counts[k] > 0)
        name = $sformatf("acq_fb8_over%0d", off_counts[k]);
      else
        name = $sformatf("acq_fb8_under%0d", -off_counts[k]);
      previous = rises;
      generate_fb8(off_counts[k]);
      restart(DIVIDER_LATE, 1'b1, rose_on);
      if (off_counts[k] == 1 || off_counts[k] == -1) begin
        check(rose_on == 2 + 64, {name, "_locks"},
              $sformatf("rose on ref8 edge %0d after en, expected %0d", rose_on, 2 + 64));
        holds({name, "_holds"}, HOLD_WINDOWS, edges);
      end else
        stays_low(name, rose_on, previous, HOLD_WINDOWS,
                  $sformatf("fb8 %0d counts off a window", off_counts[k]), edges);
      fb8_edges({name, "_fb8"}, edges, HOLD_WINDOWS * (64 + off_counts[k]));
    end

    // back to pin mode and clk0 / 8
    align_fb8();
    restart(DIVIDER_LATE, 1'b0, rose_on);
    wait_lock(LOCK_CYCLES);

    // reference lost and restored
    check(lock === 1'b1, "lost_locked_before", $sformatf("lock %b", lock));
    previous = rises;
    previous_falls = falls;
    @(negedge clk_ref8);
    ref_run = 1'b0;
    #(LOST_PS);
    check(falls == previous_falls + 1 && fall_time > last_ref
          && fall_time - last_ref <= LOST_CLEAR * PERIOD,
          "lost_falls",
          $sformatf("fell %.0f ps after the reference's last edge, expected within %.0f ps",
                    fall_time - last_ref, LOST_CLEAR * PERIOD));
    check(rises == previous && lock === 1'b0, "lost_stays_low",
          $sformatf("%0d rise(s) while stopped", rises - previous));
    // restart 0.3 cycles ahead of clk0, outside the sampling window
    @(posedge clk0);
    #(0.7 * PERIOD);
    ref_count = 0;
    ref_run = 1'b1;
    from = $realtime;
    cycles(LOCK_CYCLES);
    $display("note  first error after the restart %.1f ps", first_error(from));
    check_relock("restored", from, previous);

    check(unknowns == 0, "never_unknown", $sformatf("%0d unknown value(s) on lock", unknowns));
    check(samples < MAX_SAMPLES, "error_record", $sformatf("%0d phase error samples", samples));
    $display("misses = %0d", misses);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
