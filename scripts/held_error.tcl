#!/usr/bin/env tclsh
# held error per converter code, from the macro bench's ramp

proc fail {message} {
    puts stderr "held_error: $message"
    exit 1
}

proc is_number {text} {
    return [expr {[string is double -strict $text] && ![string match -nocase *nan* $text]
                  && ![string match -nocase *inf* $text]}]
}

# read the log that the bench wrote
if {[llength $argv] > 0} {
    set log [lindex $argv 0]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set log [file join $env(SIGNOFF_DIR) run.log]
} else {
    fail "no log given and SIGNOFF_DIR is not set"
}
if {![file readable $log]} { fail "cannot read $log" }
set fh [open $log r]
set lines [split [read $fh] "\n"]
close $fh

# collect the ramp samples
set expected -1
set finished 0
set samples [dict create]
foreach line $lines {
    set words [regexp -all -inline {\S+} $line]
    switch -- [lindex $words 0] {
        ramp_begin {
            if {[llength $words] != 3 || ![string is integer -strict [lindex $words 1]]
                || ![is_number [lindex $words 2]]} {
                fail "garbled line: $line"
            }
            lassign $words - expected vdd
        }
        ramp {
            if {$expected < 0} { fail "ramp sample before ramp_begin: $line" }
            if {[llength $words] != 4} { fail "garbled line: $line" }
            lassign $words - index vin_mv vout_mv
            if {![string is integer -strict $index] || ![is_number $vin_mv] || ![is_number $vout_mv]} {
                fail "garbled line: $line"
            }
            if {[dict exists $samples $index]} { fail "sample $index appears twice" }
            dict set samples $index [list $vin_mv $vout_mv]
        }
        ramp_end {
            set finished 1
        }
    }
}
if {$expected < 0} { fail "no ramp in $log" }
if {!$finished} { fail "the ramp in $log is cut off" }
if {$expected < 1 || [dict size $samples] != $expected} {
    fail "expected $expected ramp samples, found [dict size $samples]"
}

# error of each sample, and the worst
set lsb_mv [expr {$vdd * 1000.0 / 1024}]
set worst 0.0
set worst_index -1
for {set index 0} {$index < $expected} {incr index} {
    if {![dict exists $samples $index]} { fail "sample $index is missing" }
    lassign [dict get $samples $index] vin_mv vout_mv
    set error_mv [expr {$vout_mv - $vin_mv}]
    set code [expr {int(round($vin_mv / $lsb_mv))}]
    puts [format "code %4d  input %8.3f mV  held error %+7.3f mV" $code $vin_mv $error_mv]
    if {$worst_index < 0 || abs($error_mv) > abs($worst)} {
        set worst $error_mv
        set worst_index $index
    }
}
puts [format "worst held error %+.4f mV at sample %d of %d" $worst $worst_index $expected]
puts [format "held_error_mv = %.4f" [expr {abs($worst)}]]
