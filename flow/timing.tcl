# ===========================================================================
# timing.tcl : routed logic block's timing at one corner
# ===========================================================================
# One corner a session, as sign-off times it: with several corners loaded,
# propagated latencies can mix them.

set corner  $::env(LOCKDET_CORNER)
set results $::env(LOCKDET_RESULTS)
set reports $::env(LOCKDET_REPORTS)

foreach lib $::env([string toupper $corner]_LIB_FILES) {
  read_liberty $lib
}
read_db   $results/6_final.odb
read_sdc  $::env(LOCKDET_SDC)
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# worst of every check
report_worst_slack -max -digits 4 > $reports/worst.rpt
report_worst_slack -min -digits 4 >> $reports/worst.rpt
# every pulse-width check, the tap's clear pulses among them
report_check_types -min_pulse_width -max_count 1000 -digits 4 > $reports/pulse_width.rpt

# for reading
report_checks -path_delay max -group_path_count 5 -format end -digits 4 > $reports/paths.rpt
report_checks -path_delay min -group_path_count 5 -format end -digits 4 >> $reports/paths.rpt
report_checks -path_delay max -fields {slew cap fanout} -digits 4 >> $reports/paths.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators -digits 4 >> $reports/paths.rpt
