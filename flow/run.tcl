#!/usr/bin/env tclsh
# spuhold_cal through the stock OpenROAD flow, with its slack, violations and power

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $root build]}] orfs]
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)] || ![file isdirectory $env($name)]} { fail "$name is not set to a folder" }
}
set libraries $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set results $work/results/sky130hd/spuhold_cal/base
set logs $work/logs/sky130hd/spuhold_cal/base

# run the flow on one thread
file delete -force $work
file mkdir $work
puts "flow: make -C $env(FLOW_HOME) DESIGN_CONFIG=$root/flow/config.mk WORK_HOME=$work"
set start [clock seconds]
if {[catch {exec make -C $env(FLOW_HOME) DESIGN_CONFIG=$root/flow/config.mk SPUHOLD_ROOT=$root \
        WORK_HOME=$work NUM_CORES=1 > $work/make.log 2>@1}]} {
    fail "the flow stopped, see $work/make.log"
}
puts "flow: finished in [expr {[clock seconds] - $start}] s"

# routing and antenna violations after detailed routing
set fh [open $logs/5_2_route.json r]
set route [read $fh]
close $fh
set violations 0
foreach key {detailedroute__route__drc_errors detailedroute__antenna__violating__nets
             detailedroute__antenna__violating__pins} {
    if {![regexp "\"$key\": (\\d+)" $route - count]} { fail "no $key in 5_2_route.json" }
    puts "flow: $key $count"
    incr violations $count
}

# Judge each corner alone, so that no figure mixes two corners.
proc sta {corner library} {
    global env results work root
    set env(RESULTS) $results
    set env(LIBERTY) $library
    set env(DERATE) 0.05
    if {[catch {exec openroad -no_init -exit $root/flow/sta.tcl > $work/sta_$corner.log 2>@1}]} {
        fail "openroad stopped at the $corner corner, see $work/sta_$corner.log"
    }
    set fh [open $work/sta_$corner.log r]
    set text [read $fh]
    close $fh
    if {![regexp -line {^sta: setup (\S+)$} $text - setup] || ![regexp -line {^sta: hold (\S+)$} $text - hold]} {
        fail "no slack in $work/sta_$corner.log"
    }
    if {![regexp -line {^Total\s+\S+\s+\S+\s+\S+\s+(\S+)} $text - power]} { fail "no power in $work/sta_$corner.log" }
    puts "flow: $corner setup slack $setup ns, hold slack $hold ns, power [format %.2f [expr {$power * 1e6}]] uW"
    return [list $setup $hold $power]
}
lassign [sta slow $libraries/sky130_fd_sc_hd__ss_100C_1v60.lib] setup_slow hold_slow
lassign [sta fast $libraries/sky130_fd_sc_hd__ff_n40C_1v95.lib] setup_fast hold_fast
lassign [sta typical $libraries/sky130_fd_sc_hd__tt_025C_1v80.lib] - - power

# figures
puts "setup_slack_ns = [expr {min($setup_slow, $setup_fast)}]"
puts "hold_slack_ns = [expr {min($hold_slow, $hold_fast)}]"
puts "violations = $violations"
puts "power_uw = [format %.2f [expr {$power * 1e6}]]"
