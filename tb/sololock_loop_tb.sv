// ===========================================================================
// sololock_loop_tb.sv : reference and enable around the loop model
// ===========================================================================
`timescale 1ps/1fs

module sololock_loop_tb;

  localparam real PERIOD = 1000.0;   // ps

  logic en = 1'b0;
  logic refclk = 1'b0;
  wire  clk0, clk120;

  sololock_loop dut (.en(en), .refclk(refclk), .clk0(clk0), .clk120(clk120));

  // -------------------------------------------------------------------------
  // settings
  // -------------------------------------------------------------------------
  real stop_ns = 600.0;
  real enable_ns = 1.0;
  real start_phase = 0.0;        // first compared error, in cycles
  real modulation_hz = 0.0;      // sinusoidal phase of the reference
  real amplitude_ps = 0.0;
  real toggle_ns = 0.0;          // en low at this time, for toggle_low_ns
  real toggle_low_ns = 20.0;
  real relock_ps = 0.0;          // first error after the toggle
  real shift_ps = 0.0;           // reference moved later by this
  string edges_path = "edges.txt";
  string steps_path = "";        // lines "time_ns step_ps"

  real step_times [0:63];
  real step_sizes [0:63];
  int  step_count = 0;

  integer edges;

  task automatic read_steps();
    integer file;
    real moment, size;
    if (steps_path == "") return;
    file = $fopen(steps_path, "r");
    if (file == 0) $fatal(1, "cannot open %s", steps_path);
    while (!$feof(file) && step_count < 64) begin
      if ($fscanf(file, "%f %f\n", moment, size) != 2) $fatal(1, "unparsed line in %s", steps_path);
      step_times[step_count] = moment * 1e3;
      step_sizes[step_count] = size;
      step_count++;
    end
    $fclose(file);
  endtask

  // phase of the reference at time t, in ps
  function automatic real reference_phase(input real t);
    real offset;
    offset = amplitude_ps * $sin(2.0 * 3.14159265358979 * modulation_hz * t * 1e-12);
    for (int k = 0; k < step_count; k++)
      if (t >= step_times[k]) offset = offset + step_sizes[k];
    return offset;
  endfunction

  // -------------------------------------------------------------------------
  // reference: first error after en is start_phase of a cycle
  // -------------------------------------------------------------------------
  // The held VCO restarts from a third of its high half-cycle, so its first
  // rising edge comes 0.6 of its period after en, less its start-up excess;
  // shift_ps corrects the placement from a first run, for the error at the
  // first reference edge after run rises.
  real first_feedback, grid, next_rise, restart_delay;

  initial begin
    void'($value$plusargs("stop_ns=%f", stop_ns));
    void'($value$plusargs("enable_ns=%f", enable_ns));
    void'($value$plusargs("start_phase=%f", start_phase));
    void'($value$plusargs("modulation_hz=%f", modulation_hz));
    void'($value$plusargs("amplitude_ps=%f", amplitude_ps));
    void'($value$plusargs("toggle_ns=%f", toggle_ns));
    void'($value$plusargs("toggle_low_ns=%f", toggle_low_ns));
    void'($value$plusargs("relock_ps=%f", relock_ps));
    void'($value$plusargs("shift_ps=%f", shift_ps));
    void'($value$plusargs("edges=%s", edges_path));
    void'($value$plusargs("steps=%s", steps_path));
    read_steps();
    edges = $fopen(edges_path, "w");
    if (edges == 0) $fatal(1, "cannot open %s", edges_path);

    #1;
    first_feedback = enable_ns * 1e3 + 0.6e12 / dut.frequency(dut.vpreset);
    grid = first_feedback - start_phase * PERIOD + shift_ps;
    grid = grid - PERIOD * $floor(grid / PERIOD);
    restart_delay = 0.6e12 / dut.frequency(dut.vpreset);
    next_rise = grid;
    forever begin
      // a step earlier than the time left is taken at once
      if (next_rise + reference_phase(next_rise) > $realtime)
        #(next_rise + reference_phase(next_rise) - $realtime);
      refclk = 1'b1;
      #(PERIOD / 2);
      refclk = 1'b0;
      next_rise = next_rise + PERIOD;
    end
  end

  // -------------------------------------------------------------------------
  // enable, and the toggle placed for its first error
  // -------------------------------------------------------------------------
  real restart, compared;

  initial begin
    #(enable_ns * 1e3);
    en = 1'b1;
    $fwrite(edges, "on %.6e\n", $realtime * 1e-12);
    if (toggle_ns > 0.0) begin
      #(toggle_ns * 1e3 - $realtime);
      en = 1'b0;
      restart = (toggle_ns + toggle_low_ns) * 1e3;
      // first reference edge late enough to be compared with the first
      // feedback edge after the restart
      compared = grid + PERIOD * $ceil((restart + restart_delay - relock_ps - grid) / PERIOD);
      #(compared + relock_ps - restart_delay - $realtime);
      en = 1'b1;
      $fwrite(edges, "en %.6e\n", $realtime * 1e-12);
    end
  end

  // -------------------------------------------------------------------------
  // records
  // -------------------------------------------------------------------------
  always @(posedge refclk) $fwrite(edges, "ref %.6e\n", $realtime * 1e-12);
  always @(posedge clk0)   $fwrite(edges, "clk0 %.6e %.6e\n", $realtime * 1e-12, dut.vctrl);
  always @(posedge dut.run) $fwrite(edges, "run %.6e\n", $realtime * 1e-12);

  initial begin
    #(stop_ns * 1e3);
    $fclose(edges);
    $finish;
  end

endmodule
