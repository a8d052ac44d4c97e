# One corner a session, so that no clock latency of the other corner mixes in
read_db $::env(RESULTS)/6_final.odb
read_liberty $::env(LIBRARY)
read_sdc $::env(SDC)
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

check_setup -verbose
report_check_types -format slack_only -max_delay -min_delay -recovery -removal

puts "corner $::env(CORNER), [file tail $::env(LIBRARY)]"
puts [format "setup_slack_ns = %.3f" [expr {[sta::worst_slack_cmd max] * 1e9}]]
puts [format "hold_slack_ns = %.3f" [expr {[sta::worst_slack_cmd min] * 1e9}]]
