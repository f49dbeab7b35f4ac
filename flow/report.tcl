# Final timing of the routed block at one corner, and its unrouted nets
set reports $::env(GORSET_REPORTS)
set corner $::env(GORSET_CORNER)

read_liberty $::env(GORSET_LIB)
read_db $::env(GORSET_ODB)
read_spef $::env(GORSET_SPEF)

set ::clock_tree_built 1
source $::env(GORSET_SDC)

# Worst slack of each path group
report_checks -path_delay max -format slack_only -digits 4 > $reports/setup_$corner.rpt
report_checks -path_delay min -format slack_only -digits 4 > $reports/hold_$corner.rpt
report_checks -path_delay max -digits 4 -fields {slew cap fanout} > $reports/paths_$corner.rpt
report_checks -path_delay min -digits 4 -fields {slew cap fanout} >> $reports/paths_$corner.rpt

# Signal nets that join two or more pins with no wire
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} continue
  set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if {$pins >= 2 && [$net getWire] eq "NULL"} { incr unrouted }
}
set out [open $reports/unrouted.rpt w]
puts $out "unrouted nets: $unrouted"
close $out
