#!/usr/bin/env tclsh
# tests of the held error script

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts held_error.tcl]
set cases [file join $root tests cases]
set passed 0
set failed 0

proc run_script {log} {
    global script
    set status [catch {exec tclsh $script $log 2>@1} output options]
    if {$status} {
        return [list fail $output]
    }
    return [list ok $output]
}

proc check {name condition} {
    global passed failed
    if {[uplevel 1 [list expr $condition]]} {
        incr passed
        puts "pass  $name"
    } else {
        incr failed
        puts "FAIL  $name"
    }
}

proc figure {output} {
    if {[regexp {held_error_mv = ([0-9.eE+-]+)} $output - value]} { return $value }
    return ""
}

# known answers
lassign [run_script [file join $cases ramp_known.log]] status output
check "known ramp: worst is the 0.7 mV sample" {$status eq "ok" && [figure $output] == 0.7}
check "known ramp: worst keeps its sign" {[string match "*worst held error -0.7000 mV at sample 1 of 3*" $output]}
check "known ramp: code of 550 mV at 1.8 V" {[string match "*code  313 *" $output]}

lassign [run_script [file join $cases ramp_worst_last.log]] status output
check "worst found when it comes last" {$status eq "ok" && abs([figure $output] - 0.9) < 1e-9}
lassign [run_script [file join $cases ramp_worst_first.log]] status output
check "worst found when it comes first" {$status eq "ok" && abs([figure $output] - 0.9) < 1e-9}
lassign [run_script [file join $cases ramp_negative.log]] status output
check "negative error of 1.25 mV read at full size" {$status eq "ok" && abs([figure $output] - 1.25) < 1e-9}
check "negative error keeps its sign" {[string match "*worst held error -1.2500*" $output]}

# inputs that must fail
foreach {file why} {
    ramp_short.log   "fewer samples than announced"
    ramp_cut.log     "ramp cut off"
    ramp_garbled.log "garbled number"
    ramp_nan.log     "nan value"
    ramp_twice.log   "sample given twice"
    ramp_none.log    "no ramp at all"
    missing.log      "missing log"
} {
    lassign [run_script [file join $cases $file]] status output
    check "fails on $why" {$status eq "fail" && [figure $output] eq ""}
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
