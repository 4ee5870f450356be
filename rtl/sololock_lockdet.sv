// ===========================================================================
// sololock_lockdet.sv : lock detector on the divided reference
// ===========================================================================
// At true lock clk0 rises with ref, so the 120-degree tap is low from T/6
// before each reference edge to T/3 after it; at a false lock half a cycle
// off it is high there. The detector therefore counts samples of the
// expected level, not only equal ones.

module sololock_lockdet #(
  parameter int unsigned LOCK_COUNT = 64,   // expected samples in a row
  parameter bit          LOCK_LEVEL = 1'b0  // tap level at the reference edge at true lock
) (
  input  wire  clk_ref8,   // reference / 8, aligned with the reference
  input  wire  rst_n,      // asynchronous, active low
  input  wire  en,         // macro enable, asynchronous
  input  wire  ref_ok,     // macro's reference-present flag, asynchronous
  input  wire  clk120,     // buffered 120-degree tap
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

  // first flop clocked straight from the pin; its window is checked after
  // routing by the flow's constraints
  logic tap_sample, tap_level;
  logic [1:0] high_meta, low_meta;
  logic [1:0] en_sync;

  always_ff @(posedge clk_ref8 or negedge ref_rst_n)
    if (!ref_rst_n) begin
      tap_sample <= 1'b0;
      tap_level  <= 1'b0;
      high_meta  <= 2'b11;
      low_meta   <= 2'b11;
      en_sync    <= '0;
    end else begin
      tap_sample <= clk120;
      tap_level  <= tap_sample;
      high_meta  <= {high_meta[0], seen_high};
      low_meta   <= {low_meta[0], seen_low};
      en_sync    <= {en_sync[0], en};
    end

  logic active;
  assign active = !high_meta[1] && !low_meta[1];

  // -------------------------------------------------------------------------
  // count of expected samples in a row
  // -------------------------------------------------------------------------
  // Held at zero only while en or the reference-present flag is low, after
  // their synchronisers; an unexpected sample or a stopped tap restarts the
  // count and clears lock. The tap reads the lock level over a 500 ps
  // window, so the count starts as the phase error enters it, a few tens of
  // ns before the loop settles within 25 ps.
  localparam int unsigned CW = $clog2(LOCK_COUNT + 1);

  logic [CW-1:0] count;
  logic good;

  assign good = active && tap_level == LOCK_LEVEL;

  always_ff @(posedge clk_ref8 or negedge ref_rst_n)
    if (!ref_rst_n) begin
      count <= '0;
      lock  <= 1'b0;
    end else if (!en_sync[1] || !good) begin
      count <= '0;
      lock  <= 1'b0;
    end else if (count != CW'(LOCK_COUNT)) begin
      count <= count + 1'b1;
      lock  <= count == CW'(LOCK_COUNT - 1);
    end

endmodule
