# ===========================================================================
# sololock_lockdet.sdc : lock detector clocks, tap sample and crossings
# ===========================================================================
current_design sololock_lockdet

# ---------------------------------------------------------------------------
# clocks
# ---------------------------------------------------------------------------
create_clock -name clk_ref8 -period 8.000 -waveform {0.000 4.000} [get_ports clk_ref8]
# The search drives the VCO up to 1.67 GHz at the slow corner's band 3:
# fb8 is timed at 225 MHz, as in the acquisition logic.
create_clock -name fb8 -period 4.444 [get_ports fb8]
# The tap clocks no flop; it clears the activity flags, whose pulse-width
# checks need it as a clock. They are checked at this exact 50% duty; a
# 49% tap takes 10 ps from their width slack.
create_clock -name clk120 -period 1.000 -waveform {0.000 0.500} [get_ports clk120]

# ---------------------------------------------------------------------------
# ports
# ---------------------------------------------------------------------------
# The clocks are defined at the pins: an input transition gives their edges
# without adding a driver's delay to one of them.
set_input_transition 0.100 [get_ports {clk_ref8 fb8 clk120}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {rst_n en ref_ok acq tap_s}]
set_load 0.010 [get_ports lock]

# The reference divider changes tap_s four reference cycles from ref8's
# rising edge, and it is steady for at least 2 ns on each side of it.
set_input_delay -clock clk_ref8 -max 6.000 [get_ports tap_s]
set_input_delay -clock clk_ref8 -min 2.000 [get_ports tap_s]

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

# The fb8 count reaches the clk_ref8 domain Gray-coded through two flops:
# its bits may arrive in any order within one fb8 period, so each path from
# the fb8 domain into the clk_ref8 domain is bounded by that period, with
# no hold check. No path runs the other way.
set_max_delay 4.444 -ignore_clock_latency -from [get_clocks fb8] -to [get_clocks clk_ref8]
set_false_path -hold -from [get_clocks fb8] -to [get_clocks clk_ref8]

# asynchronous reset, enable, reference-present flag and mode, each
# synchronised where it is read
set_max_delay 4.000 -from [get_ports {rst_n en ref_ok acq}]
set_false_path -hold -from [get_ports {rst_n en ref_ok acq}]

# ---------------------------------------------------------------------------
# derate
# ---------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
