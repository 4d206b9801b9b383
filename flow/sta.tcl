# spuhold_cal timing and power at one Liberty corner
# Run by flow/run.tcl through openroad, with RESULTS, LIBERTY and DERATE set.

read_db $::env(RESULTS)/6_final.odb
read_liberty $::env(LIBERTY)
read_sdc $::env(RESULTS)/6_final.sdc
read_spef $::env(RESULTS)/6_final.spef

# derate every delay, late paths slower and early paths faster
set derate $::env(DERATE)
set_timing_derate -late [expr {1 + $derate}]
set_timing_derate -early [expr {1 - $derate}]

puts "sta: setup [format %.4f [expr {[sta::worst_slack_cmd max] * 1e9}]]"
puts "sta: hold [format %.4f [expr {[sta::worst_slack_cmd min] * 1e9}]]"
report_checks -path_delay min_max -digits 3

# power with the default activity
report_power
