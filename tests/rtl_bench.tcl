#!/usr/bin/env tclsh
# calibration logic in Icarus: the reset test and the bench around the model

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests logic_results.tcl]

# run both and check that each printed its figure
set status 0
foreach {script name} {reset_test.tcl reset_unknowns logic_bench.tcl failures} {
    puts "rtl_bench: running tests/$script"
    if {[catch {exec tclsh [file join $root tests $script] 2>@1} output]} {
        puts $output
        set lines [lsearch -all -inline -not [split $output \n] "child process exited abnormally"]
        puts stderr "rtl_bench: tests/$script failed: [lindex $lines end]"
        set status 1
        continue
    }
    puts $output
    if {[catch {figure $output $name} message]} {
        puts stderr "rtl_bench: tests/$script: $message"
        set status 1
    }
}
exit $status
