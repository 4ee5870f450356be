// ===========================================================================
// sololock_loop.sv : timed real-number model of the SoloLock loop
// ===========================================================================
`timescale 1ps/1fs

module sololock_loop (
  input  wire  en,
  input  wire  refclk,
  output logic clk0,
  output logic clk120
);

  // -------------------------------------------------------------------------
  // parameters: every one from the block runs of benches/model.py at one
  // corner, read from +params=FILE; a missing one stops the run
  // -------------------------------------------------------------------------
  localparam int TABLE = 16;    // detector and short-pulse tables, at most
  localparam int LEVELS = 7;    // pump current table
  localparam int START = 64;    // ring start-up record
  localparam real STEP = 5e-12; // solver step

  // VCO: f = f_tuned + k1 (v - v_tuned) + k2 (v - v_tuned)^2, in this band
  real f_tuned, v_tuned, k1, k2;
  real lag;                     // control to frequency, first order
  real vpreset;

  // ring start-up: excess phase in cycles against time from en, from the
  // unstepped block run; held at its last value beyond
  real start_time   [START];
  real start_excess [START];
  int  start_points;

  // detector level law
  real d_rise;                  // input to delayed input, rising
  real stretch;                 // delayed input stays high this much longer
  real reset_min;               // overlap of both delayed inputs that resets
  real set_up;                  // a rising to up rising
  real set_dn;                  // b rising to dn rising
  int  skew_points;
  real skew_table  [TABLE];
  real reset_up    [TABLE];
  real reset_dn    [TABLE];

  // pump: static currents against vctrl, short-pulse charge against skew
  real level_table [LEVELS];
  real i_up        [LEVELS];
  real i_dn        [LEVELS];
  real q_short     [TABLE];

  // filter
  real r_filter, c1, c2;

  // reference-present qualifier and the preset release
  real set_edges;               // reference edges that raise run
  real run_delay;               // that edge to run
  real clear_cycles;            // missing cycles that drop run
  real release_ctl;             // step on vctrl as the preset gates open
  real release_c1;              // step on the C1 plate

  // -------------------------------------------------------------------------
  // state
  // -------------------------------------------------------------------------
  real vctrl, v_c1, v_lag, charge_total;
  real phase;                   // VCO phase in cycles, clk0 rises at integers
  real i_pump;
  real t_last;
  logic run, hold_pump;
  logic vco_on = 1'b0;
  real t_enable = 0.0;
  logic up, dn, core_up, core_dn;
  wire  a_delayed, b_delayed;
  real t_a_delayed, t_b_delayed;

  // simulation time in seconds
  function automatic real now();
    return $realtime * 1e-12;
  endfunction

  // -------------------------------------------------------------------------
  // tables
  // -------------------------------------------------------------------------
  localparam int RESET_UP = 0, RESET_DN = 1, Q_SHORT = 2, CURRENT_UP = 3, CURRENT_DN = 4;

  function automatic real table_value(input int which, input int k);
    case (which)
      RESET_UP:   return reset_up[k];
      RESET_DN:   return reset_dn[k];
      Q_SHORT:    return q_short[k];
      CURRENT_UP: return i_up[k];
      default:    return i_dn[k];
    endcase
  endfunction

  // linear between points, held beyond the ends
  function automatic real lookup(input int which, input real x);
    int last;
    real x0, x1, y0, y1;
    last = (which == CURRENT_UP || which == CURRENT_DN) ? LEVELS - 1 : skew_points - 1;
    for (int k = 0; k <= last; k++) begin
      x1 = (which == CURRENT_UP || which == CURRENT_DN) ? level_table[k] : skew_table[k];
      y1 = table_value(which, k);
      if (x <= x1) begin
        if (k == 0) return y1;
        return y0 + (y1 - y0) * (x - x0) / (x1 - x0);
      end
      x0 = x1;
      y0 = y1;
    end
    return y0;
  endfunction

  function automatic real frequency(input real v);
    real dv;
    dv = v - v_tuned;
    return f_tuned + k1 * dv + k2 * dv * dv;
  endfunction

  function automatic real excess(input real since_enable);
    if (since_enable <= start_time[0]) return start_excess[0];
    for (int k = 1; k < start_points; k++)
      if (since_enable <= start_time[k])
        return start_excess[k - 1] + (start_excess[k] - start_excess[k - 1])
               * (since_enable - start_time[k - 1]) / (start_time[k] - start_time[k - 1]);
    return start_excess[start_points - 1];
  endfunction

  // -------------------------------------------------------------------------
  // parameter file: one "name value" a line
  // -------------------------------------------------------------------------
  string loaded [$];

  function automatic bit was_loaded(input string name);
    foreach (loaded[k]) if (loaded[k] == name) return 1'b1;
    return 1'b0;
  endfunction

  task automatic need(input string name);
    if (!was_loaded(name)) $fatal(1, "sololock_loop: parameter %s was not loaded", name);
  endtask

  task automatic need_table(input string prefix, input int count);
    for (int k = 0; k < count; k++) need($sformatf("%s_%0d", prefix, k));
  endtask

  task automatic load(input string path);
    int file, count, index;
    string name;
    real value;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "sololock_loop: cannot open %s", path);
    while (!$feof(file)) begin
      count = $fscanf(file, "%s %f\n", name, value);
      if (count != 2) $fatal(1, "sololock_loop: unparsed line in %s", path);
      index = 0;
      if ($sscanf(name, "skew_%d", index) == 1)          skew_table[index] = value;
      else if ($sscanf(name, "reset_up_%d", index) == 1) reset_up[index] = value;
      else if ($sscanf(name, "reset_dn_%d", index) == 1) reset_dn[index] = value;
      else if ($sscanf(name, "q_short_%d", index) == 1)  q_short[index] = value;
      else if ($sscanf(name, "level_%d", index) == 1) begin
        if (index >= LEVELS) $fatal(1, "sololock_loop: %s beyond its table", name);
        level_table[index] = value;
      end
      else if ($sscanf(name, "i_up_%d", index) == 1) begin
        if (index >= LEVELS) $fatal(1, "sololock_loop: %s beyond its table", name);
        i_up[index] = value;
      end
      else if ($sscanf(name, "i_dn_%d", index) == 1) begin
        if (index >= LEVELS) $fatal(1, "sololock_loop: %s beyond its table", name);
        i_dn[index] = value;
      end
      else if ($sscanf(name, "start_time_%d", index) == 1) begin
        if (index >= START) $fatal(1, "sololock_loop: %s beyond its table", name);
        start_time[index] = value;
        index = 0;
      end
      else if ($sscanf(name, "start_excess_%d", index) == 1) begin
        if (index >= START) $fatal(1, "sololock_loop: %s beyond its table", name);
        start_excess[index] = value;
        index = 0;
      end
      else if (name == "start_points") start_points = int'(value);
      else if (name == "skew_points")  skew_points = int'(value);
      else if (name == "f_tuned")      f_tuned = value;
      else if (name == "v_tuned")      v_tuned = value;
      else if (name == "k1")           k1 = value;
      else if (name == "k2")           k2 = value;
      else if (name == "lag")          lag = value;
      else if (name == "vpreset")      vpreset = value;
      else if (name == "d_rise")       d_rise = value;
      else if (name == "stretch")      stretch = value;
      else if (name == "reset_min")    reset_min = value;
      else if (name == "set_up")       set_up = value;
      else if (name == "set_dn")       set_dn = value;
      else if (name == "r_filter")     r_filter = value;
      else if (name == "c1")           c1 = value;
      else if (name == "c2")           c2 = value;
      else if (name == "set_edges")    set_edges = value;
      else if (name == "run_delay")    run_delay = value;
      else if (name == "clear_cycles") clear_cycles = value;
      else if (name == "release_ctl")  release_ctl = value;
      else if (name == "release_c1")   release_c1 = value;
      else $fatal(1, "sololock_loop: unknown parameter %s", name);
      if (index < 0 || index >= TABLE) $fatal(1, "sololock_loop: %s beyond its table", name);
      loaded.push_back(name);
    end
    $fclose(file);

    need("f_tuned"); need("v_tuned"); need("k1"); need("k2"); need("lag"); need("vpreset");
    need("start_points"); need("d_rise"); need("stretch"); need("reset_min"); need("set_up");
    need("set_dn"); need("skew_points"); need("r_filter"); need("c1"); need("c2");
    need("set_edges"); need("run_delay"); need("clear_cycles"); need("release_ctl");
    need("release_c1");
    if (start_points < 1 || start_points > START) $fatal(1, "sololock_loop: start_points %0d", start_points);
    if (skew_points < 2 || skew_points > TABLE) $fatal(1, "sololock_loop: skew_points %0d", skew_points);
    need_table("start_time", start_points);
    need_table("start_excess", start_points);
    need_table("skew", skew_points);
    need_table("reset_up", skew_points);
    need_table("reset_dn", skew_points);
    need_table("q_short", skew_points);
    need_table("level", LEVELS);
    need_table("i_up", LEVELS);
    need_table("i_dn", LEVELS);
  endtask

  // -------------------------------------------------------------------------
  // loop filter, control lag and VCO phase, advanced to now
  // -------------------------------------------------------------------------
  // With the pump current i constant over dt, the charge on C1 + C2 grows by
  // i dt and the voltage u across R relaxes to i R C1 / (C1 + C2) with
  // tau2 = R C1 C2 / (C1 + C2); both are exact.
  task automatic advance();
    real dt, t, tau2, u, u_final, v_before;
    t = now();
    dt = t - t_last;
    if (dt <= 0.0) return;
    t_last = t;

    v_before = vctrl;
    if (run) begin
      tau2 = r_filter * c1 * c2 / (c1 + c2);
      charge_total = charge_total + i_pump * dt;
      u = vctrl - v_c1;
      u_final = i_pump * r_filter * c1 / (c1 + c2);
      u = u_final + (u - u_final) * $exp(-dt / tau2);
      vctrl = (charge_total + c1 * u) / (c1 + c2);
      v_c1 = vctrl - u;
    end

    v_lag = v_lag + (0.5 * (v_before + vctrl) - v_lag) * (1.0 - $exp(-dt / lag));
    if (vco_on)
      phase = phase + frequency(v_lag) * dt + excess(t - t_enable) - excess(t - dt - t_enable);
  endtask

  function automatic real pump_current();
    real current;
    if (!run || hold_pump) return 0.0;
    current = 0.0;
    if (up) current = current + lookup(CURRENT_UP, vctrl);
    if (dn) current = current - lookup(CURRENT_DN, vctrl);
    return current;
  endfunction

  always @(up or dn or run or hold_pump) begin
    advance();
    i_pump = pump_current();
  end

  // -------------------------------------------------------------------------
  // VCO: clk0 high for phase in [0, 1/2), clk120 a third of a cycle later
  // -------------------------------------------------------------------------
  // Each step looks ahead to the next threshold of the phase and, if it falls
  // within the step, schedules that edge at its own time.
  real next_edge, rate;

  function automatic real next_threshold(input real p);
    real base, fraction;
    base = $floor(p);
    fraction = p - base;
    if (fraction < 1.0 / 3.0) return base + 1.0 / 3.0;
    if (fraction < 0.5)       return base + 0.5;
    if (fraction < 5.0 / 6.0) return base + 5.0 / 6.0;
    return base + 1.0;
  endfunction

  task automatic set_outputs(input real p);
    real fraction;
    fraction = p - $floor(p);
    clk0   = fraction < 0.5 - 1e-9;
    clk120 = fraction >= 1.0 / 3.0 - 1e-9 && fraction < 5.0 / 6.0 - 1e-9;
  endtask

  initial begin
    string path;
    if (!$value$plusargs("params=%s", path))
      $fatal(1, "sololock_loop: no parameter file; run with +params=FILE from benches/model.py");
    load(path);
    vctrl = vpreset;
    v_c1 = vpreset;
    v_lag = vpreset;
    charge_total = (c1 + c2) * vpreset;
    phase = 0.4;                // held: clk0 and clk120 high
    i_pump = 0.0;
    t_last = 0.0;
    hold_pump = 1'b0;
    set_outputs(phase);

    forever begin
      #(STEP * 1e12);
      advance();
      if (vco_on) begin
        next_edge = next_threshold(phase);
        rate = frequency(v_lag) + (excess(now() + STEP - t_enable) - excess(now() - t_enable)) / STEP;
        if (next_edge - phase <= rate * STEP)
          fork
            schedule_edge(next_edge, (next_edge - phase) / rate);
          join_none
      end
    end
  end

  task automatic schedule_edge(input real threshold, input real delay);
    #(delay * 1e12);
    set_outputs(threshold + 1e-6);
  endtask

  // held VCO: en low stops the phase inside the clk0-high, clk120-high part
  always @(en) begin
    advance();
    vco_on = en;
    if (en) t_enable = now();
    if (!en) begin
      phase = 0.4;
      set_outputs(phase);
    end
  end

  // -------------------------------------------------------------------------
  // reference-present qualifier
  // -------------------------------------------------------------------------
  // run rises run_delay after the set_edges-th reference edge in a row and
  // falls once the reference has missed for clear_cycles output cycles;
  // while it is low the cores are reset and the filter is preset. The
  // preset gates, opening, step vctrl and the C1 plate.
  int edges_in_row;
  real t_ref_edge;
  int generation;

  task automatic raise_run(input int ticket);
    #(run_delay * 1e12);
    if (ticket == generation && en && !run) begin
      advance();
      run = 1'b1;
      vctrl = vctrl + release_ctl;
      v_c1 = v_c1 + release_c1;
      charge_total = c1 * v_c1 + c2 * vctrl;
    end
  endtask

  always @(posedge refclk or negedge en) begin
    if (!en) begin
      edges_in_row = 0;
    end else begin
      edges_in_row = edges_in_row + 1;
      t_ref_edge = now();
      if (edges_in_row == int'(set_edges) && !run)
        fork
          raise_run(generation);
        join_none
    end
  end

  initial begin
    run = 1'b0;
    edges_in_row = 0;
    generation = 0;
    t_ref_edge = 0.0;
    forever begin
      #(STEP * 1e12);
      // clear_cycles is counted in clk0 cycles
      if (!en || (now() - t_ref_edge > clear_cycles / frequency(v_lag))) begin
        if (edges_in_row > 0) generation = generation + 1;
        edges_in_row = 0;
        if (run) begin
          advance();
          run = 1'b0;
        end
      end
    end
  end

  always @(negedge run) begin
    vctrl = vpreset;
    v_c1 = vpreset;
    charge_total = (c1 + c2) * vpreset;
  end

  // -------------------------------------------------------------------------
  // detector: level law with the true overlap
  // -------------------------------------------------------------------------
  // a delayed rises d after the reference and falls d + stretch after it;
  // the core is set while an input is high and its delayed copy still low,
  // and reset while both delayed inputs are high. The output stage delays
  // the set by set_up and the reset by a time that depends on which delayed
  // input came last (the reset stacks are not symmetric).
  // While run is low both delayed inputs are forced high. As run rises a
  // high input keeps its delayed copy high, so the edge that raised run is
  // never compared; a low input lets it fall d + stretch later.
  logic a_chain, b_chain, a_held, b_held;

  always @(refclk) a_chain <= #((refclk ? d_rise : d_rise + stretch) * 1e12) refclk;
  always @(clk0)   b_chain <= #((clk0 ? d_rise : d_rise + stretch) * 1e12) clk0;

  int hold_ticket;

  task automatic release_held(input int ticket);
    #((d_rise + stretch) * 1e12);
    if (ticket == hold_ticket && run) begin
      if (!refclk && !a_chain) a_held = 1'b0;
      if (!clk0 && !b_chain)   b_held = 1'b0;
    end
  endtask

  always @(posedge run) begin
    hold_ticket = hold_ticket + 1;
    fork
      release_held(hold_ticket);
    join_none
  end
  always @(negedge run) begin
    hold_ticket = hold_ticket + 1;
    a_held = 1'b1;
    b_held = 1'b1;
  end
  // a held copy also ends where the chain's own copy falls
  always @(negedge a_chain) if (run) a_held = 1'b0;
  always @(negedge b_chain) if (run) b_held = 1'b0;

  assign a_delayed = a_chain | a_held;
  assign b_delayed = b_chain | b_held;

  always @(posedge a_delayed) t_a_delayed = now();
  always @(posedge b_delayed) t_b_delayed = now();

  real skew_at_reset;

  // The cores discharge only if both delayed inputs stay high for reset_min;
  // a shorter overlap, as near half a cycle where one cycle's delayed input
  // falls just after the other's rises, leaves them set.
  event reset_event;
  logic both_high, reset_now;
  real t_both_high;

  always @(a_delayed or b_delayed) begin
    both_high = a_delayed && b_delayed;
    if (both_high) begin
      t_both_high = now();
      fork
        begin
          #(reset_min * 1e12);
          if (both_high && now() - t_both_high >= reset_min - 1e-15) reset_now = 1'b1;
        end
      join_none
    end else begin
      reset_now = 1'b0;
    end
  end

  // set while an input is high and its delayed copy low; the outputs fall
  // reset_up and reset_dn after the overlap began, as measured
  always @(refclk or clk0 or a_delayed or b_delayed or run or reset_now) begin
    if (!run || reset_now) begin
      if (core_up || core_dn) begin
        skew_at_reset = t_b_delayed - t_a_delayed;
        if (run) -> reset_event;
      end
      core_up = 1'b0;
      core_dn = 1'b0;
    end else begin
      if (refclk && !a_delayed) core_up = 1'b1;
      if (clk0 && !b_delayed)   core_dn = 1'b1;
    end
  end

  // outputs: a reset while run is low is immediate
  always @(posedge core_up) up <= #(set_up * 1e12) 1'b1;
  always @(posedge core_dn) dn <= #(set_dn * 1e12) 1'b1;

  always @(negedge core_up)
    if (run) up <= #((lookup(RESET_UP, skew_at_reset) - reset_min) * 1e12) 1'b0;
    else     up <= 1'b0;
  always @(negedge core_dn)
    if (run) dn <= #((lookup(RESET_DN, skew_at_reset) - reset_min) * 1e12) 1'b0;
    else     dn <= 1'b0;

  // short-pulse charge: what the pump delivers beyond its static currents
  // over the two pulses, measured against skew, added once per reset onto
  // C2, from where it relaxes into C1 through R
  always @(reset_event) begin
    real q;
    if (!hold_pump) begin
      advance();
      q = lookup(Q_SHORT, skew_at_reset);
      charge_total = charge_total + q;
      vctrl = vctrl + q / c2;
    end
  end

  // a set still in flight when run fell must not survive into the next run
  always @(posedge run) begin
    up = 1'b0;
    dn = 1'b0;
  end

  initial begin
    core_up = 1'b0;
    core_dn = 1'b0;
    up = 1'b0;
    dn = 1'b0;
    a_chain = 1'b0;
    b_chain = 1'b1;
    a_held = 1'b1;
    b_held = 1'b1;
    hold_ticket = 0;
    t_a_delayed = 0.0;
    t_b_delayed = 0.0;
    skew_at_reset = 0.0;
    both_high = 1'b0;
    reset_now = 1'b0;
    t_both_high = 0.0;
  end

endmodule
