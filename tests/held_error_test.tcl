#!/usr/bin/env tclsh
# Held error script tests

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts held_error.tcl]
set cases [file join $root tests cases]
source [file join $root tests check.tcl]

proc run_script {log} {
    global script
    set status [catch {exec tclsh $script $log 2>@1} output options]
    if {$status} {
        return [list fail $output]
    }
    return [list ok $output]
}

proc figure {output} {
    if {[regexp {held_error_mv = ([0-9.eE+-]+)} $output - value]} { return $value }
    return ""
}

# return the printed row of one sample as a list
proc row {output index} {
    foreach line [split $output "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 5 && [lindex $words 0] eq $index} { return $words }
    }
    return {}
}

# check the known answer
puts "== known answer"
lassign [run_script [file join $cases sequence_known.log]] status output
check "known: worst is the 0.7 mV sample" {$status eq "ok" && [figure $output] eq "0.7000"}
check "known: worst keeps its sign and place" {[string match "*worst held error -0.7000 mV at sample 1 of 4*" $output]}
check "known: error is output minus input" {[lindex [row $output 2] 4] eq "+0.3000"}
check "known: first step is from the calibration level" {[lindex [row $output 0] 3] eq "-250.000"}
check "known: full-scale step up" {[lindex [row $output 1] 3] eq "+500.000"}
check "known: small step after a full-scale one" {[lindex [row $output 3] 3] eq "+2.000"}
check "known: code of 300 mV at 1.8 V" {[lindex [row $output 0] 1] eq "171"}

# check the worst in both orders
puts "== worst in either place"
lassign [run_script [file join $cases sequence_worst_first.log]] status output
check "worst found when it comes first" {$status eq "ok" && [figure $output] eq "0.9000"}
lassign [run_script [file join $cases sequence_worst_last.log]] status output
check "worst found when it comes last" {$status eq "ok" && [figure $output] eq "0.9000"}
lassign [run_script [file join $cases sequence_negative.log]] status output
check "negative error of 1.25 mV read at full size" {$status eq "ok" && [figure $output] eq "1.2500"}
check "negative error keeps its sign" {[string match "*worst held error -1.2500 mV at sample 1*" $output]}

# a run that the bench ended after the residual offset
puts "== skipped sequence"
lassign [run_script [file join $cases sequence_skipped.log]] status output
check "a skipped sequence with its reason prints no held error" {$status eq "ok" && [figure $output] eq ""}
check "a skipped sequence prints its reason" {[string match "*skipped its sequence: a mismatch sample*" $output]}

# check inputs that must fail
puts "== inputs that must fail"
foreach {file why} {
    sequence_short.log          "fewer samples than announced"
    sequence_missing.log        "a sample missing from the middle"
    sequence_cut.log            "a sequence cut off"
    sequence_garbled.log        "a garbled output"
    sequence_garbled_input.log  "a garbled input"
    sequence_no_input.log       "a sample without its input"
    sequence_nan.log            "a nan value"
    sequence_twice.log          "a sample given twice"
    sequence_begin_garbled.log  "a garbled sequence_begin"
    sequence_none.log           "no sequence at all"
    sequence_skipped_no_reason.log  "a skipped sequence without its reason"
    sequence_skipped_and_run.log    "a skipped sequence that was run all the same"
    missing.log                 "a missing log"
} {
    lassign [run_script [file join $cases $file]] status output
    check "fails on $why" {$status eq "fail" && [figure $output] eq ""}
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
