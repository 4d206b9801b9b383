#!/usr/bin/env tclsh
# calibration walk in Icarus, as a sign-off figure

set root [file dirname [file dirname [file normalize [info script]]]]
set work [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $root build]}]
file mkdir $work
set image [file join $work cal_walk_tb.vvp]

# compile and run the walk test
if {[catch {exec iverilog -g2012 -o $image [file join $root rtl spuhold_cal.sv] \
        [file join $root tests cal_walk_tb.sv] 2>@1} message]} {
    puts stderr "walk_bench: compile failed: $message"
    exit 1
}
if {[catch {exec vvp -n $image 2>@1} output]} {
    puts stderr "walk_bench: vvp failed: $output"
    exit 1
}
puts $output
if {![regexp -line {^(\d+) passed, (\d+) failed$} $output - passed failed]} {
    puts stderr "walk_bench: no closing count"
    exit 1
}
puts "cases = [expr {$passed + $failed}]"
puts "failures = $failed"
