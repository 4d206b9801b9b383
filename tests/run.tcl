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

# held error script
puts "== held error script"
set status [catch {exec tclsh tests/held_error_test.tcl 2>@1} output]
tally "held error script" $output $status

# forced trim code of the drift runs
puts "== forced trim code"
set status [catch {exec tclsh tests/forced_logic_test.tcl 2>@1} output]
tally "forced trim code" $output $status

# macro stimulus of the scripts outside CI
puts "== macro stimulus"
set status [catch {exec tclsh tests/stimulus_test.tcl 2>@1} output]
tally "macro stimulus" $output $status

# reduced core netlist
puts "== reduced core netlist"
set status [catch {exec tclsh tests/reduce_test.tcl 2>@1} output]
tally "reduced core netlist" $output $status

# datasheet plot script
puts "== datasheet plots"
set status [catch {exec tclsh tests/plots_test.tcl 2>@1} output]
tally "datasheet plots" $output $status

# model agreement and spectrum
puts "== model agreement and spectrum"
set status [catch {exec tclsh tests/model_measure_test.tcl 2>@1} output]
tally "model agreement and spectrum" $output $status

# calibration walk in Icarus
puts "== calibration walk"
set status [catch {exec tclsh tests/walk_bench.tcl 2>@1} output]
tally "calibration walk" $output $status

# logic bench case lists and results
puts "== logic bench results"
set status [catch {exec tclsh tests/logic_results_test.tcl 2>@1} output]
tally "logic bench results" $output $status

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
