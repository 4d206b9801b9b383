#!/usr/bin/env tclsh
# Macro bench runs of the make targets

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source scripts/simulation.tcl
lassign $argv name mode corners samples
if {$corners eq ""} { set corners tt }
if {$samples eq ""} { set samples 0 }
if {![string is integer -strict $samples] || $samples < 0} {
    puts stderr "macro_run: mismatch samples must be 0 or more"
    exit 2
}
set started [clock seconds]

# choose the input levels of the run
# The macro mode keeps the bench's own sequence.
set levels {}
switch -- $mode {
    cal - macro {}
    typ {
        for {set code 0} {$code < 285} {incr code} {
            lappend levels [format %.6f [expr {0.3 + 0.5 * $code / 284.0}]]
        }
        for {set pair 0} {$pair < 5} {incr pair} {
            lappend levels 0.300000 0.800000
        }
    }
    default {
        puts stderr "macro_run: mode must be cal, typ or macro"
        exit 2
    }
}

# write the input table in the macro bench's form
set deck [read_file benches/macro.sp]
if {$mode ne "macro"} {
    set previous 0.550
    set table [list "Binput vin_src 0 V = pwl(v(since) - {sequence_start - 1}," "+ -1000, $previous,"]
    set index 0
    foreach level $levels {
        lappend table "+ $index.512, $previous, $index.517, $level,"
        set previous $level
        incr index
    }
    lappend table "+ 1000, $previous)"

    # copy the macro bench with this run's sequence
    set count 0
    incr count [regsub -line {^\.param sequence_samples = .*$} $deck ".param sequence_samples = [llength $levels]" deck]
    incr count [regsub {\nBinput vin_src[^\n]*\n(\+[^\n]*\n)+} $deck "\n[join $table \n]\n" deck]
    if {$count != 2} {
        puts stderr "macro_run: sequence not found in benches/macro.sp"
        exit 1
    }
}
if {![regexp -line {^\.param sequence_samples = (\d+)} $deck - sequence_samples]} {
    puts stderr "macro_run: sequence_samples not found in benches/macro.sp"
    exit 1
}
file mkdir build/$name
set fh [open build/$name/macro_$mode.sp w]
puts -nonewline $fh $deck
close $fh

# write a configuration with this one bench added
set bench macro_$mode
set fh [open build/$name/$name.toml w]
puts $fh "# written by scripts/macro_run.tcl"
puts $fh "include = \"signoff/spuhold.toml\""
puts $fh "\n\[\[bench\]\]\nname = \"$bench\"\ndeck = \"build/$name/macro_$mode.sp\"\nminutes = 180"
close $fh

# run it
set out build/signoff/$name
set corner_list [split $corners ,]
# A mismatch run has the samples alone, since this bench has no rows of its own.
set runs [expr {$samples == 0 ? 1 : $samples}]
set total [expr {[llength $corner_list] * $runs}]
puts "macro_run: $mode at $corners, $sequence_samples samples after calibration, $samples mismatch samples,\
      $total runs (extracted core, one thread a run)"
set status [simulate macro_run $out $total build/$name/$name.toml $bench --corner $corners --samples $samples]

# figures of each run, with the held error of its sequence
set names {ready_cycles err code offset_before_mv residual_signed_mv residual_offset_mv
           held_offset_spread_mv comparator_disturbance_mv supply_current_ua}
set failures {}
if {$status} { lappend failures "signoff sim reported a failed run (see $out)" }
set rows {}
foreach corner $corner_list {
    set dirs [glob -nocomplain -type d $out/spec/$bench/$corner $out/spec/$bench/${corner}_sample_*]
    set dirs [lsort -dictionary $dirs]
    if {[llength $dirs] != $runs} {
        lappend failures "$corner: [llength $dirs] of $runs runs have a folder"
    }
    foreach dir $dirs {
        set run [file tail $dir]
        set values [dict create]
        set text ""
        if {[file readable $dir/run.log]} { set text [read_file $dir/run.log] }
        foreach line [split $text "\n"] {
            if {[regexp {^([a-z_]+) = (\S+)$} $line - figure value]} { dict set values $figure $value }
        }
        set row [list $run]
        foreach figure $names {
            if {[dict exists $values $figure]} {
                lappend row [dict get $values $figure]
            } else {
                lappend row ?
                lappend failures "$run: no $figure"
            }
        }
        set held ?
        if {$mode ne "cal"} {
            if {[catch {exec tclsh scripts/held_error.tcl $dir/run.log 2>@1} output]} {
                lappend failures "$run: held error script failed: [lindex [split $output \n] end]"
            } else {
                regexp -line {^held_error_mv = (\S+)$} $output - held
                set fh [open $dir/held_error.txt w]
                puts $fh $output
                close $fh
            }
        }
        lappend row $held
        set cpu ?
        if {[regexp {Total analysis time \(seconds\) = (\S+)} $text - seconds]} { set cpu [format %.0f $seconds] }
        lappend row $cpu
        lappend rows $row

        # limits of the specification and the project's spread row
        lassign $row - ready err code - - residual spread - supply
        foreach {figure value limit} [list ready_cycles $ready 80 residual_offset_mv $residual 0.8 \
                                          held_offset_spread_mv $spread 0.1 held_error_mv $held 1.5] {
            if {[string is double -strict $value] && $value > $limit} {
                lappend failures "$run: $figure $value over $limit"
            }
        }
        if {$err eq "1"} { lappend failures "$run: ERR set" }
        if {[string match tt* $run] && [string is double -strict $supply] && $supply > 200} {
            lappend failures "$run: supply_current_ua $supply over 200"
        }
    }
}

# record the result
set lines [record_header "Macro bench runs of make $name" \
    "tclsh scripts/macro_run.tcl $name $mode $corners $samples (make $name)"]
if {$samples == 0} {
    lappend lines "Drawn core and bias block extracted, the other blocks as schematics, the nominal run at each corner."
} else {
    lappend lines "Drawn core and bias block extracted, the other blocks as schematics, fixed-seed mismatch samples 1 to $samples at each corner."
}
lappend lines "Calibration at 0.55 V, then $sequence_samples samples after READY. The held error is the worst of the"
lappend lines "sequence (scripts/held_error.tcl, its per-sample table in held_error.txt of each run folder)."
lappend lines "Offsets and errors in mV, supply current in uA, CPU in seconds of ngspice analysis."
lappend lines ""
set format "%-18s %5s %3s %4s %8s %8s %8s %7s %8s %7s %7s %5s"
lappend lines [format $format run cycles err code before residual |resid| spread disturb supply held cpu]
foreach row $rows {
    lappend lines [format $format {*}$row]
}
lappend lines ""
if {[llength $failures] == 0} {
    lappend lines "Every run met the limits (ready_cycles 80, residual offset 0.8 mV, spread 0.1 mV, held error 1.5 mV)."
} else {
    lappend lines "Misses and failures:"
    foreach failure $failures { lappend lines "  $failure" }
}
lappend lines "Wall time [expr {([clock seconds] - $started) / 60}] minutes."
write_record $name $lines
exit [expr {[llength $failures] > 0}]
