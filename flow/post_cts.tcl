# ===========================================================================
# post_cts.tcl : tap strobe and clears off the tree, then repair
# ===========================================================================

# ---------------------------------------------------------------------------
# tap_sample: off the tree, beside the two clock pins
# ---------------------------------------------------------------------------
set block [ord::get_db_block]
set ref_port [$block findBTerm clk_ref8]
set tap_port [$block findBTerm clk120]
set ref_net  [$ref_port getNet]
set tap_net  [$tap_port getNet]

# a tree buffer left without a load goes, and so does what fed only it
proc drop_unloaded {net} {
  if {[$net getBTerms] ne ""} { return }
  foreach pin [$net getITerms] {
    if {[$pin isInputSignal]} { return }
  }
  set fed {}
  foreach pin [$net getITerms] {
    foreach input [[$pin getInst] getITerms] {
      if {[$input isInputSignal] && [$input getNet] ne "NULL"} { lappend fed [$input getNet] }
    }
    odb::dbInst_destroy [$pin getInst]
  }
  odb::dbNet_destroy $net
  foreach upstream $fed { drop_unloaded $upstream }
}

set flop [sta::sta_to_db_inst [get_cells tap_sample*]]
set flop_name [$flop getName]
set clock_pin [$flop findITerm CLK]

# A weak and a strong clock inverter put the sampling point 0.26 ns after
# the pin at the slow corner, which centres the tap's window there once the
# flop's 0.29 ns setup for a falling D is taken; at the fast corner they give
# 0.1 ns against a 0.1 ns setup, and the window holds by a wider margin.
set strobe_cells {sky130_fd_sc_hd__clkinvlp_2 sky130_fd_sc_hd__clkinv_2}

# place beside the pins, half a row inside the core
set ref_box [$ref_port getBBox]
set tap_box [$tap_port getBBox]
set core [$block getCoreArea]
set pin_x [expr {([$ref_box xCenter] + [$tap_box xCenter]) / 2}]
set pin_y [expr {([$ref_box yCenter] + [$tap_box yCenter]) / 2}]
set x [expr {min(max($pin_x, [$core xMin]), [$core xMax] - 20000)}]
set y [expr {min(max($pin_y, [$core yMin]), [$core yMax] - 10000)}]
set dbu [$block getDbUnitsPerMicron]
set um_x [expr {double($x) / $dbu}]
set um_y [expr {double($y) / $dbu}]

# strobe line from the clk_ref8 pin
set driver_net $ref_net
set stage 0
foreach cell $strobe_cells {
  set name tap_strobe_delay$stage
  place_inst -name $name -cell $cell -location [list [expr {$um_x + 3.0 * $stage}] $um_y] -status PLACED
  set delay [$block findInst $name]
  set net [odb::dbNet_create $block tap_strobe$stage]
  foreach pin [$delay getITerms] {
    if {[$pin isInputSignal]} { $pin connect $driver_net }
    if {[$pin isOutputSignal]} { $pin connect $net }
  }
  $delay setDoNotTouch 1
  set driver_net $net
  incr stage
}

set tree_net [$clock_pin getNet]
$clock_pin disconnect
$clock_pin connect $driver_net
drop_unloaded $tree_net
place_inst -name $flop_name -location [list [expr {$um_x + 3.0 * $stage}] $um_y] -status PLACED

# ---------------------------------------------------------------------------
# tap: no tree, its loads straight on the pin's net
# ---------------------------------------------------------------------------
# No flop is clocked by clk120, yet the tree builder buffers it to the clear
# gates of seen_high and seen_low. Each buffer skews the tap's rise against
# its fall and narrows the clear pulse, which RESET_B needs at least 0.42 ns
# wide at the slow corner.

# Loads of a net past the tree builder's buffers; its dummy loads, whose
# outputs drive nothing, go to the list named by dummies.
proc tree_loads {net dummies} {
  upvar 1 $dummies dummy_list
  set loads {}
  foreach pin [$net getITerms] {
    if {![$pin isInputSignal]} { continue }
    set inst [$pin getInst]
    set cell [[$inst getMaster] getName]
    set output_net "NULL"
    foreach output [$inst getITerms] {
      if {[$output isOutputSignal]} { set output_net [$output getNet] }
    }
    if {$output_net eq "NULL" && [regexp {^sky130_fd_sc_hd__(clkbuf|clkinv|inv)_} $cell]} {
      lappend dummy_list $inst
    } elseif {$output_net ne "NULL" && [string match sky130_fd_sc_hd__clkbuf_* $cell]} {
      lappend loads {*}[tree_loads $output_net dummy_list]
    } else {
      lappend loads $pin
    }
  }
  return $loads
}

set tree_dummies {}
set tree_nets {}
foreach pin [tree_loads $tap_net tree_dummies] {
  if {[$pin getNet] eq $tap_net} { continue }
  lappend tree_nets [$pin getNet]
  $pin disconnect
  $pin connect $tap_net
}
foreach inst $tree_dummies {
  lappend tree_nets [[$inst findITerm A] getNet]
  odb::dbInst_destroy $inst
}
foreach net [lsort -unique $tree_nets] { drop_unloaded $net }

# ---------------------------------------------------------------------------
# clear gates of seen_high and seen_low
# ---------------------------------------------------------------------------
# An and2 narrows the tap's low pulse: at x1 its fall lags its rise by
# 0.09 ns at the slow corner, which left 0.41 ns at RESET_B against 0.47
# needed; at x4 the two match within 0.01 ns and the sharper edge needs
# 0.42. A nor2b widens its pulse and keeps its size, sparing the tap's load.
set clear_nets {}
foreach reset [get_pins seen_*/RESET_B] {
  set net [[sta::sta_to_db_pin $reset] getNet]
  set gate ""
  foreach pin [$net getITerms] {
    if {[$pin isOutputSignal]} { set gate [$pin getInst] }
  }
  set fed 0
  if {$gate ne ""} {
    foreach pin [$gate getITerms] {
      if {[$pin isInputSignal] && [$pin getNet] eq $tap_net} { set fed 1 }
    }
  }
  if {!$fed} {
    error "[get_full_name $reset] is not driven by a gate on the clk120 net"
  }
  if {[string match sky130_fd_sc_hd__and2_* [[$gate getMaster] getName]]} {
    replace_cell [$gate getName] sky130_fd_sc_hd__and2_4
  }
  $gate setDoNotTouch 1
  lappend clear_nets $net
}

# The tap net feeds tap_sample/D and the clear gates straight from the pin:
# keep repair from buffering it or them.
foreach net [list $ref_net $tap_net $driver_net {*}$clear_nets] { $net setDoNotTouch 1 }
$flop setDoNotTouch 1

# ---------------------------------------------------------------------------
# legalise, then repair with the tree built
# ---------------------------------------------------------------------------
detailed_placement
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
