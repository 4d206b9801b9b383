#!/usr/bin/env tclsh
# Held error of the macro sequence

proc fail {message} {
    puts stderr "held_error: $message"
    exit 1
}

source [file join [file dirname [file normalize [info script]]] sequence.tcl]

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

# read the sequence
# A run that the bench ends after the residual offset says so in one line, and has no held error.
if {[catch {read_sequence $lines} sequence]} { fail "$sequence in $log" }
if {[dict get $sequence skipped] ne ""} {
    puts "held_error: no held error in this run, since the bench skipped its sequence: [dict get $sequence skipped]"
    exit 0
}
dict with sequence {}

# print each sample and keep the worst
set lsb_mv [expr {$vdd * 1000.0 / 1024}]
set worst 0.0
set worst_index -1
puts [format "%6s %5s %10s %10s %12s" sample code "input mV" "step mV" "error mV"]
for {set index 0} {$index < $expected} {incr index} {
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
