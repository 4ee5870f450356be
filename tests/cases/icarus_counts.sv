// ===========================================================================
// icarus_counts.sv : a bench that prints two known counts
// ===========================================================================
module icarus_counts;
  initial begin
    $display("FAIL  known_check                one failed check");
    $display("failures = 1");
    $display("unknown_after_reset = 0");
    $finish;
  end
endmodule
