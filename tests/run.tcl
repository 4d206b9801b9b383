#!/usr/bin/env tclsh
# every short test of the project

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set passed 0
set failed 0

proc tally {name output status} {
    global passed failed
    puts $output
    if {[regexp -line {^(\d+) passed, (\d+) failed$} $output - ok bad]} {
        incr passed $ok
        incr failed $bad
        if {$status && $bad == 0} { incr failed }
    } else {
        puts "$name: no closing count"
        incr failed
    }
}

# run each test script and add up its counts
foreach {script name} {
    held_error_test.tcl     "held error script"
    forced_logic_test.tcl   "forced trim code"
    stimulus_test.tcl       "macro stimulus"
    reduce_test.tcl         "reduced core netlist"
    plots_test.tcl          "datasheet plots"
    model_measure_test.tcl  "model agreement and spectrum"
    walk_bench.tcl          "calibration walk"
    logic_results_test.tcl  "logic bench results"
} {
    puts "== $name"
    set status [catch {exec tclsh tests/$script 2>@1} output]
    tally $name $output $status
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
