#!/usr/bin/env tclsh
# Fixed-code bench over mismatch samples

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source scripts/simulation.tcl
set started [clock seconds]

# one argument: the number of mismatch samples
lassign $argv samples
if {![string is integer -strict $samples] || $samples < 1} {
    puts stderr "hold_mc: give the number of mismatch samples, 1 or more"
    exit 2
}

# run the bench over the samples at typical
set out build/signoff/hold-mc
file delete -force $out
puts "hold_mc: hold_fixed at tt over $samples mismatch samples (extracted core and bias, reltol 1e-4, one thread a run)"
set status [simulate hold_mc $out $samples signoff/spuhold.toml hold_fixed --corner tt --samples $samples]
set failures {}
if {$status} { lappend failures "signoff sim reported a failed run or a missed row (see $out)" }

# read each sample's figures and judge them against the project's rows
set spread_limit [row_limit held_offset_spread]
set disturbance_limit [row_limit comparator_disturbance]
set rows {}
for {set sample 1} {$sample <= $samples} {incr sample} {
    set log $out/spec/hold_fixed/tt_sample_$sample/run.log
    set text ""
    if {[file readable $log]} { set text [read_file $log] }
    set values [figures $text]
    set spread [lookup $values held_offset_spread_mv ?]
    set disturbance [lookup $values comparator_disturbance_mv ?]
    lappend rows [format "%-10s %10s %12s %6s" sample_$sample $spread $disturbance [cpu_seconds $text]]
    if {![string is double -strict $spread] || ![string is double -strict $disturbance]} {
        lappend failures "sample $sample: no figures in $log"
        continue
    }
    if {$spread > $spread_limit} { lappend failures "sample $sample: spread $spread mV over $spread_limit" }
    if {abs($disturbance) > $disturbance_limit} {
        lappend failures "sample $sample: disturbance $disturbance mV over $disturbance_limit"
    }
}

# record
set lines [record_header "Fixed-code bench over mismatch samples" \
    "tclsh scripts/hold_mc.tcl $samples (make mc)"]
lappend lines "Process tt, extracted core and bias, code 32, 0.55 V, reltol 1e-4, fixed-seed mismatch samples 1 to $samples."
lappend lines "The spread is that of the held offset over four hold phases with the comparator idle, and the"
lappend lines "disturbance the held offset with CMP_EN high against low, both in mV. CPU is in seconds."
lappend lines ""
lappend lines [format "%-10s %10s %12s %6s" run spread disturbance cpu]
lappend lines {*}$rows
lappend lines ""
if {[llength $failures] == 0} {
    lappend lines "Every sample met the project's rows (spread $spread_limit mV, disturbance $disturbance_limit mV)."
} else {
    lappend lines "Misses and failures:"
    foreach failure $failures { lappend lines "  $failure" }
}
lappend lines "Wall time [expr {([clock seconds] - $started) / 60}] minutes."
write_record hold_mc $lines
exit [expr {[llength $failures] > 0}]
