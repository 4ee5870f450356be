// ===========================================================================
// sololock_lockdet.sv : lock detector on the divided clocks
// ===========================================================================
// At true lock clk0 rises with ref, so the 120-degree tap is low from T/6
// before each reference edge to T/3 after it; at a false lock half a cycle
// off it is high there. The reference divider samples the tap at one
// reference edge in eight and holds it (tap_s), steady for 2 ns about every
// ref8 edge. The detector counts samples of the expected level, not only
// equal ones. In acquisition mode a count of fb8 over each window of ref8
// cycles stands beside them: a VCO at 7/8 or 9/8 of the reference gives
// tap samples that alias to a constant, and a count at least 8 apart.

module sololock_lockdet #(
  parameter int unsigned LOCK_COUNT = 64,   // expected samples in a row
  parameter bit          LOCK_LEVEL = 1'b0, // tap level at the reference edge at true lock
  parameter int unsigned WINDOW     = 64,   // ref8 cycles a count window, fb8 edges expected
  parameter int unsigned TOLERANCE  = 1     // fb8 edges either way: two dividers in step
) (
  input  wire  clk_ref8,   // reference / 8, from the reference divider
  input  wire  rst_n,      // asynchronous, active low
  input  wire  en,         // macro enable, asynchronous
  input  wire  ref_ok,     // macro's reference-present flag, asynchronous
  input  wire  clk120,     // buffered 120-degree tap, activity only
  input  wire  tap_s,      // divider's held tap sample, steady about clk_ref8 rising
  input  wire  fb8,        // clk0 / 8, up to 225 MHz
  input  wire  acq,        // acquisition mode, static while en is high
  output logic lock
);

  // -------------------------------------------------------------------------
  // reference domain reset: asynchronous on, synchronous off
  // -------------------------------------------------------------------------
  // A stopped reference also stops clk_ref8, which would hold lock; the
  // macro's reference-present flag clears it without a clock.
  logic clear_n;
  logic [1:0] reset_sync;

  assign clear_n = rst_n & ref_ok;

  always_ff @(posedge clk_ref8 or negedge clear_n)
    if (!clear_n)
      reset_sync <= '0;
    else
      reset_sync <= {reset_sync[0], 1'b1};

  logic ref_rst_n;
  assign ref_rst_n = reset_sync[1];

  // -------------------------------------------------------------------------
  // tap activity
  // -------------------------------------------------------------------------
  // No flop can be clocked by a 1 GHz tap at the slow corner, so the tap
  // only clears: each flag is set on every reference edge and cleared while
  // the tap is at its level. Both read back cleared means the tap was high
  // and low since the last edge. A clear released near the edge can leave
  // one stale sample; the count needs 64 in a row.
  logic seen_high, seen_low;
  logic high_clear_n, low_clear_n;

  assign high_clear_n = rst_n & ~clk120;
  assign low_clear_n  = rst_n & clk120;

  always_ff @(posedge clk_ref8 or negedge high_clear_n)
    if (!high_clear_n)
      seen_high <= 1'b0;
    else
      seen_high <= 1'b1;

  always_ff @(posedge clk_ref8 or negedge low_clear_n)
    if (!low_clear_n)
      seen_low <= 1'b0;
    else
      seen_low <= 1'b1;

  // -------------------------------------------------------------------------
  // samples of the tap and of its activity
  // -------------------------------------------------------------------------
  logic tap_sample, tap_level;
  logic [1:0] high_meta, low_meta;
  logic [1:0] en_sync, acq_sync;

  always_ff @(posedge clk_ref8 or negedge ref_rst_n)
    if (!ref_rst_n) begin
      tap_sample <= 1'b0;
      tap_level  <= 1'b0;
      high_meta  <= 2'b11;
      low_meta   <= 2'b11;
      en_sync    <= '0;
      acq_sync   <= '0;
    end else begin
      tap_sample <= tap_s;
      tap_level  <= tap_sample;
      high_meta  <= {high_meta[0], seen_high};
      low_meta   <= {low_meta[0], seen_low};
      en_sync    <= {en_sync[0], en};
      acq_sync   <= {acq_sync[0], acq};
    end

  logic active;
  assign active = !high_meta[1] && !low_meta[1];

  // -------------------------------------------------------------------------
  // fb8 count in its own domain, Gray-coded
  // -------------------------------------------------------------------------
  // fb8 over clk_ref8 stays below 2 (1.67 GHz against 0.9 GHz), so at most
  // three counts pass between samples: four bits cross and wrap harmlessly.
  localparam int unsigned GRAY_W = 4;

  logic [1:0] fb_reset;

  always_ff @(posedge fb8 or negedge rst_n)
    if (!rst_n)
      fb_reset <= '0;
    else
      fb_reset <= {fb_reset[0], 1'b1};

  logic [GRAY_W-1:0] fb_count, fb_next, fb_gray;

  assign fb_next = fb_count + 1'b1;

  // one bit changes per edge
  always_ff @(posedge fb8 or negedge fb_reset[1])
    if (!fb_reset[1]) begin
      fb_count <= '0;
      fb_gray  <= '0;
    end else begin
      fb_count <= fb_next;
      fb_gray  <= fb_next ^ (fb_next >> 1);
    end

  // -------------------------------------------------------------------------
  // count across: two flops, Gray to binary, edges since the last clk_ref8
  // -------------------------------------------------------------------------
  // Reset by rst_n only, so the pipeline has run for four clk_ref8 edges
  // when en_sync first allows a window after ref_ok returns; the one step
  // that spans a stopped reference is gone by then. The step is
  // registered, which keeps the conversion out of the window's sum at the
  // slow corner; a window's steps are then one edge older than its samples.
  logic [GRAY_W-1:0] fb_meta, fb_sync, fb_seen, fb_binary, fb_step;

  // each binary bit is the parity of the Gray bits at and above it
  function automatic logic [GRAY_W-1:0] binary_of(input logic [GRAY_W-1:0] gray);
    logic [GRAY_W-1:0] value;
    value = gray;
    for (int shift = 1; shift < GRAY_W; shift++)
      value = value ^ (gray >> shift);
    return value;
  endfunction

  assign fb_binary = binary_of(fb_sync);

  always_ff @(posedge clk_ref8 or negedge rst_n)
    if (!rst_n) begin
      fb_meta <= '0;
      fb_sync <= '0;
      fb_seen <= '0;
      fb_step <= '0;
    end else begin
      fb_meta <= fb_gray;
      fb_sync <= fb_meta;
      fb_seen <= fb_binary;
      fb_step <= fb_binary - fb_seen;
    end

  // -------------------------------------------------------------------------
  // count window, acquisition mode only
  // -------------------------------------------------------------------------
  // Windows run back to back from en, each WINDOW clk_ref8 edges long, on
  // the same edges as the samples. A window within WINDOW +- TOLERANCE fb8
  // edges sets the frequency flag; one outside clears it, the count and
  // lock, as an unexpected sample does.
  localparam int unsigned WW = $clog2(WINDOW);
  // the total holds a window of the widest steps, so it never wraps
  localparam int unsigned TW = $clog2((2 ** GRAY_W - 1) * WINDOW + 1);

  logic [WW-1:0] window_edge;
  logic [TW-1:0] window_total, window_sum;
  logic window_end, window_in, window_bad, frequency_ok, frequency_next, mode;

  assign mode           = acq_sync[1];
  assign window_sum     = window_total + TW'(fb_step);
  assign window_end     = window_edge == WW'(WINDOW - 1);
  assign window_in      = window_sum >= TW'(WINDOW - TOLERANCE) && window_sum <= TW'(WINDOW + TOLERANCE);
  assign window_bad     = mode && window_end && !window_in;
  assign frequency_next = window_end ? window_in : frequency_ok;

  always_ff @(posedge clk_ref8 or negedge ref_rst_n)
    if (!ref_rst_n) begin
      window_edge  <= '0;
      window_total <= '0;
      frequency_ok <= 1'b0;
    end else if (!en_sync[1]) begin
      window_edge  <= '0;
      window_total <= '0;
      frequency_ok <= 1'b0;
    end else begin
      window_edge  <= window_edge + 1'b1;
      window_total <= window_end ? '0 : window_sum;
      frequency_ok <= frequency_next;
    end

  // -------------------------------------------------------------------------
  // count of expected samples in a row
  // -------------------------------------------------------------------------
  // Held at zero only while en or the reference-present flag is low, after
  // their synchronisers; an unexpected sample, a stopped tap or, in
  // acquisition mode, a window outside its count restarts the count and
  // clears lock. In acquisition mode lock also waits for a whole window
  // within its count, which ends on the 64th sample after en.
  localparam int unsigned CW = $clog2(LOCK_COUNT + 1);

  logic [CW-1:0] count;
  logic good;

  assign good = active && tap_level == LOCK_LEVEL;

  always_ff @(posedge clk_ref8 or negedge ref_rst_n)
    if (!ref_rst_n) begin
      count <= '0;
      lock  <= 1'b0;
    end else if (!en_sync[1] || !good || window_bad) begin
      count <= '0;
      lock  <= 1'b0;
    end else begin
      if (count != CW'(LOCK_COUNT))
        count <= count + 1'b1;
      lock <= count >= CW'(LOCK_COUNT - 1) && (!mode || frequency_next);
    end

endmodule
