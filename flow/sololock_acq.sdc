# ===========================================================================
# sololock_acq.sdc : acquisition logic clocks and crossings
# ===========================================================================
current_design sololock_acq

# ---------------------------------------------------------------------------
# clocks
# ---------------------------------------------------------------------------
# ref8 at 137.5 MHz: the bench's fastest reference, 1.10 GHz, over eight
create_clock -name ref8 -period 7.273 [get_ports ref8]
# The search drives the VCO up to 1.67 GHz at the slow corner's band 3:
# fb8 is timed at 225 MHz, the one register domain above 125 MHz.
create_clock -name fb8 -period 4.444 [get_ports fb8]
# en clocks the mode flop, which takes acq_en as en rises. It is no clock
# here: a clock on en gets a tree of its own, and the flow's report of it
# stops on a dummy load with no net. acq_en is static while en is low, and
# the flop's output reaches the ref8 domain through a synchroniser.

# ---------------------------------------------------------------------------
# ports
# ---------------------------------------------------------------------------
set_input_transition 0.100 [get_ports {ref8 fb8}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {refp en acq_en rst_n band_pin*}]
set_load 0.010 [all_outputs]

# the outputs drive the macro's static selectors, the DAC and the qualifier
set_output_delay -clock ref8 -max 2.000 [all_outputs]
set_output_delay -clock ref8 -min 0.000 [all_outputs]

# ---------------------------------------------------------------------------
# crossings
# ---------------------------------------------------------------------------
# The fb8 count reaches the ref8 domain Gray-coded through two flops: its
# bits may arrive in any order within one fb8 period, so each path from
# the fb8 domain into the ref8 domain is bounded by that period, with no
# hold check; so is the way back, a window's start and stop.
set_max_delay 4.444 -ignore_clock_latency -from [get_clocks fb8] -to [get_clocks ref8]
set_max_delay 4.444 -ignore_clock_latency -from [get_clocks ref8] -to [get_clocks fb8]
set_false_path -hold -from [get_clocks fb8] -to [get_clocks ref8]
set_false_path -hold -from [get_clocks ref8] -to [get_clocks fb8]

# asynchronous reset, the mode pin (static while en is low) and the
# reference-present flag, each synchronised where it is read; the band
# pins pass through to the outputs in pin mode
set_max_delay 4.000 -from [get_ports {rst_n en acq_en refp band_pin*}]
set_false_path -hold -from [get_ports {rst_n en acq_en refp band_pin*}]

# ---------------------------------------------------------------------------
# derate
# ---------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
