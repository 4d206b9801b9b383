#!/usr/bin/env tclsh
# calibration logic bench around the macro model

set root [file dirname [file dirname [file normalize [info script]]]]
set work [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $root build]}]
file mkdir $work
source [file join $root tests logic_results.tcl]

# every case that logic_cases writes
set expected 158

set bench [file join $root tests logic_tb.sv]
set logic [file join $root rtl spuhold_cal.sv]
set model [file join $root model spuhold_model.sv]
set writer [file join $work logic_cases.vvp]
set image [file join $work logic_tb.vvp]
set folder [file join $work logic_cases]

# find the model
if {![file exists $model]} {
    puts stderr "logic_bench: no model at model/spuhold_model.sv"
    exit 1
}

# compile the case writer and the bench
puts "logic_bench: compiling tests/logic_tb.sv with rtl/spuhold_cal.sv and model/spuhold_model.sv"
file delete $writer $image
if {[catch {exec iverilog -g2012 -s logic_cases -o $writer $bench 2>@1} message]} {
    puts stderr "logic_bench: the case writer did not compile: $message"
    exit 1
}
if {[catch {exec iverilog -g2012 -s logic_tb -o $image $logic $model $bench 2>@1} message]} {
    puts stderr "logic_bench: the bench did not compile: $message"
    exit 1
}

# write the fits file of every case
file delete -force $folder
file mkdir $folder
if {[catch {exec vvp -n $writer +cases=$folder 2>@1} message]} {
    puts stderr "logic_bench: the case writer failed: $message"
    exit 1
}
if {[catch {read_case_list [file join $folder cases.txt]} cases]} {
    puts stderr "logic_bench: $cases"
    exit 1
}
puts "logic_bench: [expr {[llength $cases] / 2}] cases written to $folder"

# run each case on its own, since the model reads its fits file once
set results {}
set broken 0
foreach {name kind} $cases {
    set fits [file join $folder $name.fits]
    set status [catch {exec vvp -n $image +case=$name +expect=$kind +fits=$fits 2>@1} output]
    if {$status} {
        puts "ERROR $name: vvp failed: $output"
        incr broken
        continue
    }
    if {[catch {case_result $output $name} result]} {
        puts "ERROR $name: $result"
        puts $output
        incr broken
        continue
    }
    puts [lindex $result 1]
    lappend results $result
}

# count the misses, only once every case has run
if {$broken} {
    puts stderr "logic_bench: $broken cases could not run"
    exit 1
}
if {[catch {tally $results $expected} failures]} {
    puts stderr "logic_bench: $failures"
    exit 1
}
puts "cases = [llength $results]"
puts "failures = $failures"
