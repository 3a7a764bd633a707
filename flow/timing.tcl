# ---------------------------------------------------------------------------
# timing.tcl    Routed slack at the slow and fast corners
# ---------------------------------------------------------------------------
# The routed layout is timed with the flow's own extraction (6_final.spef,
# nominal RC from the platform's rules) at both Liberty corners, since the
# flow writes no separate minimum or maximum RC.
set out $::env(MEASURE_DIR)

define_corners slow fast
foreach corner {slow fast} {
  foreach lib $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $lib
  }
}
read_db $::env(RESULTS_DIR)/6_final.odb

set ::clock_tree_built 1
read_sdc $::env(FILTAMP_SDC)
foreach corner {slow fast} {
  read_spef -corner $corner $::env(RESULTS_DIR)/6_final.spef
}

# ---------------------------------------------------------------------------
# Slack
# ---------------------------------------------------------------------------
foreach corner {slow fast} {
  report_checks -path_delay max -corner $corner -format full_clock_expanded \
    -digits 4 > $out/setup_$corner.rpt
  report_checks -path_delay min -corner $corner -format full_clock_expanded \
    -digits 4 > $out/hold_$corner.rpt
}

# ---------------------------------------------------------------------------
# Unrouted nets
# ---------------------------------------------------------------------------
# A signal net that joins two or more pins and carries no wire is open.
set nets     0
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] in {POWER GROUND}} continue
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
  incr nets
  if {[$net getWire] eq "NULL"} { incr unrouted }
}
set file [open $out/unrouted.rpt w]
puts $file "signal nets: $nets"
puts $file "unrouted nets: $unrouted"
close $file
