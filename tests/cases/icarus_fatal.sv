// ===========================================================================
// icarus_fatal.sv : a bench that stops on a fatal error
// ===========================================================================
module icarus_fatal;
  initial begin
    $display("failures = 0");
    $fatal(1, "model parameter out of range");
  end
endmodule
