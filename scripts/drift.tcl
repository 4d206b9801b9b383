#!/usr/bin/env tclsh
# Calibration at one end of the ranges, hold at the other

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source scripts/simulation.tcl
lassign $argv samples corner
if {$samples eq ""} { set samples 6 }
if {$corner eq ""} { set corner tt }
if {![string is integer -strict $samples] || $samples == 1 || $samples < 0} {
    puts stderr "drift: samples must be 0 (nominal only) or 2 or more"
    exit 2
}
set ends {cold {-20 1.71} hot {85 1.89}}
set check_samples [expr {$samples == 0 ? 0 : 2}]
set started [clock seconds]
file mkdir build/drift

proc run_key {dir} {
    if {[regexp {_sample_(\d+)$} [file tail $dir] - seed]} { return sample_$seed }
    return nominal
}

# one bench at one end of the ranges, as a run for simulate_together; TOTAL is the number of run
# folders that signoff sim makes for it
proc end_run {config bench end out sample_count total} {
    global corner ends
    lassign [dict get $ends $end] temp vdd
    puts "drift: $bench at $corner, $temp C, $vdd V, $sample_count mismatch samples"
    return [list "drift [file tail $out]" $out $total $config $bench --corner $corner --at temp=$temp --at vdd=$vdd \
        --samples $sample_count]
}

# write the configuration of the forced-code runs
set benches {}
foreach from {cold hot cold} name {drift_hold_hot drift_hold_cold drift_check} {
    lappend benches $name "tclsh scripts/drift_hold.tcl build/drift/codes_$from.txt" 60
}
if {[catch {write_forced_config build/drift/drift.toml scripts/drift.tcl $benches} message]} {
    puts stderr "drift: $message"
    exit 1
}

# the macro bench with its whole sequence in every run, for the calibrations at the two ends
# (the bench's own stimulus ends a mismatch sample's run away from 27 C after the residual offset)
if {[catch {stimulus_deck [read_file benches/macro.sp] build/drift/macro_stimulus.spice} deck]} {
    puts stderr "drift: $deck"
    exit 1
}
set fh [open build/drift/drift_cal.sp w]
puts -nonewline $fh $deck
close $fh
set fh [open build/drift/drift.toml a]
puts $fh "\n\[\[bench\]\]\nname = \"drift_cal\"\ndeck = \"build/drift/drift_cal.sp\"\npost = \"tclsh scripts/held_error.tcl\"\nminutes = 75"
close $fh

# calibrate at both ends at once with the macro bench
# signoff sim runs a deck bench without rows either as the nominal run (--samples 0) or as its
# mismatch samples alone, so each end has a nominal run and, when asked, a run of the samples.
set failures {}
set results [dict create]
set runs {}
set cal_outs [dict create]
foreach end {cold hot} {
    set out build/signoff/drift-cal-$end
    lappend runs [end_run build/drift/drift.toml drift_cal $end $out 0 1]
    dict lappend cal_outs $end $out
    if {$samples > 0} {
        lappend runs [end_run build/drift/drift.toml drift_cal $end $out-samples $samples $samples]
        dict lappend cal_outs $end $out-samples
    }
}
foreach out [concat {*}[dict values $cal_outs]] status [simulate_together $runs] {
    if {$status} {
        lappend failures "signoff sim ended non-zero for the macro bench in $out (a missed row or a failed run)"
    }
}
foreach end {cold hot} {
    set codes {}
    set dirs [lsort [concat {*}[lmap out [dict get $cal_outs $end] {glob -nocomplain -type d $out/spec/drift_cal/*}]]]
    if {[llength $dirs] != $samples + 1} {
        lappend failures "the $end end has [llength $dirs] of [expr {$samples + 1}] calibration runs"
    }
    foreach dir $dirs {
        set key [run_key $dir]
        set log [read_file $dir/run.log]
        set values [figures $log]
        set held ""
        if {[file readable $dir/post.log]} {
            set held [lookup [figures [read_file $dir/post.log]] held_error_mv ""]
        }
        foreach name {code err ready_cycles residual_signed_mv held_offset_spread_mv} {
            dict set results $key cal_$end $name [lookup $values $name ?]
        }
        dict set results $key cal_$end held_error_mv [expr {$held eq "" ? "?" : $held}]
        dict set results $key cal_$end cpu_s [cpu_seconds $log]
        if {[dict exists $values code] && [lookup $values err 1] == 0} {
            lappend codes "$key [dict get $values code] [lookup $values ready_cycles ?]"
        } else {
            lappend failures "$key: the calibration at the $end end gave no code or ended in ERR"
        }
    }
    set fh [open build/drift/codes_$end.txt w]
    puts $fh [join $codes "\n"]
    close $fh
    puts "drift: codes found at the $end end: [join $codes {, }]"
}

# hold at the other end with the code found, and once at the same end as a check, all at once
set holds [list drift_hold_hot hot $samples drift_hold_cold cold $samples drift_check cold $check_samples]
set runs {}
foreach {bench end sample_count} $holds {
    lappend runs [end_run build/drift/drift.toml $bench $end build/signoff/drift-$bench $sample_count \
                      [expr {$sample_count + 1}]]
}
foreach {bench end sample_count} $holds status [simulate_together $runs] {
    set out build/signoff/drift-$bench
    if {$status} {
        lappend failures "signoff sim ended non-zero for $bench (a missed row or a failed run)"
    }
    set dirs [lsort [glob -nocomplain -type d $out/spec/$bench/*]]
    if {[llength $dirs] != $sample_count + 1} {
        lappend failures "$bench has [llength $dirs] of [expr {$sample_count + 1}] runs"
    }
    foreach dir $dirs {
        set key [run_key $dir]
        set text ""
        if {[file readable $dir/command.log]} { set text [read_file $dir/command.log] }
        set values [figures $text]
        foreach name {code residual_signed_mv held_offset_spread_mv held_error_mv} {
            dict set results $key $bench $name [lookup $values $name ?]
        }
        set cpu ?
        if {[file readable $dir/hold.log]} { set cpu [cpu_seconds [read_file $dir/hold.log]] }
        dict set results $key $bench cpu_s $cpu
    }
}

# compare the check with the macro bench at the same end and code
foreach key [dict keys $results] {
    if {![dict exists $results $key drift_check]} { continue }
    foreach name {held_error_mv residual_signed_mv} {
        set forced [lookup $results $key drift_check $name ?]
        set walked [lookup $results $key cal_cold $name ?]
        if {![string is double -strict $forced] || ![string is double -strict $walked]
            || abs($forced - $walked) > 0.1} {
            lappend failures "$key: forced $name $forced against $walked after the walk, at the cold end"
        }
    }
}

# worst held error with the code from the other end
set worst 0.0
set worst_case "none"
foreach key [dict keys $results] {
    foreach bench {drift_hold_hot drift_hold_cold} {
        set value [lookup [lookup $results $key $bench {}] held_error_mv ?]
        if {![string is double -strict $value]} {
            lappend failures "$key: $bench gave no held error"
            continue
        }
        if {$value > $worst} {
            set worst $value
            set worst_case "$key, $bench"
        }
    }
}

# record the result
set lines [record_header "Calibration at one end of the temperature and supply ranges, hold at the other" \
    "tclsh scripts/drift.tcl $samples $corner (make drift SAMPLES=$samples)"]
lappend lines "Process $corner, extracted core and bias block, the comparator and the clock generator as schematics, the nominal run and mismatch samples 1 to $samples."
lappend lines "The cold end is -20 C and 1.71 V, the hot end 85 C and 1.89 V. Each end runs the macro bench"
lappend lines "(calibration, then its sequence of held samples). The code found is then forced at the other end by"
lappend lines "scripts/drift_hold.tcl, which runs the same bench with the walk replaced by fixed levels on the same"
lappend lines "inverters, so every device keeps its mismatch draw. As a check, the forced deck also runs at the cold"
lappend lines "end with the code found there (the nominal run and $check_samples mismatch samples), and must match the"
lappend lines "macro bench within 0.1 mV. The held error is the worst of the sequence, in mV. CPU is the ngspice"
lappend lines "analysis time of one run, in seconds. The calibrations at the two ends run at once, and so do the"
lappend lines "three forced-code benches, each signoff sim with the same JOBS, so the runs share the cores."
lappend lines ""
lappend lines [format "%-10s | %-36s | %-36s" "" "calibrated cold, held hot" "calibrated hot, held cold"]
lappend lines [format "%-10s | %4s %8s %8s %8s %5s | %4s %8s %8s %8s %5s" run code "err cal" "err hot" "offset" "cpu" \
    code "err cal" "err cold" "offset" "cpu"]
foreach key [lsort -dictionary [dict keys $results]] {
    set row [format "%-10s |" $key]
    foreach {cal hold} {cal_cold drift_hold_hot cal_hot drift_hold_cold} {
        set c [lookup $results $key $cal {}]
        set h [lookup $results $key $hold {}]
        append row [format " %4s %8s %8s %8s %5s |" [lookup $c code ?] [lookup $c held_error_mv ?] \
            [lookup $h held_error_mv ?] [lookup $h residual_signed_mv ?] [lookup $h cpu_s ?]]
    }
    lappend lines [string trimright $row " |"]
}
lappend lines ""
lappend lines "Check at the cold end (forced code against the walk):"
foreach key [lsort -dictionary [dict keys $results]] {
    if {![dict exists $results $key drift_check]} { continue }
    lappend lines [format "  %-10s held error %s against %s mV, offset %s against %s mV" $key \
        [lookup $results $key drift_check held_error_mv ?] [lookup $results $key cal_cold held_error_mv ?] \
        [lookup $results $key drift_check residual_signed_mv ?] [lookup $results $key cal_cold residual_signed_mv ?]]
}
lappend lines ""
lappend lines "Worst held error with the code from the other end: $worst mV ($worst_case), against the specification's [row_limit held_error] mV."
if {[llength $failures] == 0} {
    lappend lines "Every run completed."
} else {
    lappend lines "Failures:"
    foreach failure $failures { lappend lines "  $failure" }
}
lappend lines "Wall time [expr {([clock seconds] - $started) / 60}] minutes."
write_record drift $lines
exit [expr {[llength $failures] > 0 || $worst > [row_limit held_error]}]
