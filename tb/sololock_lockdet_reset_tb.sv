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
  localparam int  CASES   = 14;

  // -------------------------------------------------------------------------
  // clocks: ref8 from 10 ns, tap at the lock phase (low at each reference
  // edge), fb8 in step with ref8, 2 ns after it
  // -------------------------------------------------------------------------
  logic clk_ref8 = 1'b0;
  logic clk120   = 1'b1;
  logic fb8      = 1'b0;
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

  initial begin
    #(12 * PERIOD);
    forever begin
      fb8 = 1'b1;
      #(4 * PERIOD) fb8 = 1'b0;
      #(4 * PERIOD);
    end
  end

  // -------------------------------------------------------------------------
  // detectors: en high and low, pin and acquisition mode, each with the tap
  // running, stuck high and stuck low (the held sample of each), and two
  // with a clock stopped: the divided reference, or fb8 in acquisition mode
  // -------------------------------------------------------------------------
  wire [CASES-1:0] lock;

  genvar i;
  for (i = 0; i < 12; i = i + 1) begin : matrix
    wire  tap = i % 3 == 0 ? clk120 : i % 3 == 1 ? 1'b1 : 1'b0;
    logic tap_s = 1'b0;
    // the divider's held sample, midway between ref8 edges
    always @(negedge clk_ref8) begin
      #(PERIOD / 10);
      tap_s <= #(PERIOD / 5) tap;
    end
    sololock_lockdet dut (.clk_ref8(clk_ref8), .rst_n(rst_n), .en(i % 6 < 3 ? 1'b1 : 1'b0),
                          .ref_ok(1'b1), .clk120(tap), .tap_s(tap_s), .fb8(fb8), .acq(i < 6 ? 1'b0 : 1'b1),
                          .lock(lock[i]));
  end

  sololock_lockdet silent (.clk_ref8(1'b0), .rst_n(rst_n), .en(1'b1), .ref_ok(1'b1), .clk120(clk120),
                           .tap_s(1'b0), .fb8(fb8), .acq(1'b1), .lock(lock[12]));

  sololock_lockdet no_fb8 (.clk_ref8(clk_ref8), .rst_n(rst_n), .en(1'b1), .ref_ok(1'b1), .clk120(clk120),
                           .tap_s(1'b0), .fb8(1'b0), .acq(1'b1), .lock(lock[13]));

  // -------------------------------------------------------------------------
  // unknown outputs from reset on
  // -------------------------------------------------------------------------
  logic armed = 1'b0;
  int   looks = 0, unknown = 0;

  always @(clk_ref8 or clk120 or fb8 or lock)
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
