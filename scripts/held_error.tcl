#!/usr/bin/env tclsh
# Held error of the macro sequence

proc fail {message} {
    puts stderr "held_error: $message"
    exit 1
}

proc is_number {text} {
    return [expr {[string is double -strict $text] && ![string match -nocase *nan* $text]
                  && ![string match -nocase *inf* $text]}]
}

# find the log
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
puts "held_error: reading $log"

# collect the samples between sequence_begin and sequence_end
# A run that the bench ends after the residual offset says so in one line, and has no held error.
set expected -1
set finished 0
set skipped ""
set samples [dict create]
foreach line $lines {
    set words [regexp -all -inline {\S+} $line]
    switch -- [lindex $words 0] {
        sequence_skipped: {
            if {$skipped ne ""} { fail "second sequence_skipped: $line" }
            set skipped [string trim [string range [string trim $line] [string length sequence_skipped:] end]]
            if {$skipped eq ""} { fail "sequence_skipped gives no reason: $line" }
        }
        sequence_begin {
            if {$expected >= 0} { fail "second sequence_begin: $line" }
            if {[llength $words] != 4 || ![string is integer -strict [lindex $words 1]]
                || ![is_number [lindex $words 2]] || ![is_number [lindex $words 3]]} {
                fail "garbled line: $line"
            }
            lassign $words - expected vdd previous_mv
        }
        sample {
            if {$expected < 0} { fail "sample before sequence_begin: $line" }
            if {$finished} { fail "sample after sequence_end: $line" }
            if {[llength $words] != 4} { fail "garbled line: $line" }
            lassign $words - index vin_mv vout_mv
            if {![string is integer -strict $index] || ![is_number $vin_mv] || ![is_number $vout_mv]} {
                fail "garbled line: $line"
            }
            if {[dict exists $samples $index]} { fail "sample $index appears twice" }
            dict set samples $index [list $vin_mv $vout_mv]
        }
        sequence_end {
            if {$expected < 0} { fail "sequence_end before sequence_begin" }
            set finished 1
        }
    }
}
if {$skipped ne ""} {
    if {$expected >= 0 || [dict size $samples] > 0} { fail "a sequence in a run that says that it skipped it" }
    puts "held_error: no held error in this run, since the bench skipped its sequence: $skipped"
    exit 0
}
if {$expected < 0} { fail "no sequence in $log" }
if {!$finished} { fail "the sequence in $log is cut off" }
if {$expected < 1} { fail "the sequence announces $expected samples" }
if {[dict size $samples] != $expected} {
    fail "expected $expected samples, found [dict size $samples]"
}
if {$vdd <= 0} { fail "supply of $vdd V in sequence_begin" }

# print each sample and keep the worst
set lsb_mv [expr {$vdd * 1000.0 / 1024}]
set worst 0.0
set worst_index -1
puts [format "%6s %5s %10s %10s %12s" sample code "input mV" "step mV" "error mV"]
for {set index 0} {$index < $expected} {incr index} {
    if {![dict exists $samples $index]} { fail "sample $index is missing" }
    lassign [dict get $samples $index] vin_mv vout_mv
    set error_mv [expr {$vout_mv - $vin_mv}]
    set step_mv [expr {$vin_mv - $previous_mv}]
    set code [expr {int(round($vin_mv / $lsb_mv))}]
    puts [format "%6d %5d %10.3f %+10.3f %+12.4f" $index $code $vin_mv $step_mv $error_mv]
    if {$worst_index < 0 || abs($error_mv) > abs($worst)} {
        set worst $error_mv
        set worst_index $index
    }
    set previous_mv $vin_mv
}
puts [format "worst held error %+.4f mV at sample %d of %d" $worst $worst_index $expected]
puts [format "held_error_mv = %.4f" [expr {abs($worst)}]]
