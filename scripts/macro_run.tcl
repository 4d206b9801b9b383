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
if {$mode ni {cal typ macro}} {
    puts stderr "macro_run: mode must be cal, typ or macro"
    exit 2
}
set started [clock seconds]
set corner_list [split $corners ,]

# setting from the environment, or its default
proc setting {name default} {
    global env
    if {[info exists env($name)] && $env($name) ne ""} { return $env($name) }
    return $default
}

proc usage_error {message} {
    puts stderr "macro_run: $message"
    exit 2
}

# read the settings of the split ramp
# Each chunk holds about 40 samples, which keeps a forced run near 57 us of simulation.
set levels {}
set forced_codes [split [setting CODE ""] ,]
if {$mode eq "typ"} {
    set ramp_codes [setting TYP_CODES 285]
    if {![string is integer -strict $ramp_codes] || $ramp_codes < 2} { usage_error "TYP_CODES must be 2 or more" }
    for {set code 0} {$code < $ramp_codes} {incr code} {
        lappend levels [format %.6f [expr {0.3 + 0.5 * $code / ($ramp_codes - 1.0)}]]
    }
    for {set pair 0} {$pair < 5} {incr pair} {
        lappend levels 0.300000 0.800000
    }
    set chunks [setting CHUNKS [expr {([llength $levels] + 39) / 40}]]
    if {![string is integer -strict $chunks] || $chunks < 1 || $chunks > [llength $levels]} {
        usage_error "CHUNKS must be 1 to [llength $levels]"
    }
    if {[llength $forced_codes] ni [list 0 1 [llength $corner_list]]} {
        usage_error "CODE must be one code, or one for each of $corners"
    }
    foreach code $forced_codes {
        if {![string is integer -strict $code] || $code < 0 || $code > 63} { usage_error "code '$code' is not 0 to 63" }
    }
    set forced_ready [setting READY_CYCLES 10]
    if {![string is integer -strict $forced_ready] || $forced_ready < 1} { usage_error "READY_CYCLES must be 1 or more" }
} elseif {[llength $forced_codes] > 0} {
    usage_error "CODE applies to make typ and make corners only"
}
set calibrate [expr {$mode ne "typ" || [llength $forced_codes] == 0}]

# write the macro bench, with no sequence for a calibration alone
# The macro mode keeps the bench's own sequence, and holds it in every run at every corner.
file mkdir build/$name
set bench_mode [expr {$mode eq "macro" ? "macro" : "cal"}]
set stimulus build/$name/stimulus.spice
set levels [expr {$bench_mode eq "cal" ? [list -levels {}] : {}}]
if {[catch {stimulus_deck [read_file benches/macro.sp] $stimulus {*}$levels} deck]} {
    puts stderr "macro_run: $deck"
    exit 1
}
if {![regexp -line {^\.param sequence_samples = (\d+)} [read_file $stimulus] - sequence_samples]} {
    puts stderr "macro_run: sequence_samples not found in $stimulus"
    exit 1
}
set fh [open build/$name/macro_$bench_mode.sp w]
puts -nonewline $fh $deck
close $fh

# write a configuration with this one bench added
set bench macro_$bench_mode
set fh [open build/$name/$name.toml w]
puts $fh "# written by scripts/macro_run.tcl"
puts $fh "include = \"signoff/spuhold.toml\""
puts $fh "\n\[\[bench\]\]\nname = \"$bench\"\ndeck = \"build/$name/macro_$bench_mode.sp\"\nminutes = 180"
close $fh

# run it
set out build/signoff/$name
# A mismatch run has the samples alone, since this bench has no rows of its own.
set runs [expr {$samples == 0 ? 1 : $samples}]
set total [expr {[llength $corner_list] * $runs}]
set failures {}
set rows {}
if {$calibrate} {
    puts "macro_run: $bench_mode at $corners, $sequence_samples samples after calibration, $samples mismatch samples,\
          $total runs (extracted core, one thread a run)"
    set status [simulate macro_run $out $total build/$name/$name.toml $bench --corner $corners --samples $samples]
    if {$status} { lappend failures "signoff sim reported a failed run (see $out)" }
} else {
    puts "macro_run: calibration skipped, code [join $forced_codes ,] forced with READY at cycle $forced_ready"
}

# figures of each run, with the held error of its sequence
set names {ready_cycles err code offset_before_mv residual_signed_mv residual_offset_mv
           held_offset_spread_mv comparator_disturbance_mv supply_current_ua}
set calibration [dict create]
foreach corner [expr {$calibrate ? $corner_list : {}}] {
    set dirs [glob -nocomplain -type d $out/spec/$bench/$corner $out/spec/$bench/${corner}_sample_*]
    set dirs [lsort -dictionary $dirs]
    if {[llength $dirs] != $runs} {
        lappend failures "$corner: [llength $dirs] of $runs runs have a folder"
    }
    foreach dir $dirs {
        set run [file tail $dir]
        set text ""
        if {[file readable $dir/run.log]} { set text [read_file $dir/run.log] }
        set values [figures $text]
        dict set calibration $run $values
        set row [list $run]
        foreach figure $names {
            lappend row [lookup $values $figure ?]
            if {![dict exists $values $figure]} { lappend failures "$run: no $figure" }
        }
        set held ?
        if {$bench_mode ne "cal"} {
            if {[catch {exec tclsh scripts/held_error.tcl $dir/run.log 2>@1} output]} {
                lappend failures "$run: held error script failed: [lindex [split $output \n] end]"
            } else {
                regexp -line {^held_error_mv = (\S+)$} $output - held
                set fh [open $dir/held_error.txt w]
                puts $fh $output
                close $fh
            }
        }
        lappend row $held [cpu_seconds $text]
        lappend rows $row

        # limits of the specification and the project's spread row
        lassign $row - ready err code - - residual spread - supply
        foreach {figure value limit} [list ready_cycles $ready [row_limit ready_cycles] \
                                          residual_offset_mv $residual [row_limit residual_offset] \
                                          held_offset_spread_mv $spread [row_limit held_offset_spread] \
                                          held_error_mv $held [row_limit held_error]] {
            if {[string is double -strict $value] && $value > $limit} {
                lappend failures "$run: $figure $value over $limit"
            }
        }
        if {$err eq "1"} { lappend failures "$run: ERR set" }
        if {[string match tt* $run] && [string is double -strict $supply] && $supply > [row_limit supply_current]} {
            lappend failures "$run: supply_current_ua $supply over [row_limit supply_current]"
        }
    }
}

# the ramp and the full-scale pairs as forced-code runs
if {$mode eq "typ"} { source scripts/typ_chunks.tcl }

# record the result, with the settings that shaped the run
# The Makefile names its target; a run started by hand says so.
set make_command [setting MAKE_COMMAND "run by hand"]
set title [expr {$make_command eq "run by hand" ? "Macro bench runs, $name" : "Macro bench runs of $make_command"}]
foreach setting {CODE READY_CYCLES CHUNKS TYP_CODES} {
    if {[setting $setting ""] ne ""} { append make_command " $setting=[setting $setting {}]" }
}
set lines [record_header $title \
    "tclsh scripts/macro_run.tcl $name $mode $corners $samples ($make_command)"]
if {$samples == 0} {
    lappend lines "Extracted core and bias block, the comparator and the clock generator as schematics, the nominal run at each corner."
} else {
    lappend lines "Extracted core and bias block, the comparator and the clock generator as schematics, fixed-seed mismatch samples 1 to $samples at each corner."
}
if {$mode eq "macro"} {
    lappend lines "Calibration at 0.55 V, then $sequence_samples samples after READY. The held error is the worst of the"
    lappend lines "sequence (scripts/held_error.tcl, its per-sample table in held_error.txt of each run folder)."
} elseif {$calibrate} {
    lappend lines "Calibration at 0.55 V, then four hold phases of the residual offset."
} else {
    lappend lines "No calibration run: code [join $forced_codes ,] forced with READY at cycle $forced_ready (CODE given)."
}
if {$calibrate} {
    lappend lines "Offsets and errors in mV, supply current in uA, CPU in seconds of ngspice analysis."
    lappend lines ""
    set format "%-18s %5s %3s %4s %8s %8s %8s %7s %8s %7s %7s %5s"
    lappend lines [format $format run cycles err code before residual |resid| spread disturb supply held cpu]
    foreach row $rows {
        lappend lines [format $format {*}$row]
    }
}
if {$mode eq "typ"} { lappend lines {*}$chunk_lines }
lappend lines ""
if {[llength $failures] == 0} {
    lappend lines "Every run met the limits (ready_cycles [row_limit ready_cycles], residual offset [row_limit residual_offset] mV,\
                   spread [row_limit held_offset_spread] mV, held error [row_limit held_error] mV)."
} else {
    lappend lines "Misses and failures:"
    foreach failure $failures { lappend lines "  $failure" }
}
lappend lines "Wall time [expr {([clock seconds] - $started) / 60}] minutes."
# A shortened ramp is a trial of the scripts, not the target's result, so it stays in build.
if {$mode eq "typ" && $ramp_codes != 285} {
    write_record $name $lines build/$name
} else {
    write_record $name $lines
}
exit [expr {[llength $failures] > 0}]
