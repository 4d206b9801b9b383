#!/usr/bin/env tclsh
# calibration logic reset test in Icarus, as a sign-off figure

set root [file dirname [file dirname [file normalize [info script]]]]
set work [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $root build]}]
file mkdir $work
set image [file join $work reset_tb.vvp]

# compile and run the reset test
puts "reset_test: compiling rtl/spuhold_cal.sv with tests/reset_tb.sv"
if {[catch {exec iverilog -g2012 -o $image [file join $root rtl spuhold_cal.sv] \
        [file join $root tests reset_tb.sv] 2>@1} message]} {
    puts stderr "reset_test: compile failed: $message"
    exit 1
}
if {[catch {exec vvp -n $image 2>@1} output]} {
    puts stderr "reset_test: vvp failed: $output"
    exit 1
}
puts $output

# the figure stands only if every check ran
if {![regexp -line {^checks = (\d+)$} $output - checks] || $checks != 134} {
    puts stderr "reset_test: the test did not run its 134 checks"
    exit 1
}
if {![regexp -line {^reset_unknowns = (\d+)$} $output - unknowns]} {
    puts stderr "reset_test: no count of unknown outputs"
    exit 1
}
if {[regexp -line {^READY not set} $output]} {
    puts stderr "reset_test: READY was not set after the second release"
    exit 1
}
