// ===========================================================================
// icarus_broken.sv : a bench that does not compile
// ===========================================================================
module icarus_broken;
  initial begin
    $display("failures = 0")
  end
endmodule
