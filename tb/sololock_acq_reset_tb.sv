// ===========================================================================
// sololock_acq_reset_tb.sv : acquisition logic reset test, unknown outputs
// ===========================================================================
`timescale 1ps/1fs

module sololock_acq_reset_tb;

  localparam real REF8_HALF = 4000.0;     // ps, 125 MHz
  localparam real FB8_HALF  = 2270.0;     // ps, 220 MHz
  localparam real ASSERT    = 25300.0;    // ps, clear of both clocks' edges
  localparam real RELEASE   = 105300.0;
  localparam real AGAIN     = 3000700.0;
  localparam real STOP      = 6000000.0;
  localparam int  CASES     = 16;

  // -------------------------------------------------------------------------
  // clocks and inputs
  // -------------------------------------------------------------------------
  logic ref8 = 1'b0, fb8 = 1'b0;
  logic rst_n = 1'b1;
  // every static input starts high and takes its level just after time
  // zero, so an asynchronous clear held low from the start sees its edge
  logic start = 1'b1;
  // en of the enabled copies rises again after each reset, so they take acq_en
  logic enable = 1'b0;

  initial #1 start = 1'b0;

  always #(REF8_HALF) ref8 = ~ref8;
  always #(FB8_HALF)  fb8 = ~fb8;

  // -------------------------------------------------------------------------
  // copies: en high and low, acq_en high and low, the reference present and
  // absent, and the divided clocks running and stopped
  // -------------------------------------------------------------------------
  wire [1:0] band [CASES];
  wire [6:0] code [CASES];
  wire [CASES-1:0] hold, done, acq;

  for (genvar i = 0; i < CASES; i = i + 1) begin : matrix
    wire en_in   = start | (enable & i % 2 == 0);
    wire acq_in  = start | (i / 2) % 2 == 0;
    wire refp_in = start | (i / 4) % 2 == 0;
    wire running = (i / 8) % 2 == 0;
    sololock_acq dut (.ref8(running & ref8), .fb8(running & fb8), .refp(refp_in), .en(en_in),
                      .acq_en(acq_in), .rst_n(rst_n), .band_pin(2'd2), .band(band[i]), .code(code[i]),
                      .hold(hold[i]), .done(done[i]), .acq(acq[i]));
  end

  // -------------------------------------------------------------------------
  // unknown outputs from reset on
  // -------------------------------------------------------------------------
  logic armed = 1'b0;
  int   looks = 0, unknown = 0;

  always @(ref8 or fb8 or rst_n)
    if (armed) begin
      looks = looks + 1;
      for (int k = 0; k < CASES; k++)
        if ($isunknown(band[k]) || $isunknown(code[k]) || $isunknown(hold[k]) || $isunknown(done[k])
            || $isunknown(acq[k])) begin
          if (unknown == 0)
            $display("note  first unknown output: copy %0d at %.1f ns", k, $realtime / 1000.0);
          unknown = unknown + 1;
        end
    end

  initial begin
    #(ASSERT) rst_n = 1'b0;
    // the asynchronous clears settle within this time step
    #1 armed = 1'b1;
    #(RELEASE - ASSERT - 1) rst_n = 1'b1;
    #(10 * REF8_HALF) enable = 1'b1;
    #(AGAIN - RELEASE - 10 * REF8_HALF) rst_n = 1'b0;
    enable = 1'b0;
    #(50 * REF8_HALF) rst_n = 1'b1;
    #(10 * REF8_HALF) enable = 1'b1;
    #(STOP - AGAIN - 60 * REF8_HALF);

    // nothing seen counts as unknown
    if (looks == 0)
      unknown = 1;
    $display("note  %0d looks at %0d copies, acq %b hold %b done %b at the end", looks, CASES, acq, hold, done);
    $display("unknown_after_reset = %0d", unknown);
    $finish;
  end

endmodule
