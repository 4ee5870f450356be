// ===========================================================================
// sololock_acq_window_tb.sv : acquisition logic, windows the reference left
// ===========================================================================
// The repeat rule on ideal clocks, with no analog model: ref8 at 125 MHz,
// fb8 from an ideal VCO whose frequency is a literal function of band and
// code, refp high except while a run takes the reference away, and ref8
// stopped low while it is away. Four runs, each from reset and en with
// acq_en high:
//   a  no loss
//   b  the reference lost on the last counted cycle of the first window
//   c  the same in the last window
//   d  the same in the third window of the code search, its middle
// A window the reference left is counted again from its first edge, so a
// run with a loss ends on a's band and code, exactly the lost window's
// counted cycles plus its re-arm later than a, in ref8 edges (which stop
// with the reference, so the stop itself does not count).
//
// Every run restarts both clocks at the same phases, so up to its loss it
// is a. The stop lasts a few ref8 cycles, trimmed so that fb8's phase at
// the repeated window's first edge is its phase at that window's first
// edge in a: from there the run is a shifted copy of a, and each count is
// a's, whatever the phases the counts see.
`timescale 1ps/1fs

module sololock_acq_window_tb;

  localparam real REF8_HALF = 4000.0;    // ps: reference 1 GHz / 8 = 125 MHz
  localparam real VCO_START = 1237.5;    // ps after ref8's first edge, clear of ref8's edges
  localparam int  EN_AFTER  = 10;        // ref8 cycles from the clocks' start to en
  localparam real EN_OFFSET = 2000.0;    // ps after a ref8 rise: en between ref8 edges
  localparam real STOP_MIN  = 24000.0;   // ps: a loss stops ref8 at least 3 ref8 cycles
  localparam int  WAIT_EDGES = 3000;     // ref8 edges a run is given; the bound below is checked
  localparam int  WINDOWS_MAX = 16;

  // -------------------------------------------------------------------------
  // ideal VCO: f = 880 + 101 (band - 1) + 2 code MHz
  // -------------------------------------------------------------------------
  // At mid code (64) the bands read 907, 1008, 1109 and 1210 MHz, 10% apart,
  // each 254 MHz wide, so they overlap. Band 1 at code 60 is 1000 MHz, the
  // reference exactly; no other band meets it on a whole code (779 + 2 code
  // and 981 + 2 code are odd).
  function automatic real fb8_half(input logic [1:0] b, input logic [6:0] c);
    real f_mhz;
    f_mhz = 880.0 + 101.0 * ($itor(b) - 1.0) + 2.0 * $itor(c);
    // fb8 = f / 8: half its period is 4e6 / f ps, held to the simulator's fs
    return $rtoi(4.0e9 / f_mhz + 0.5) / 1000.0;
  endfunction

  // -------------------------------------------------------------------------
  // expected, by hand from the law and rtl/sololock_acq.sv
  // -------------------------------------------------------------------------
  // A window of L ref8 cycles counts both fb8 edges at 2 (1 + e) per cycle,
  // e = f / 1 GHz - 1, over a span of exactly 8L ns: H = edges - 2L is
  // floor(2eL) or ceil(2eL) with ideal clocks.
  // Bands, 32 cycles: band 0 (e = -9.3%) H = -6 or -5, band 1 (+0.8%) 0 or
  // 1, band 2 (+10.9%) 6 or 7, band 3 (+21%) 13 or 14: band 1.
  localparam int EXPECT_BAND = 1;
  // Search in band 1, a sign at |H| >= 2, first L with |2eL| > 1 at the
  // earliest, |2eL| >= 2 at the latest:
  //   64: 1008 MHz, +0.8%: faster, bit 6 off, try 32;  L in 63..125
  //   32:  944 MHz, -5.6%: slower, keep bit 5, try 48; L in  9..18
  //   48:  976 MHz, -2.4%: slower, keep bit 4, try 56; L in 21..42
  //   56:  992 MHz, -0.8%: slower, keep bit 3, try 60; L in 63..125
  //   60: 1000 MHz, e = 0: H = 0 on every cycle, proven at L = ERROR_INVERSE
  //       = 200, never decided before (no |H| >= 2); code 60 is final
  localparam int EXPECT_CODE = 60;
  // four band windows and five search windows
  localparam int WINDOWS_A = 9;
  int path_band [WINDOWS_A] = '{0, 1, 2, 3, 1, 1, 1, 1, 1};
  int path_code [WINDOWS_A] = '{64, 64, 64, 64, 64, 32, 48, 56, 60};
  int l_min [WINDOWS_A] = '{32, 32, 32, 32, 63, 9, 21, 63, 200};
  int l_max [WINDOWS_A] = '{32, 32, 32, 32, 125, 18, 42, 125, 200};
  // ref8 edges after en (en between edges):
  //   1, 2    the ref8 domain's reset released (two flops)
  //   3, 4    mode through its two flops; IDLE takes it on 5, waits
  //           FIRST_WAIT = 6 TAU_LN2 = 204: counts down on 6..209, sees 0 on
  //           210 (ARM), arms on 211 (ARM_SAMPLES = 2), starts the window on 212
  //   a window starting on s counts L cycles on s+1..s+L and decides on
  //   s+L+1; after it a wait W counts down, then ARM takes 2 edges: the next
  //   starts on s+L+1 + W+3, W = BAND_WAIT = 8 after a band, PIPE_WAIT +
  //   (k-1) TAU_LN2 = 140, 106, 72, 38 before search bits 5, 4, 3, 2
  int starts_a [5] = '{212, 256, 300, 344, 388};
  //   done rises on the edge after the last window decides:
  //   388 + (L64+1) + 143 + (L32+1) + 109 + (L48+1) + 75 + (L56+1) + 41
  //   + 201 + 1 = 962 + L64 + L32 + L48 + L56, in 962 + 156 .. 962 + 310
  localparam int DONE_MIN_A = 1118;
  localparam int DONE_MAX_A = 1272;
  // A loss after the k-th counted cycle: the first ref8 edge back sees the
  // reference absent and leaves COUNT for ARM (1), two edges bring present
  // through its flops (2, 3), ARM arms (4) and the window starts again (5).
  localparam int REARM = 5;
  // k is at most 200 (the last window's L): done at most 1272 + 205
  localparam int DONE_MAX = 1477;
  // the losses: windows 1 (first band), 9 (last) and 7 (code 48, the third of
  // five search windows), each on its last counted cycle, k = L: 32, 200 and
  // window 7's L in run a
  localparam int LOSE_FIRST = 1, LOSE_LAST = 9, LOSE_MIDDLE = 7;

  // -------------------------------------------------------------------------
  // logic
  // -------------------------------------------------------------------------
  logic ref8 = 1'b0, fb8 = 1'b0;
  logic refp = 1'b1, en = 1'b1, acq_en = 1'b1, rst_n = 1'b1;
  wire [1:0] band;
  wire [6:0] code;
  wire hold, done, acq;

  sololock_acq dut (.ref8(ref8), .fb8(fb8), .refp(refp), .en(en), .acq_en(acq_en), .rst_n(rst_n),
                    .band_pin(2'd2), .band(band), .code(code), .hold(hold), .done(done), .acq(acq));

  // -------------------------------------------------------------------------
  // clocks
  // -------------------------------------------------------------------------
  logic ref_on = 1'b0, vco_on = 1'b0;
  real  pause = 0.0;      // ps ref8 stays low after its next low half: a loss

  always begin
    wait (ref_on);
    ref8 = 1'b1;
    #(REF8_HALF) ref8 = 1'b0;
    #(REF8_HALF);
    if (pause > 0.0) begin
      #(pause);
      pause = 0.0;
    end
  end

  // the VCO takes a new band or code at its next edge; it runs on while the
  // reference is away
  always begin
    wait (vco_on);
    fb8 = 1'b1;
    #(fb8_half(band, code)) fb8 = 1'b0;
    #(fb8_half(band, code));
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
  // a run's record, in ref8 edges after en
  // -------------------------------------------------------------------------
  int edges = 0, en_edge = 0, done_edge = -1, done_rises = 0, hold_low = 0;
  int windows = 0;
  int start_edge [WINDOWS_MAX], length_edges [WINDOWS_MAX], start_band [WINDOWS_MAX], start_code [WINDOWS_MAX];
  bit enabled = 1'b0;

  // the loss: after edge lose_edge, of window lose_window
  int  lose_window = 0, lose_after = 0, lose_edge = -1;
  bit  lost_in_count = 1'b0;
  real stop_ps = 0.0;
  event lose_now;

  always @(posedge ref8) begin
    edges = edges + 1;
    if (enabled && done !== 1'b1 && hold !== 1'b1) hold_low = hold_low + 1;
    if (enabled && dut.window_start) begin
      if (windows < WINDOWS_MAX) begin
        start_edge[windows] = edges - en_edge;
        start_band[windows] = band;
        start_code[windows] = code;
        length_edges[windows] = -1;
      end
      windows = windows + 1;
      if (windows == lose_window) lose_edge = edges + lose_after;
    end
    if (enabled && dut.decision && windows >= 1 && windows <= WINDOWS_MAX)
      length_edges[windows - 1] = edges - en_edge - start_edge[windows - 1];
    if (edges == lose_edge) begin
      real period, kept;
      // the reference leaves after this edge: ref8 stops low after its fall
      // and returns after a few cycles, trimmed so that from this window's
      // first edge to its first edge again fb8 runs whole periods at this
      // code: 8 ns (k + REARM) + stop = m T
      period = 2.0 * fb8_half(band, code);
      kept = 2.0 * REF8_HALF * (lose_after + REARM);
      stop_ps = ($rtoi((kept + STOP_MIN) / period) + 1) * period - kept;
      pause = stop_ps;
      // still counting: this edge took no decision
      lost_in_count = dut.state == dut.COUNT && !dut.decision;
      -> lose_now;
    end
  end

  // refp falls 3 ns (three reference cycles, the qualifier's clear) after
  // the reference's last edge, the one that made ref8 fall; it rises on the
  // reference's fifth edge back, 4 ns after ref8's first
  always @(lose_now) begin
    #(REF8_HALF + 3000.0) refp = 1'b0;
    #(2.0 * REF8_HALF + stop_ps - REF8_HALF - 3000.0 + 4000.0) refp = 1'b1;
  end

  always @(posedge done) if (enabled) begin
    done_rises = done_rises + 1;
    if (done_rises == 1) done_edge = edges - en_edge;
  end

  // -------------------------------------------------------------------------
  // unknown outputs, from the first reset on
  // -------------------------------------------------------------------------
  bit watching = 1'b0;
  int looks = 0, unknown = 0;

  always @(posedge ref8 or posedge fb8 or band or code or hold or done or acq)
    if (watching) begin
      looks = looks + 1;
      if ($isunknown(band) || $isunknown(code) || $isunknown(hold) || $isunknown(done) || $isunknown(acq)) begin
        if (unknown == 0) $display("note  first unknown output at %.1f ns", $realtime / 1000.0);
        unknown = unknown + 1;
      end
    end

  // -------------------------------------------------------------------------
  // one run: reset, both clocks from the same phases, en, done or the limit
  // -------------------------------------------------------------------------
  int run_done [4], run_band [4], run_code [4], run_windows [4], run_k [4];
  bit run_inside [4];
  int run_rises [4], run_hold_low [4];

  task automatic run(input int index, input int window, input int k);
    ref_on = 1'b0;
    vco_on = 1'b0;
    en = 1'b0;
    rst_n = 1'b0;
    // both clocks finish their cycles and wait
    #(40.0 * REF8_HALF);
    rst_n = 1'b1;
    #(4.0 * REF8_HALF);
    windows = 0;
    done_edge = -1;
    done_rises = 0;
    hold_low = 0;
    lose_window = window;
    lose_after = k;
    lose_edge = -1;
    lost_in_count = 1'b0;
    stop_ps = 0.0;
    ref_on = 1'b1;
    #(VCO_START) vco_on = 1'b1;
    #(2.0 * REF8_HALF * EN_AFTER + EN_OFFSET - VCO_START);
    en_edge = edges;
    en = 1'b1;
    enabled = 1'b1;
    while (done !== 1'b1 && edges - en_edge < WAIT_EDGES) @(posedge ref8);
    // hold's level after done settles
    #(REF8_HALF);
    run_done[index] = done === 1'b1 ? done_edge : -1;
    run_band[index] = band;
    run_code[index] = code;
    run_windows[index] = windows;
    run_k[index] = k;
    run_inside[index] = lost_in_count;
    run_rises[index] = done_rises;
    run_hold_low[index] = hold_low + (hold !== 1'b0);
    enabled = 1'b0;
    $display("note  run %s: done on ref8 edge %0d after en, band %0d code %0d, %0d windows", name(index),
             run_done[index], band, code, windows);
    if (window > 0)
      $display("note  run %s: reference lost after cycle %0d of window %0d, ref8 low %.3f ns", name(index), k,
               window, (stop_ps + REF8_HALF) / 1000.0);
  endtask

  function automatic string name(input int index);
    return index == 0 ? "a_no_loss" : index == 1 ? "b_lost_first" : index == 2 ? "c_lost_last" : "d_lost_middle";
  endfunction

  // -------------------------------------------------------------------------
  // sequence
  // -------------------------------------------------------------------------
  initial begin : runs
    bit path_ok, lengths_ok, starts_ok;
    string path, lengths;
    int middle_k;

    // rst_n and en fall after time zero, so every asynchronous clear sees an edge
    #1 rst_n = 1'b0;
    #1 en = 1'b0;
    #1 watching = 1'b1;

    // a: the path, its windows and its end, all known
    run(0, 0, 0);
    path_ok = windows == WINDOWS_A;
    lengths_ok = windows == WINDOWS_A;
    starts_ok = windows >= 5;
    path = "";
    lengths = "";
    for (int w = 0; w < windows && w < WINDOWS_MAX; w++) begin
      path = {path, $sformatf(" %0d/%0d", start_band[w], start_code[w])};
      lengths = {lengths, $sformatf(" %0d", length_edges[w] - 1)};
      if (w < WINDOWS_A) begin
        if (start_band[w] != path_band[w] || start_code[w] != path_code[w]) path_ok = 1'b0;
        if (length_edges[w] - 1 < l_min[w] || length_edges[w] - 1 > l_max[w]) lengths_ok = 1'b0;
        if (w < 5 && start_edge[w] != starts_a[w]) starts_ok = 1'b0;
      end
    end
    check(path_ok, "a_path", $sformatf("%0d windows, band/code at each start:%s", windows, path));
    check(starts_ok, "a_window_starts", $sformatf("first five windows start on ref8 edges %0d %0d %0d %0d %0d",
                                                  start_edge[0], start_edge[1], start_edge[2], start_edge[3],
                                                  start_edge[4]));
    check(lengths_ok, "a_window_lengths", $sformatf("counted cycles L:%s", lengths));
    middle_k = windows >= LOSE_MIDDLE && length_edges[LOSE_MIDDLE - 1] > 1 ? length_edges[LOSE_MIDDLE - 1] - 1 : 1;

    // the losses, each on its window's last counted cycle
    run(1, LOSE_FIRST, 32);
    run(2, LOSE_LAST, 200);
    run(3, LOSE_MIDDLE, middle_k);

    for (int i = 0; i < 4; i++) begin
      int extra;
      check(run_rises[i] == 1 && run_hold_low[i] == 0, {name(i), "_done_and_hold"},
            $sformatf("done rose %0d time(s); hold low on %0d edge(s) before done or high after", run_rises[i],
                      run_hold_low[i]));
      if (i == 0)
        check(run_done[0] >= DONE_MIN_A && run_done[0] <= DONE_MAX_A, "a_done_within",
              $sformatf("done on ref8 edge %0d after en, hand bound %0d..%0d", run_done[0], DONE_MIN_A,
                        DONE_MAX_A));
      else
        check(run_done[i] >= 0 && run_done[i] <= DONE_MAX, {name(i), "_done_within"},
              $sformatf("done on ref8 edge %0d after en, bound %0d", run_done[i], DONE_MAX));
      check(run_band[i] == EXPECT_BAND && run_code[i] == EXPECT_CODE
            && run_band[i] == run_band[0] && run_code[i] == run_code[0], {name(i), "_final"},
            $sformatf("band %0d code %0d; a: band %0d code %0d; by hand band %0d code %0d", run_band[i],
                      run_code[i], run_band[0], run_code[0], EXPECT_BAND, EXPECT_CODE));
      if (i > 0) begin
        extra = run_done[i] - run_done[0];
        check(run_inside[i], {name(i), "_lost_in_window"},
              $sformatf("reference left after cycle %0d of window %0d, still counting: %b", run_k[i],
                        i == 1 ? LOSE_FIRST : i == 2 ? LOSE_LAST : LOSE_MIDDLE, run_inside[i]));
        check(run_windows[i] == WINDOWS_A + 1, {name(i), "_windows"},
              $sformatf("%0d windows, a's %0d and the repeated one", run_windows[i], WINDOWS_A));
        check(run_done[i] >= 0 && run_done[0] >= 0 && extra == run_k[i] + REARM, {name(i), "_counted_again"},
              $sformatf("%0d ref8 edges longer than a; the lost window's %0d counted cycles and %0d to re-arm",
                        extra, run_k[i], REARM));
      end
    end

    check(unknown == 0 && looks > 0, "unknown_after_reset",
          $sformatf("%0d unknown output(s) in %0d looks from the first reset on", unknown, looks));
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
