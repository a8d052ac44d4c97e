read_db $::env(RESULTS)/6_final.odb

# DETAILED ROUTING

set metrics [open $::env(LOGS)/5_2_route.json]
if {![regexp {"detailedroute__route__drc_errors": *([0-9]+)} [read $metrics] -> routing]} {
  error "no routing violation count in 5_2_route.json"
}
close $metrics

# ANTENNA

set antenna [check_antennas]

# KLAYOUT DRC

set report [open $::env(REPORTS)/6_drc_count.rpt]
set drc [string trim [read $report]]
close $report
if {![string is integer -strict $drc]} {
  error "unreadable DRC count: $drc"
}

# FIGURE

puts "routing $routing, antenna $antenna, DRC $drc"
puts "violations = [expr {$routing + $antenna + $drc}]"
