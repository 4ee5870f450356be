# ===========================================================================
# sololock_lockdet.sdc : lock detector clocks, tap window and crossings
# ===========================================================================
current_design sololock_lockdet

# ---------------------------------------------------------------------------
# clocks
# ---------------------------------------------------------------------------
create_clock -name clk_ref8 -period 8.000 -waveform {0.000 4.000} [get_ports clk_ref8]

# The tap lags the locked output by a third of a cycle, so at lock it is low
# from -0.167 to +0.333 ns about every clk_ref8 edge. With this waveform the
# setup and hold checks at tap_sample/D are exactly that window.
create_clock -name clk120 -period 1.000 -waveform {0.333 0.833} [get_ports clk120]

# Static phase offset (25 ps) moves both tap edges; duty (50 +- 1%) moves the
# falling one, which bounds setup, by a further 10 ps.
set_clock_uncertainty -from [get_clocks clk120] -to [get_clocks clk_ref8] -setup 0.035
set_clock_uncertainty -from [get_clocks clk120] -to [get_clocks clk_ref8] -hold  0.025

# The clear pulses at the RESET_B of seen_high and seen_low are checked at
# this exact 50% duty; a 49% tap takes 10 ps from their width slack.

# ---------------------------------------------------------------------------
# ports
# ---------------------------------------------------------------------------
# The clocks are defined at the pins: an input transition gives their edges
# without adding a driver's delay to one of them.
set_input_transition 0.100 [get_ports {clk_ref8 clk120}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {rst_n en ref_ok}]
set_load 0.010 [get_ports lock]

set_output_delay -clock clk_ref8 -max 2.000 [get_ports lock]
set_output_delay -clock clk_ref8 -min 0.000 [get_ports lock]

# ---------------------------------------------------------------------------
# crossings
# ---------------------------------------------------------------------------
# Each crossing keeps a bound and no hold check. A bound or a one-sided
# exception from clk120, as a clock or a port, makes OpenSTA drop the clock's
# pulse-width checks, and the tap's clear pulses need theirs: these end at
# pins instead.

# The tap clears seen_high and seen_low at RESET_B while it is at its level,
# released anywhere in a clk_ref8 cycle by design, so recovery and removal
# against clk_ref8 mean nothing there. The bound keeps each clear within a
# tap period of the pin.
set_max_delay 1.000 -ignore_clock_latency -to [get_pins seen_*/RESET_B]
set_false_path -hold -to [get_pins seen_*/RESET_B]

# A cleared flag reaches high_meta[0] or low_meta[0], its synchroniser's
# first flop, only through the flag's clear arc, which OpenSTA does not
# follow by default; the flag's set on clk_ref8 is timed as it stands.

# asynchronous reset, enable and reference-present flag
set_max_delay 4.000 -from [get_ports {rst_n en ref_ok}]
set_false_path -hold -from [get_ports {rst_n en ref_ok}]

# ---------------------------------------------------------------------------
# derate
# ---------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
