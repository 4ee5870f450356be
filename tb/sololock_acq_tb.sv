// ===========================================================================
// sololock_acq_tb.sv : acquisition logic around the analog model, one case
// ===========================================================================
`timescale 1ps/1fs

module sololock_acq_tb;

  // -------------------------------------------------------------------------
  // the plan's numbers
  // -------------------------------------------------------------------------
  localparam real ERROR_PCT    = 0.5;       // final error, E
  localparam real ACQ_LIMIT_US = 30.0;      // acquisition time from en
  localparam real STEP_PS      = 20.0;      // fb8 against ref8 in step

  // -------------------------------------------------------------------------
  // timing
  // -------------------------------------------------------------------------
  localparam real RESET_END    = 50000.0;   // ps
  localparam real ENABLE_AT    = 200000.0;
  localparam real GIVEN_US     = 60.0;      // time given to a search
  localparam real LOST_PS      = 1.0e6;     // reference stop
  localparam int  LOST_AFTER   = 20;        // ref8 cycles into the first window
  localparam real TOGGLE_LOW   = 200000.0;  // en low, ps
  localparam real QUIET_PS     = 4.0e6;     // pin mode watched this long
  localparam int  SETTLED      = 16;        // clk0 cycles skipped after done
  localparam int  MEASURED     = 256;       // clk0 cycles averaged
  localparam real SLEW_PS      = 50.0;      // reference moved per half cycle

  // -------------------------------------------------------------------------
  // case, from plusargs
  // -------------------------------------------------------------------------
  string name;
  real   ref_ghz = 0.0;
  int    start_band = 0, start_code = 64;
  string lose = "";
  real   lose_at_ns = 0.0;
  real   en_toggle_ns = 0.0, acq_toggle_ns = 0.0;
  real   step_ps = 0.0;
  bit    in_step = 1'b0, pin_mode = 1'b0;

  // -------------------------------------------------------------------------
  // logic and model
  // -------------------------------------------------------------------------
  logic refclk = 1'b0;
  logic en = 1'b1, acq_en = 1'b1, rst_n = 1'b1;
  logic [1:0] pin_band = 2'd0;
  logic [6:0] pin_code = 7'd64;
  wire  [1:0] band;
  wire  [6:0] code;
  wire  clk0, ref8, fb8, refp, hold, done, acq;

  sololock_acqenv env (.en(en), .refclk(refclk), .acq(acq), .band(band), .code(code),
                       .pin_band(pin_band), .pin_code(pin_code),
                       .clk0(clk0), .ref8(ref8), .fb8(fb8), .refp(refp));

  sololock_acq dut (.ref8(ref8), .fb8(fb8), .refp(refp), .en(en), .acq_en(acq_en), .rst_n(rst_n),
                    .band_pin(pin_band), .band(band), .code(code), .hold(hold), .done(done), .acq(acq));

  // -------------------------------------------------------------------------
  // reference: stops low while ref_run is low; slew moves its edges later
  // (or earlier) a little each half cycle
  // -------------------------------------------------------------------------
  real  ref_half = 500.0;
  logic ref_run  = 1'b1;
  real  slew_left = 0.0;
  real  last_ref = 0.0;

  function automatic real slew_part();
    real part;
    part = slew_left > SLEW_PS ? SLEW_PS : slew_left < -SLEW_PS ? -SLEW_PS : slew_left;
    slew_left = slew_left - part;
    return part;
  endfunction

  always begin
    if (!ref_run) wait (ref_run);
    refclk = 1'b1;
    last_ref = $realtime;
    #(ref_half + slew_part());
    refclk = 1'b0;
    #(ref_half + slew_part());
  end

  // -------------------------------------------------------------------------
  // checks
  // -------------------------------------------------------------------------
  int failures = 0;

  task automatic check(input bit pass, input string what, input string detail);
    if (pass)
      $display("ok    %-28s %s", what, detail);
    else begin
      $display("FAIL  %-28s %s", what, detail);
      failures = failures + 1;
    end
  endtask

  // -------------------------------------------------------------------------
  // windows and decisions, against the reference's stops
  // -------------------------------------------------------------------------
  real window_from = -1.0, last_window_from = -1.0, last_decision = -1.0;
  real lost_from = -1.0, lost_until = -1.0;
  int  windows = 0, decisions = 0, lost_decisions = 0;
  bit  lost_in_window = 1'b0;

  always @(posedge ref8) begin
    if (dut.window_start) begin
      window_from = $realtime;
      windows = windows + 1;
    end
    if (dut.decision) begin
      decisions = decisions + 1;
      last_window_from = window_from;
      last_decision = $realtime;
      // the stop overlaps the window on which this decision rests
      if (lost_from >= 0.0 && lost_from < $realtime && lost_until > window_from)
        lost_decisions = lost_decisions + 1;
    end
  end

  // a stop of the reference, from its last edge to its return
  task automatic stop_reference();
    ref_run = 1'b0;
    @(negedge refclk);
    lost_from = last_ref;
    lost_in_window = dut.state == dut.COUNT;
    #(LOST_PS);
    lost_until = $realtime;
    ref_run = 1'b1;
  endtask

  // -------------------------------------------------------------------------
  // hold, done and acq
  // -------------------------------------------------------------------------
  real enabled = 0.0, done_at = -1.0;
  int  hold_falls = 0, hold_rises = 0, done_rises = 0;
  bit  hold_at_done = 1'b1;

  bit watching = 1'b0;            // from the case's en on

  always @(negedge hold) if (watching && en === 1'b1 && done !== 1'b1) hold_falls = hold_falls + 1;
  always @(posedge hold) if (watching && en === 1'b1) hold_rises = hold_rises + 1;

  always @(posedge done) begin
    done_rises = done_rises + 1;
    done_at = $realtime;
    #1 hold_at_done = hold;
  end

  // -------------------------------------------------------------------------
  // fb8 against ref8 once in step: the gap from each ref8 rising edge to the
  // nearer fb8 rising edge, before or after it, until done
  // -------------------------------------------------------------------------
  real last_fb8 = -1.0e12, last_ref8 = -1.0e12, gap_before = 0.0, worst_step = 0.0;
  bit  watch_step = 1'b0, pending = 1'b0;
  int  step_samples = 0;

  function automatic real wrap8(input real ps);
    real period;
    period = 16.0 * ref_half;
    while (ps > period / 2.0) ps = ps - period;
    while (ps <= -period / 2.0) ps = ps + period;
    return ps;
  endfunction

  always @(posedge ref8) begin
    last_ref8 = $realtime;
    if (watch_step && slew_left == 0.0 && done !== 1'b1) begin
      gap_before = $realtime - last_fb8;
      pending = 1'b1;
    end
  end

  always @(posedge fb8) begin
    last_fb8 = $realtime;
    if (pending) begin
      real gap;
      gap = $realtime - last_ref8;
      if (gap_before < gap) gap = gap_before;
      if (gap > worst_step) worst_step = gap;
      step_samples = step_samples + 1;
      pending = 1'b0;
    end
  end

  // -------------------------------------------------------------------------
  // frequency of clk0 after done, against the reference
  // -------------------------------------------------------------------------
  // trace for the datasheet's plot (+trace=FILE): time (ps), band, code,
  // the output's error against the reference (%) and done, every 50 ns
  string trace_path;
  integer trace = 0;

  initial
    if ($value$plusargs("trace=%s", trace_path)) begin
      trace = $fopen(trace_path, "w");
      if (trace == 0) $fatal(1, "sololock_acq_tb: cannot write %s", trace_path);
      forever begin
        #50000;
        $fdisplay(trace, "%.1f %0d %0d %.5f %0d", $realtime, band, code,
                  100.0 * (env.frequency(band, env.filter()) * 2.0 * ref_half * 1e-12 - 1.0), done);
      end
    end

  real final_error = 1.0e9, steady_error = 1.0e9;

  task automatic measure_final();
    real t0, f;
    repeat (SETTLED) @(posedge clk0);
    t0 = $realtime;
    repeat (MEASURED) @(posedge clk0);
    f = MEASURED / ($realtime - t0);             // per ps
    final_error = 100.0 * (f * 2.0 * ref_half - 1.0);
    steady_error = 100.0 * (env.frequency(band, env.dac(code)) * 2.0 * ref_half * 1e-12 - 1.0);
  endtask

  function automatic real magnitude(input real x);
    return x < 0.0 ? -x : x;
  endfunction

  // -------------------------------------------------------------------------
  // sequence
  // -------------------------------------------------------------------------
  initial begin : run_case
    real limit, f_mid, best;
    int chosen;

    if (!$value$plusargs("case=%s", name)) $fatal(1, "sololock_acq_tb: no +case=NAME");
    void'($value$plusargs("ref_ghz=%f", ref_ghz));
    void'($value$plusargs("start_band=%d", start_band));
    void'($value$plusargs("start_code=%d", start_code));
    void'($value$plusargs("lose=%s", lose));
    void'($value$plusargs("lose_at_ns=%f", lose_at_ns));
    void'($value$plusargs("en_toggle_ns=%f", en_toggle_ns));
    void'($value$plusargs("acq_toggle_ns=%f", acq_toggle_ns));
    in_step = $value$plusargs("step_ps=%f", step_ps);
    pin_mode = $test$plusargs("pin_mode");
    if (!in_step && !(ref_ghz > 0.0)) $fatal(1, "sololock_acq_tb: no +ref_ghz=F for case %s", name);
    if (start_band < 0 || start_band > 3 || start_code < 0 || start_code > 127)
      $fatal(1, "sololock_acq_tb: start band %0d code %0d", start_band, start_code);

    pin_band = start_band[1:0];
    pin_code = start_code[6:0];
    acq_en = !pin_mode;
    $display("note  case %s", name);
    // en and rst_n fall after time zero, so every asynchronous clear sees an edge
    #1 rst_n = 1'b0;
    #1 en = 1'b0;

    // In step: the reference is the VCO's own frequency at mid code in the
    // band nearest 1 GHz, which the search chooses; the start is that band
    // and code, so the filter is settled there from en.
    if (in_step) begin
      best = 1.0e30;
      for (int b = 0; b < 4; b++) begin
        f_mid = env.frequency(b, env.dac(64));
        if (magnitude(f_mid - 1.0e9) < best) begin
          best = magnitude(f_mid - 1.0e9);
          chosen = b;
        end
      end
      pin_band = chosen[1:0];
      pin_code = 7'd64;
      ref_half = 0.5e12 / env.frequency(chosen, env.dac(64));
      ref_ghz = 1.0e-3 / (2.0 * ref_half);
      $display("note  reference %.6f GHz, band %0d at code 64", ref_ghz, chosen);
    end else
      ref_half = 0.5e3 / ref_ghz;

    #(RESET_END - $realtime);
    rst_n = 1'b1;
    #(ENABLE_AT - $realtime);
    en = 1'b1;
    enabled = $realtime;
    watching = 1'b1;
    #1;
    check(acq === !pin_mode && hold === !pin_mode, "mode_at_en",
          $sformatf("acq %b hold %b with acq_en %b", acq, hold, acq_en));

    fork
      // reference lost inside the first window, or at a given time
      if (lose == "first") begin
        wait (dut.window_start === 1'b1);
        repeat (LOST_AFTER) @(posedge ref8);
        stop_reference();
      end else if (lose_at_ns > 0.0) begin
        #(lose_at_ns * 1000.0 - ($realtime - enabled));
        stop_reference();
      end
      // en low and high again during the search
      if (en_toggle_ns > 0.0) begin
        #(en_toggle_ns * 1000.0);
        en = 1'b0;
        #(TOGGLE_LOW / 2.0);
        check(done === 1'b0 && hold === 1'b1 && acq === 1'b1, "en_low_clears",
              $sformatf("done %b hold %b acq %b with en low", done, hold, acq));
        #(TOGGLE_LOW / 2.0);
        en = 1'b1;
        enabled = $realtime;
      end
      // acq_en dropped during the search: no effect until the next en
      if (acq_toggle_ns > 0.0) begin
        #(acq_toggle_ns * 1000.0);
        acq_en = 1'b0;
      end
      // fb8 brought within step_ps of ref8 as the code search starts
      if (in_step) begin
        real seen;
        wait (dut.stage == dut.SEARCH);
        @(posedge fb8);
        @(posedge ref8);
        seen = wrap8($realtime - last_fb8);
        slew_left = wrap8(step_ps - seen);
        watch_step = 1'b1;
      end
    join

    if (pin_mode) begin
      #(QUIET_PS);
      check(hold_rises == 0 && hold === 1'b0 && done === 1'b0 && acq === 1'b0, "pin_mode_quiet",
            $sformatf("hold rose %0d time(s); hold %b done %b acq %b after %.1f us",
                      hold_rises, hold, done, acq, QUIET_PS * 1e-6));
      $display("misses = 0");
      $display("failures = %0d", failures);
      $finish;
    end

    limit = enabled + GIVEN_US * 1.0e6;
    fork
      wait (done === 1'b1);
      #(limit - $realtime);
    join_any
    disable fork;

    if (done === 1'b1)
      check(done_rises == 1, "done_rises", $sformatf("%.3f us after en", (done_at - enabled) * 1e-6));
    else
      check(1'b0, "done_rises", $sformatf("not within %.0f us of en", GIVEN_US));
    if (done === 1'b1) begin
      #2;
      check(hold_at_done === 1'b0 && hold_falls == 0, "hold_falls_with_done",
            $sformatf("hold %b as done rose; %0d earlier fall(s) of hold", hold_at_done, hold_falls));
      measure_final();
      check(magnitude(final_error) <= ERROR_PCT && magnitude(steady_error) <= ERROR_PCT, "final_error",
            $sformatf("%.4f%% at hand-over, %.4f%% settled, band %0d code %0d", final_error, steady_error,
                      band, code));
      check((done_at - enabled) * 1e-6 <= ACQ_LIMIT_US, "acq_time",
            $sformatf("%.3f us, limit %.0f us", (done_at - enabled) * 1e-6, ACQ_LIMIT_US));
    end
    check(lost_decisions == 0, "no_decision_on_lost_window",
          $sformatf("%0d decision(s) on a window the reference left; %0d windows, %0d decisions",
                    lost_decisions, windows, decisions));
    if (lose != "" || lose_at_ns > 0.0)
      check(lost_from >= 0.0 && lost_in_window, "lost_inside_window",
            $sformatf("reference stopped at %.1f ns after en, inside a window: %b",
                      (lost_from - enabled) * 1e-3, lost_in_window));
    if (in_step)
      check(step_samples > 0 && worst_step <= STEP_PS, "fb8_in_step",
            $sformatf("ref8 within %.1f ps of fb8 over %0d ref8 edges of the search", worst_step, step_samples));

    // acq_en was dropped: the next en takes pin mode
    if (acq_toggle_ns > 0.0) begin
      check(acq === 1'b1, "acq_held_until_en", $sformatf("acq %b after acq_en fell", acq));
      en = 1'b0;
      #(TOGGLE_LOW);
      hold_rises = 0;
      en = 1'b1;
      #(QUIET_PS);
      check(hold_rises == 0 && hold === 1'b0 && done === 1'b0 && acq === 1'b0, "pin_after_en",
            $sformatf("hold rose %0d time(s); hold %b done %b acq %b", hold_rises, hold, done, acq));
    end

    if (done_at >= 0.0) begin
      $display("acq_time_us = %.4f", (done_at - enabled) * 1e-6);
      $display("final_error_pct = %.4f", magnitude(final_error) > magnitude(steady_error)
                                          ? magnitude(final_error) : magnitude(steady_error));
      $display("last_window_start_ns = %.3f", (last_window_from - enabled) * 1e-3);
      $display("last_window_end_ns = %.3f", (last_decision - enabled) * 1e-3);
    end
    $display("misses = 0");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
