// ===========================================================================
// sololock_lockdet_reset_tb.sv : lock detector reset test, unknown outputs
// ===========================================================================
`timescale 1ps/1fs

module sololock_lockdet_reset_tb;

  localparam real PERIOD  = 1000.0;     // reference, ps
  localparam real ASSERT  = 25300.0;    // ps, clear of both clocks' edges
  localparam real RELEASE = 105300.0;
  localparam real AGAIN   = 2000700.0;
  localparam real STOP    = 4000000.0;
  localparam int  CASES   = 7;

  // -------------------------------------------------------------------------
  // clocks: ref8 from 10 ns, tap at the lock phase (low at each ref8 edge)
  // -------------------------------------------------------------------------
  logic clk_ref8 = 1'b0;
  logic clk120   = 1'b1;
  logic rst_n    = 1'b1;

  initial begin
    #(10 * PERIOD);
    forever begin
      clk_ref8 = 1'b1;
      #(4 * PERIOD) clk_ref8 = 1'b0;
      #(4 * PERIOD);
    end
  end

  initial begin
    #(10 * PERIOD - PERIOD / 6);
    forever begin
      clk120 = 1'b0;
      #(PERIOD / 2) clk120 = 1'b1;
      #(PERIOD / 2);
    end
  end

  // -------------------------------------------------------------------------
  // detectors: en high and low, each with the tap running, stuck high and
  // stuck low, and one with the divided reference stopped
  // -------------------------------------------------------------------------
  wire [CASES-1:0] lock;

  genvar i;
  for (i = 0; i < 6; i = i + 1) begin : matrix
    wire tap = i % 3 == 0 ? clk120 : i % 3 == 1 ? 1'b1 : 1'b0;
    sololock_lockdet dut (.clk_ref8(clk_ref8), .rst_n(rst_n), .en(i < 3 ? 1'b1 : 1'b0),
                          .ref_ok(1'b1), .clk120(tap), .lock(lock[i]));
  end

  sololock_lockdet silent (.clk_ref8(1'b0), .rst_n(rst_n), .en(1'b1), .ref_ok(1'b1), .clk120(clk120),
                           .lock(lock[6]));

  // -------------------------------------------------------------------------
  // unknown outputs from reset on
  // -------------------------------------------------------------------------
  logic armed = 1'b0;
  int   looks = 0, unknown = 0;

  always @(clk_ref8 or clk120 or lock)
    if (armed) begin
      looks = looks + 1;
      if ($isunknown(lock))
        unknown = unknown + 1;
    end

  initial begin
    #(ASSERT) rst_n = 1'b0;
    // the asynchronous clears settle within this time step
    #1 armed = 1'b1;
    #(RELEASE - ASSERT - 1) rst_n = 1'b1;
    #(AGAIN - RELEASE) rst_n = 1'b0;
    #(50 * PERIOD) rst_n = 1'b1;
    #(STOP - AGAIN - 50 * PERIOD);

    // nothing seen counts as unknown
    if (looks == 0)
      unknown = 1;
    $display("note  %0d looks at lock, lock %b at the end", looks, lock);
    $display("unknown_after_reset = %0d", unknown);
    $finish;
  end

endmodule
