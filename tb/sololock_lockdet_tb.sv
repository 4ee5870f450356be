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
  localparam int  LOCK_CYCLES  = 2500;      // reference cycles given to a lock
  localparam int  QUIET_CYCLES = 2000;      // reference cycles lock must stay low
  localparam int  IDLE_CYCLES  = 200;       // reference cycles with en low
  localparam real LOST_PS      = 3.0e6;     // reference stop
  localparam int  MAX_SAMPLES  = 1 << 17;

  // ref8 edges from an asynchronous input to its first use, and from a tap
  // sample to lock; both follow the detector's two-flop synchronisers
  localparam int  EN_SYNC      = 2;
  localparam int  PIPE         = 2;
  // reference periods from its last edge until the model's qualifier falls
  localparam real LOST_CLEAR   = 5.0;

  // The tap reads low at a sample taken late by d when the phase error e
  // lies in (d - T/3, d + T/6). The claimed clk_ref8 window is that of an
  // ideal tap less the static phase offset (25 ps) on both edges and the
  // tap's duty error (1%) on its fall.
  localparam real TAP_EARLY    = -PERIOD / 3.0;
  localparam real TAP_LATE     = PERIOD / 6.0;
  localparam real CLAIM_EARLY  = -130.0;    // ps, clk_ref8 against the reference
  localparam real CLAIM_LATE   = 300.0;
  // lateness cases, and the bank of detectors that measures the window
  localparam int  LATE_CASES   = 4;
  real late_ps [LATE_CASES] = '{0.0, 300.0, 500.0, 800.0};
  localparam int  BANK         = 161;
  localparam real BANK_FIRST   = -300.0;    // ps
  localparam real BANK_STEP    = 5.0;       // ps
  localparam int  BANK_ZERO    = 60;        // the one on time
  // aliasing tap frequencies, GHz
  localparam int  ALIAS_CASES  = 2;
  real alias_ghz [ALIAS_CASES] = '{0.875, 1.125};

  // -------------------------------------------------------------------------
  // loop model and detector
  // -------------------------------------------------------------------------
  logic refclk   = 1'b0;
  logic clk_ref8 = 1'b0;
  logic ref8_pin = 1'b0;
  logic rst_n    = 1'b1;
  logic en_loop  = 1'b0;
  logic en_det   = 1'b0;
  logic stuck    = 1'b0;
  logic stuck_level = 1'b0;
  logic alias_on = 1'b0;
  logic alias_tap = 1'b1;
  wire  clk0, clk120, tap, lock;

  sololock_loop loop (.en(en_loop), .refclk(refclk), .clk0(clk0), .clk120(clk120));

  // a stuck tap buffer, or a generator at an aliasing frequency, replaces
  // clk120 at the detector
  assign tap = stuck ? stuck_level : alias_on ? alias_tap : clk120;

  // the divided reference reaches the detector late by ref8_late
  real ref8_late = 0.0;

  always @(clk_ref8)
    ref8_pin <= #(ref8_late) clk_ref8;

  // the macro's reference-present flag is the model's qualifier
  sololock_lockdet dut (.clk_ref8(ref8_pin), .rst_n(rst_n), .en(en_det), .ref_ok(loop.run),
                        .clk120(tap), .lock(lock));

  // One detector for each clk_ref8 lateness, all on the same loop, measure
  // the window in one run; they see the clocks only while bank_on is high.
  // An early clk_ref8 is the one late by a whole ref8 period less.
  logic bank_on = 1'b0;
  logic en_bank = 1'b0;
  logic [BANK-1:0] bank_rose = '0;
  wire  [BANK-1:0] bank_lock;
  wire  bank_clock = bank_on & clk_ref8;
  wire  bank_tap = bank_on & tap;

  for (genvar i = 0; i < BANK; i = i + 1) begin : bank
    localparam real LATE = BANK_FIRST + i * BANK_STEP;
    logic pin = 1'b0;
    always @(bank_clock)
      pin <= #(LATE < 0.0 ? LATE + 8.0 * PERIOD : LATE) bank_clock;
    sololock_lockdet dut (.clk_ref8(pin), .rst_n(rst_n), .en(en_bank), .ref_ok(loop.run),
                          .clk120(bank_tap), .lock(bank_lock[i]));
    always @(posedge bank_lock[i])
      bank_rose[i] = 1'b1;
  end

  // -------------------------------------------------------------------------
  // reference and its divided clock
  // -------------------------------------------------------------------------
  // The generator counts its own ref8 edges, so a step or a stop is tied to
  // an exact edge number without a race against the edge itself. A phase
  // step is placed just ahead of a ref8 edge, so the detector samples the
  // new phase before the loop has moved.
  logic ref_run     = 1'b1;
  real  ref_shift   = 0.0;    // added to the next low phase
  int   ref_count   = 0;      // reference edges, modulo 8 sets ref8
  int   ref8_edges  = 0;
  int   shift_edge  = 0;      // ref8 edges up to the shift
  int   shifts      = 0;
  real  last_ref    = -1.0e12;
  real  last_ref8   = -1.0e12;

  always begin
    wait (ref_run);
    if (ref_count % 8 == 0) begin
      ref8_edges  = ref8_edges + 1;
      last_ref8   = $realtime;
      clk_ref8    = 1'b1;
    end
    if (ref_count % 8 == 4)
      clk_ref8 = 1'b0;
    refclk    = 1'b1;
    last_ref  = $realtime;
    ref_count = ref_count + 1;
    #(PERIOD / 2) refclk = 1'b0;
    if (ref_shift != 0.0 && ref_count % 8 == 0) begin
      #(PERIOD / 2 + ref_shift);
      ref_shift  = 0.0;
      shift_edge = ref8_edges;
      shifts     = shifts + 1;
    end else
      #(PERIOD / 2);
  end

  // -------------------------------------------------------------------------
  // tap generator at an aliasing frequency
  // -------------------------------------------------------------------------
  // Edges are placed from one origin, so none drifts by rounding. The origin
  // puts the middle of a low half on a reference edge: with 8 ns a whole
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

  // inside the claimed clk_ref8 window a case is checked, outside it a miss
  task automatic judge_late(input real late, input bit pass, input string name, input string detail);
    if (late >= CLAIM_EARLY && late <= CLAIM_LATE)
      check(pass, name, detail);
    else
      expect_miss(pass, name, detail,
                  $sformatf("clk_ref8 %.0f ps late is outside the clk_ref8 window the detector needs (%.0f to %.0f ps)",
                            late, CLAIM_EARLY, CLAIM_LATE));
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

  // mid-way between two ref8 edges, clear of both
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

  // stuck tap after lock: lock falls on an exact ref8 edge and stays low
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

  // phase step after lock: lock falls on the third sample, relocks late enough
  task automatic step_case(input string name, input real step);
    int previous, previous_falls;
    real from;
    check(lock === 1'b1, {name, "_locked_before"}, $sformatf("lock %b", lock));
    previous = rises;
    previous_falls = falls;
    shift_reference(step);
    from = $realtime;
    cycles(LOCK_CYCLES);
    check(falls > previous_falls && fall_edge - shift_edge == PIPE + 1, {name, "_falls"},
          $sformatf("fell on ref8 edge %0d of the new phase, expected %0d", fall_edge - shift_edge, PIPE + 1));
    check_relock(name, from, previous);
  endtask

  // The detector restarted by en with clk_ref8 late by late: lock rises on
  // the 64th sample after en's synchroniser, or never. Returns the edge on
  // which it rose counted from en, or 0.
  task automatic restart(input real late, output int rose_on);
    int base, previous;
    en_det = 1'b0;
    mid_ref8();
    ref8_late = late;
    cycles(8 * (EN_SYNC + 2));
    mid_ref8();
    previous = rises;
    base = ref8_edges;
    en_det = 1'b1;
    cycles(8 * (EN_SYNC + LOCK_SAMPLES + 4));
    rose_on = rises == previous + 1 && lock === 1'b1 ? rise_edge - base : 0;
  endtask

  // the bank restarted by en; rose holds which detectors' lock rose
  task automatic bank_trial(output logic [BANK-1:0] rose, output logic [BANK-1:0] high);
    en_bank = 1'b0;
    bank_on = 1'b1;
    cycles(8 * (EN_SYNC + 2));
    mid_ref8();
    bank_rose = '0;
    en_bank = 1'b1;
    cycles(8 * (EN_SYNC + LOCK_SAMPLES + 4));
    rose = bank_rose;
    high = bank_lock;
    en_bank = 1'b0;
    bank_on = 1'b0;
  endtask

  // the widest run of passing latenesses about the one on time; found only
  // if it ends inside the bank at both sides
  task automatic bank_window(input logic [BANK-1:0] pass, output real early, output real late,
                             output bit found);
    int low, high;
    low = BANK_ZERO;
    high = BANK_ZERO;
    while (low > 0 && pass[low - 1])
      low = low - 1;
    while (high < BANK - 1 && pass[high + 1])
      high = high + 1;
    found = pass[BANK_ZERO] && low > 0 && high < BANK - 1;
    early = BANK_FIRST + low * BANK_STEP;
    late  = BANK_FIRST + high * BANK_STEP;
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
    real enabled, least, largest, from, origin;
    real lock_early, lock_late, clear_early, clear_late, window_early, window_late;
    bit  found_lock, found_clear, found_window;
    logic [BANK-1:0] bank_up, bank_high, pass_lock, pass_clear;
    string detail;
    int  previous, previous_falls, base, expected, rose_on, k;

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
    expected = EN_SYNC + LOCK_SAMPLES;
    cycles(8 * (expected + 8));
    check(rises == previous + 1 && rise_edge - base == expected, "count_from_en",
          $sformatf("rose on ref8 edge %0d after en, expected %0d", rise_edge - base, expected));
    mid_ref8();
    base = ref8_edges;
    en_det = 1'b0;
    cycles(8 * (EN_SYNC + 4));
    check(lock === 1'b0 && fall_edge - base == EN_SYNC + 1, "en_falls_clears",
          $sformatf("fell on ref8 edge %0d after en fell, expected %0d", fall_edge - base, EN_SYNC + 1));
    en_det = 1'b1;
    wait_lock(LOCK_CYCLES);

    // stopped tap, after lock and from en
    stuck_after_lock("tap_high", 1'b1, PIPE + 1);
    stuck_after_lock("tap_low",  1'b0, PIPE + 2);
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
    expected = PIPE + LOCK_SAMPLES;
    cycles(8 * (expected + 8));
    check(rises == previous + 1 && rise_edge - shift_edge == expected, "count_from_good_sample",
          $sformatf("rose on ref8 edge %0d of the good phase, expected %0d", rise_edge - shift_edge, expected));
    loop.hold_pump = 1'b0;
    cycles(IDLE_CYCLES);

    // clk_ref8 late against the reference, at true lock: the detector
    // restarted by en must lock on its 64th sample
    check(lock === 1'b1, "late_locked_before", $sformatf("lock %b", lock));
    from = $realtime;
    for (k = 0; k < LATE_CASES; k = k + 1) begin
      restart(late_ps[k], rose_on);
      if (rose_on == 0)
        detail = "lock never rose at true lock";
      else
        detail = $sformatf("rose on ref8 edge %0d after en, expected %0d", rose_on, EN_SYNC + LOCK_SAMPLES);
      judge_late(late_ps[k], rose_on == EN_SYNC + LOCK_SAMPLES,
                 $sformatf("late_%0.0fps_locks", late_ps[k]), detail);
    end
    ref8_late = 0.0;
    bank_trial(bank_up, bank_high);
    pass_lock = bank_up & bank_high;
    largest = largest_error(from, $realtime);
    bank_window(pass_lock, lock_early, lock_late, found_lock);
    $display("note  true lock: phase error within %.1f ps; locks for clk_ref8 %.0f to %.0f ps late",
             largest, lock_early, lock_late);

    // clk_ref8 late, with the loop held half a cycle off: lock must stay low
    previous = rises;
    loop.hold_pump = 1'b1;
    shift_reference(0.5);
    from = $realtime;
    for (k = 0; k < LATE_CASES; k = k + 1) begin
      recentre_half();
      restart(late_ps[k], rose_on);
      if (rose_on == 0 && lock === 1'b0)
        detail = $sformatf("lock low for %0d ref8 edges after en at half a cycle", EN_SYNC + LOCK_SAMPLES + 4);
      else
        detail = $sformatf("lock rose at half a cycle, on ref8 edge %0d after en", rose_on);
      judge_late(late_ps[k], rose_on == 0 && lock === 1'b0,
                 $sformatf("late_%0.0fps_clear_at_half", late_ps[k]), detail);
    end
    ref8_late = 0.0;
    recentre_half();
    bank_trial(bank_up, bank_high);
    pass_clear = ~bank_up;
    bank_window(pass_clear, clear_early, clear_late, found_clear);
    least = least_error(from + 8 * PERIOD, $realtime);
    largest = largest_error(from + 8 * PERIOD, $realtime);
    check(least >= PERIOD / 2 - HELD_BAND, "late_half_held",
          $sformatf("phase error %.1f to %.1f ps from lock", least, largest));
    $display("note  half a cycle: phase error %.1f to %.1f ps from lock; clear for clk_ref8 %.0f to %.0f ps late",
             least, largest, clear_early, clear_late);
    shift_reference(-0.5);
    loop.hold_pump = 1'b0;
    cycles(IDLE_CYCLES);
    en_det = 1'b0;
    cycles(8 * (EN_SYNC + 2));
    en_det = 1'b1;
    wait_lock(LOCK_CYCLES);

    // the window the detector needs: it locks at true lock and stays clear
    // at half a cycle; it must hold the claimed window
    bank_window(pass_lock & pass_clear, window_early, window_late, found_window);
    check(found_window && window_early <= CLAIM_EARLY && window_late >= CLAIM_LATE, "ref8_window",
          $sformatf("clk_ref8 %.0f to %.0f ps late (steps of %.0f ps), claimed %.0f to %.0f ps",
                    window_early, window_late, BANK_STEP, CLAIM_EARLY, CLAIM_LATE));

    // tap at an aliasing frequency, reference at 1 GHz, the detector
    // restarted by en: the loop is not locked, so lock must stay low
    for (k = 0; k < ALIAS_CASES; k = k + 1) begin
      previous = rises;
      @(posedge clk_ref8);
      alias_period = 1000.0 / alias_ghz[k];
      alias_origin = $realtime + 8.0 * PERIOD - alias_period / 4.0;
      #(4 * PERIOD);
      alias_on = 1'b1;
      restart(0.0, rose_on);
      if (rose_on != 0)
        detail = $sformatf("lock rose on ref8 edge %0d after en with the tap at %.3f GHz",
                           rose_on, alias_ghz[k]);
      else
        detail = $sformatf("%0d rise(s), lock %b with the tap at %.3f GHz",
                           rises - previous, lock, alias_ghz[k]);
      expect_miss(rises == previous && lock === 1'b0,
                  $sformatf("alias_%0.0fmhz", alias_ghz[k] * 1000.0), detail,
                  "its samples alias to a constant at the lock level, which only the count check of the acquisition mode can tell from lock");
      alias_on = 1'b0;
      en_det = 1'b0;
      cycles(8 * (EN_SYNC + 2));
      en_det = 1'b1;
      wait_lock(LOCK_CYCLES);
    end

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
    if (found_window) begin
      $display("ref8_window_early_ps = %.0f", window_early);
      $display("ref8_window_late_ps = %.0f", window_late);
    end
    $display("misses = %0d", misses);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
