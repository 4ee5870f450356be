// ===========================================================================
// sololock_lockdet_count_tb.sv : lock detector exact counts, ideal clocks
// ===========================================================================
// The specification's counts on ideal clocks, with no loop model: lock
// rises on the 64th expected sample in a row after en (en passes a
// two-flop synchroniser first) and falls on the first sample that
// differs (the held sample passes two flops). Every count is a literal.
`timescale 1ps/1fs

module sololock_lockdet_count_tb;

  localparam real PERIOD = 1000.0;      // reference, ps

  // -------------------------------------------------------------------------
  // clocks: ref8 from 10 ns; the tap at the lock phase, low at each
  // reference edge, or half a cycle off while wrong is high; fb8 in step
  // with ref8, 2 ns after it
  // -------------------------------------------------------------------------
  logic clk_ref8 = 1'b0;
  logic tap_lock = 1'b1;
  logic fb8      = 1'b0;
  logic tap_s    = 1'b0;
  logic wrong    = 1'b0;
  logic rst_n    = 1'b0;
  logic en       = 1'b0;
  int   edges    = 0;
  wire  clk120;

  initial begin
    #(10 * PERIOD);
    forever begin
      clk_ref8 = 1'b1;
      #(4 * PERIOD) clk_ref8 = 1'b0;
      #(4 * PERIOD);
    end
  end

  always @(posedge clk_ref8)
    edges = edges + 1;

  initial begin
    #(10 * PERIOD - PERIOD / 6);
    forever begin
      tap_lock = 1'b0;
      #(PERIOD / 2) tap_lock = 1'b1;
      #(PERIOD / 2);
    end
  end

  // a half-cycle step of the tap takes effect at once
  assign clk120 = tap_lock ^ wrong;

  initial begin
    #(12 * PERIOD);
    forever begin
      fb8 = 1'b1;
      #(4 * PERIOD) fb8 = 1'b0;
      #(4 * PERIOD);
    end
  end

  // the divider's held sample: the tap 0.1 ns after the reference edge
  // midway between ref8 edges, out 0.3 ns after that edge
  always @(negedge clk_ref8) begin
    #(PERIOD / 10);
    tap_s <= #(PERIOD / 5) clk120;
  end

  wire lock;

  sololock_lockdet dut (.clk_ref8(clk_ref8), .rst_n(rst_n), .en(en), .ref_ok(1'b1), .clk120(clk120),
                        .tap_s(tap_s), .fb8(fb8), .acq(1'b0), .lock(lock));

  // -------------------------------------------------------------------------
  // edge on which lock changes, counted from a start
  // -------------------------------------------------------------------------
  int failures = 0;

  task automatic check(input bit ok, input string name, input string detail);
    if (!ok) failures = failures + 1;
    $display("%s %s: %s", ok ? "pass" : "FAIL", name, detail);
  endtask

  task automatic until_lock(input logic level, input int limit, output int edge_count);
    int base;
    base = edges;
    edge_count = 0;
    while (edges - base < limit && lock !== level)
      @(posedge clk_ref8) #1;
    if (lock === level)
      edge_count = edges - base;
  endtask

  // between two ref8 edges, clear of both
  task automatic mid_ref8();
    @(negedge clk_ref8);
  endtask

  initial begin
    int seen;

    #(5 * PERIOD) rst_n = 1'b1;
    repeat (8) @(posedge clk_ref8);

    // en with the tap already at the lock phase: 2 synchroniser edges,
    // then the 64th sample
    mid_ref8();
    en = 1'b1;
    until_lock(1'b1, 200, seen);
    check(seen == 2 + 64, "count_from_en", $sformatf("lock rose on ref8 edge %0d after en, expected %0d", seen, 2 + 64));

    // tap half a cycle off: the first differing sample clears lock,
    // through the held sample's two flops
    mid_ref8();
    wrong = 1'b1;
    until_lock(1'b0, 20, seen);
    check(seen == 2 + 1, "clear_on_first_wrong", $sformatf("lock fell on ref8 edge %0d, expected %0d", seen, 2 + 1));

    // back at the lock phase: the 64th good sample, never before
    mid_ref8();
    wrong = 1'b0;
    until_lock(1'b1, 200, seen);
    check(seen == 2 + 64, "count_from_good_sample",
          $sformatf("lock rose on ref8 edge %0d of the good phase, expected %0d", seen, 2 + 64));

    // en low clears it, through the synchroniser
    mid_ref8();
    en = 1'b0;
    until_lock(1'b0, 20, seen);
    check(seen >= 1 && seen <= 3, "en_falls_clears", $sformatf("lock fell on ref8 edge %0d after en fell", seen));

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
