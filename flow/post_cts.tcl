# ===========================================================================
# post_cts.tcl : tap clears off the tree, then repair
# ===========================================================================

set block [ord::get_db_block]
set tap_port [$block findBTerm clk120]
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

# The tap net feeds the clear gates straight from the pin: keep repair from
# buffering it or them.
foreach net [list $tap_net {*}$clear_nets] { $net setDoNotTouch 1 }

# ---------------------------------------------------------------------------
# legalise, then repair with the tree built
# ---------------------------------------------------------------------------
detailed_placement
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
