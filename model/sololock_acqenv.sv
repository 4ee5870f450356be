// ===========================================================================
// sololock_acqenv.sv : analog side of the acquisition mode, timed model
// ===========================================================================
`timescale 1ps/1fs

module sololock_acqenv (
  input  wire       en,
  input  wire       refclk,
  input  wire       acq,        // selectors: the logic's band and code
  input  wire [1:0] band,       // from the logic
  input  wire [6:0] code,
  input  wire [1:0] pin_band,   // from the pins, in pin mode
  input  wire [6:0] pin_code,   // pin vpreset, as the DAC level of this code
  output logic      clk0,
  output logic      ref8,
  output logic      fb8,
  output logic      refp
);

  // -------------------------------------------------------------------------
  // parameters: every one from benches/acq_bench.py at one corner, read
  // from +params=FILE; a missing one stops the run
  // -------------------------------------------------------------------------
  localparam int BANDS  = 4;
  localparam int POINTS = 32;   // VCO law table, at most

  // VCO: f(band, v), linear between the block run's controls
  int  law_points;
  real law_volts [POINTS];
  real law_hz    [BANDS][POINTS];

  // DAC: v(code) = dac_zero + dac_step code, reached with time constant dac_tau
  real dac_zero, dac_step, dac_tau;

  // divide-by-8: output edge this long after the input edge
  real ref_divider_delay, fb_divider_delay;

  // reference-present qualifier
  real set_edges;               // reference edges in a row that raise refp
  real clear_cycles;            // clk0 cycles without a reference edge that drop it

  // -------------------------------------------------------------------------
  // parameter file: one "name value" a line
  // -------------------------------------------------------------------------
  string loaded [$];

  function automatic bit was_loaded(input string name);
    foreach (loaded[k]) if (loaded[k] == name) return 1'b1;
    return 1'b0;
  endfunction

  task automatic need(input string name);
    if (!was_loaded(name)) $fatal(1, "sololock_acqenv: parameter %s was not loaded", name);
  endtask

  task automatic load(input string path);
    int file, count, index, which;
    string name;
    real value;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "sololock_acqenv: cannot open %s", path);
    while (!$feof(file)) begin
      count = $fscanf(file, "%s %f\n", name, value);
      if (count != 2) $fatal(1, "sololock_acqenv: unparsed line in %s", path);
      if (was_loaded(name)) $fatal(1, "sololock_acqenv: parameter %s given twice", name);
      // law_bandB_K is band B's frequency at law_volts_K; each band's prefix
      // is matched whole, since %d would take the underscore after a number
      which = -1;
      if (name.len() > 10 && name.substr(0, 7) == "law_band" && name[9] == "_"
          && name[8] >= "0" && name[8] < "0" + BANDS
          && $sscanf(name.substr(10, name.len() - 1), "%d", index) == 1)
        which = name[8] - "0";
      if ($sscanf(name, "law_volts_%d", index) == 1) begin
        if (index < 0 || index >= POINTS) $fatal(1, "sololock_acqenv: %s beyond its table", name);
        law_volts[index] = value;
      end
      else if (which >= 0) begin
        if (index < 0 || index >= POINTS) $fatal(1, "sololock_acqenv: %s beyond its table", name);
        law_hz[which][index] = value;
      end
      else if (name == "law_points")        law_points = int'(value);
      else if (name == "dac_zero")          dac_zero = value;
      else if (name == "dac_step")          dac_step = value;
      else if (name == "dac_tau")           dac_tau = value;
      else if (name == "ref_divider_delay") ref_divider_delay = value;
      else if (name == "fb_divider_delay")  fb_divider_delay = value;
      else if (name == "set_edges")         set_edges = value;
      else if (name == "clear_cycles")      clear_cycles = value;
      else $fatal(1, "sololock_acqenv: unknown parameter %s", name);
      loaded.push_back(name);
    end
    $fclose(file);

    need("law_points"); need("dac_zero"); need("dac_step"); need("dac_tau");
    need("ref_divider_delay"); need("fb_divider_delay"); need("set_edges"); need("clear_cycles");
    if (law_points < 2 || law_points > POINTS) $fatal(1, "sololock_acqenv: law_points %0d", law_points);
    for (int k = 0; k < law_points; k++) begin
      need($sformatf("law_volts_%0d", k));
      if (k > 0 && law_volts[k] <= law_volts[k - 1])
        $fatal(1, "sololock_acqenv: law_volts_%0d does not rise", k);
      for (int b = 0; b < BANDS; b++) begin
        need($sformatf("law_band%0d_%0d", b, k));
        if (law_hz[b][k] <= 0.0) $fatal(1, "sololock_acqenv: law_band%0d_%0d is not a frequency", b, k);
      end
    end
    if (dac_step <= 0.0 || dac_tau <= 0.0) $fatal(1, "sololock_acqenv: DAC step and time constant must be positive");
  endtask

  // -------------------------------------------------------------------------
  // laws
  // -------------------------------------------------------------------------
  function automatic real dac(input int value);
    return dac_zero + dac_step * value;
  endfunction

  // linear between the table's controls; a control outside it stops the run
  function automatic real frequency(input int which, input real v);
    for (int k = 1; k < law_points; k++)
      if (v <= law_volts[k] + 1e-12) begin
        if (v < law_volts[k - 1] - 1e-12) break;
        return law_hz[which][k - 1] + (law_hz[which][k] - law_hz[which][k - 1])
               * (v - law_volts[k - 1]) / (law_volts[k] - law_volts[k - 1]);
      end
    $fatal(1, "sololock_acqenv: control %.4f V outside the VCO law's %.3f-%.3f V", v,
           law_volts[0], law_volts[law_points - 1]);
    return 0.0;
  endfunction

  // simulation time in seconds
  function automatic real now();
    return $realtime * 1e-12;
  endfunction

  // -------------------------------------------------------------------------
  // filter preset: in acq mode v relaxes to v(code) with time constant
  // dac_tau; in pin mode it is the pin's level (1 kOhm into 33 pF, 33 ns,
  // taken as stiff)
  // -------------------------------------------------------------------------
  real v_start = 0.0;           // v at t_start, the last change of target
  real t_start = 0.0;
  real target  = 0.0;
  bit  ready   = 1'b0;

  function automatic real filter();
    return target + (v_start - target) * $exp(-(now() - t_start) / dac_tau);
  endfunction

  task automatic retarget();
    real v_now;
    v_now   = filter();
    t_start = now();
    target  = acq === 1'b1 ? dac(code) : dac(pin_code);
    v_start = acq === 1'b1 ? v_now : target;
  endtask

  always @(acq or code or pin_code)
    if (ready) retarget();

  // -------------------------------------------------------------------------
  // VCO: each half period from f at its start; en low holds clk0 high
  // -------------------------------------------------------------------------
  function automatic real half_period();
    return 0.5e12 / frequency(acq === 1'b1 ? band : pin_band, filter());
  endfunction

  always begin
    clk0 = 1'b1;
    wait (ready && en === 1'b1);
    while (en === 1'b1) begin
      #(half_period());
      if (en === 1'b1) clk0 = ~clk0;
    end
  end

  always @(negedge en) clk0 = 1'b1;

  // -------------------------------------------------------------------------
  // dividers: one output edge every fourth rising input edge
  // -------------------------------------------------------------------------
  int  ref_edges = 0, fb_edges = 0;
  logic ref8_next = 1'b0, fb8_next = 1'b0;

  always @(posedge refclk) begin
    ref_edges = ref_edges + 1;
    if (ref_edges % 4 == 0) begin
      ref8_next = ~ref8_next;
      ref8 <= #(ref_divider_delay * 1e12) ref8_next;
    end
  end

  always @(posedge clk0) begin
    fb_edges = fb_edges + 1;
    if (fb_edges % 4 == 0) begin
      fb8_next = ~fb8_next;
      fb8 <= #(fb_divider_delay * 1e12) fb8_next;
    end
  end

  // -------------------------------------------------------------------------
  // reference present: set_edges reference edges in a row after en raise
  // it; clear_cycles clk0 edges with no reference edge drop it
  // -------------------------------------------------------------------------
  int edges_in_row = 0, missed = 0;

  always @(posedge refclk or negedge en) begin
    if (!en) begin
      edges_in_row = 0;
      refp = 1'b0;
    end else begin
      missed = 0;
      edges_in_row = edges_in_row + 1;
      if (edges_in_row >= int'(set_edges)) refp = 1'b1;
    end
  end

  always @(posedge clk0) begin
    missed = missed + 1;
    if (missed >= int'(clear_cycles)) begin
      edges_in_row = 0;
      refp = 1'b0;
    end
  end

  initial begin
    string path;
    if (!$value$plusargs("params=%s", path))
      $fatal(1, "sololock_acqenv: no parameter file; run with +params=FILE from benches/acq_bench.py");
    load(path);
    refp = 1'b0;
    ref8 = 1'b0;
    fb8 = 1'b0;
    // the bench sets its inputs at time zero; the preset starts settled
    #1;
    t_start = now();
    target  = dac(pin_code);
    v_start = target;
    ready   = 1'b1;
    retarget();
  end

endmodule
