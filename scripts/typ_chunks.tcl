# Ramp of make typ in forced-code chunks

# codes for the forced runs, keyed by corner
set code_lines {}
set chunk_corners {}
foreach corner $corner_list {
    if {!$calibrate} {
        set index [expr {[llength $forced_codes] == 1 ? 0 : [lsearch -exact $corner_list $corner]}]
        set code [lindex $forced_codes $index]
        set ready $forced_ready
    } else {
        set values [lookup $calibration $corner {}]
        set code [lookup $values code ""]
        set ready [lookup $values ready_cycles ""]
        if {$code eq "" || $ready eq "" || [lookup $values err 1] != 0} {
            lappend failures "$corner: the calibration gave no code or ended in ERR, so its ramp did not run"
            continue
        }
        set code [expr {int($code)}]
        set ready [expr {int($ready)}]
    }
    lappend code_lines [list $corner:nominal $code $ready]
    lappend chunk_corners $corner
}

# split the levels into chunks
# Every chunk after the first is led in by the last level of the one before, so that each
# judged sample sees the same step as in one long run. The lead-in sample is not judged.
set size [expr {([llength $levels] + $chunks - 1) / $chunks}]
set chunks [expr {([llength $levels] + $size - 1) / $size}]
set benches {}
set chunk_names {}
for {set chunk 1} {$chunk <= $chunks} {incr chunk} {
    set first [expr {($chunk - 1) * $size}]
    set chunk_levels [lrange $levels $first [expr {$first + $size - 1}]]
    if {$chunk > 1} { set chunk_levels [linsert $chunk_levels 0 [lindex $levels [expr {$first - 1}]]] }
    set fh [open build/$name/levels_$chunk.txt w]
    puts $fh [join $chunk_levels "\n"]
    close $fh
    dict set chunk_first $chunk $first
    dict set chunk_count $chunk [llength $chunk_levels]

    # Move READY by the samples that the chunk leaves out before its first level. The
    # converter stand-in repeats every two cycles, so each sample then meets the same
    # edges as in one long run.
    set shift [expr {$chunk > 1 ? $first - 1 : 0}]
    set fh [open build/$name/codes_$chunk.txt w]
    foreach line $code_lines {
        lassign $line key code ready
        puts $fh "$key $code [expr {$ready + $shift}]"
    }
    close $fh

    # Allow three minutes a simulated microsecond: reset, READY at cycle 10 or 11, six
    # cycles of the residual offset, then the levels.
    set minutes [expr {3 * (18 + [llength $chunk_levels])}]
    lappend benches ${name}_chunk_$chunk \
        "tclsh scripts/drift_hold.tcl build/$name/codes_$chunk.txt build/$name/levels_$chunk.txt" $minutes
    lappend chunk_names ${name}_chunk_$chunk
}
if {[catch {write_forced_config build/$name/chunks.toml scripts/macro_run.tcl $benches} message]} {
    puts stderr "macro_run: $message"
    exit 1
}

# run the chunks at every corner with a code
set chunk_out build/signoff/$name-chunks
set chunk_total [expr {[llength $chunk_corners] * $chunks}]
if {$chunk_total > 0} {
    puts "macro_run: [llength $levels] samples in $chunks chunks of up to $size at [join $chunk_corners ,],\
          $chunk_total forced-code runs"
    set status [simulate macro_run $chunk_out $chunk_total build/$name/chunks.toml {*}$chunk_names \
        --corner [join $chunk_corners ,] --samples 0]
    if {$status} { lappend failures "signoff sim reported a failed chunk (see $chunk_out)" }
}

# figures of each chunk, and the held error of every judged sample
set chunk_rows {}
set errors [dict create]
foreach corner $chunk_corners {
    for {set chunk 1} {$chunk <= $chunks} {incr chunk} {
        set dir $chunk_out/spec/${name}_chunk_$chunk/$corner
        set label "$corner chunk $chunk"
        set text ""
        if {[file readable $dir/command.log]} { set text [read_file $dir/command.log] }
        set values [figures $text]
        set cpu ?
        if {[file readable $dir/hold.log]} { set cpu [cpu_seconds [read_file $dir/hold.log]] }
        set judged {}
        foreach line [split $text "\n"] {
            if {[regexp {^\s*(\d+)\s+(\d+)\s+(\S+)\s+(\S+)\s+(\S+)$} $line - index code input step error]} {
                if {$chunk > 1 && $index == 0} { continue }
                set sample [expr {[dict get $chunk_first $chunk] + $index - ($chunk > 1)}]
                dict set errors $sample $corner [list $code $input $step $error]
                lappend judged $error
            }
        }
        set expected [expr {[dict get $chunk_count $chunk] - ($chunk > 1)}]
        set worst ?
        if {![dict exists $values held_error_mv] || [llength $judged] != $expected} {
            lappend failures "$label: [llength $judged] of $expected held errors (see $dir)"
        } else {
            set worst [format %.4f [tcl::mathfunc::max {*}[lmap error $judged { expr {abs($error)} }]]]
        }
        lappend chunk_rows [list $corner $chunk [lookup $values code ?] $expected \
            [lookup $values residual_signed_mv ?] [lookup $values held_offset_spread_mv ?] \
            [lookup $values supply_current_ua ?] $worst $cpu]
    }
}

# compare the first chunk with the calibration run at the same code
set check_lines {}
foreach row $chunk_rows {
    lassign $row corner chunk - - residual spread
    if {$chunk != 1} { continue }
    if {!$calibrate} {
        lappend check_lines "  $corner: not compared, since CODE skipped the calibration"
        continue
    }
    set walked [lookup $calibration $corner {}]
    set compared {}
    foreach figure {residual_signed_mv held_offset_spread_mv} forced [list $residual $spread] {
        set value [lookup $walked $figure ?]
        lappend compared "$figure $forced against $value"
        if {![string is double -strict $forced] || ![string is double -strict $value]
            || abs($forced - $value) > 0.1} {
            lappend failures "$corner: forced $figure $forced against $value after the walk"
        }
    }
    lappend check_lines "  $corner: [join $compared {, }] mV"
}

# worst held error at each corner
set worst_lines {}
foreach corner $chunk_corners {
    set worst 0.0
    set worst_sample ?
    dict for {sample by_corner} $errors {
        if {![dict exists $by_corner $corner]} { continue }
        set error [lindex [dict get $by_corner $corner] 3]
        if {$worst_sample eq "?" || abs($error) > abs($worst)} {
            set worst $error
            set worst_sample $sample
        }
    }
    if {$worst_sample eq "?"} { continue }
    set input [lindex [dict get $errors $worst_sample $corner] 1]
    lappend worst_lines [format "  %s: %+.4f mV at sample %d (%s mV in)" $corner $worst $worst_sample $input]
    if {abs($worst) > [row_limit held_error]} {
        lappend failures "$corner: held error [format %.4f [expr {abs($worst)}]] mV over [row_limit held_error]"
    }
}

# the record's lines for the chunks
set chunk_lines {}
lappend chunk_lines ""
lappend chunk_lines "Sequence: a ramp of $ramp_codes codes from 0.3 to 0.8 V, then five full-scale pairs (0.3, 0.8 V),"
lappend chunk_lines "[llength $levels] samples in $chunks forced-code runs of up to $size (scripts/drift_hold.tcl with the levels"
lappend chunk_lines "of each). Each run after the first is led in by the last level of the one before, which is not"
lappend chunk_lines "judged again. READY is placed so that every sample falls on a cycle of the same parity as in one"
lappend chunk_lines "long run after the calibration, since the converter stand-in repeats every two cycles."
lappend chunk_lines ""
set format "%-8s %5s %4s %7s %8s %7s %7s %8s %5s"
lappend chunk_lines [format $format corner chunk code samples residual spread supply held cpu]
foreach row $chunk_rows {
    lappend chunk_lines [format $format {*}$row]
}
lappend chunk_lines ""
lappend chunk_lines "Check of the forced deck against the walk (first chunk, within 0.1 mV):"
lappend chunk_lines {*}$check_lines
lappend chunk_lines ""
lappend chunk_lines "Worst held error, against the specification's [row_limit held_error] mV:"
lappend chunk_lines {*}$worst_lines
lappend chunk_lines ""
lappend chunk_lines "Held error of every sample (input and step in mV, code at each corner's supply, error in mV):"
set header [format "%6s %9s %9s" sample input step]
foreach corner $chunk_corners { append header [format " %5s %9s" code $corner] }
lappend chunk_lines $header
for {set sample 0} {$sample < [llength $levels]} {incr sample} {
    set by_corner [lookup $errors $sample {}]
    set known [lindex [dict values $by_corner] 0]
    set row [format "%6d %9s %9s" $sample [lindex $known 1] [lindex $known 2]]
    foreach corner $chunk_corners {
        lassign [lookup $by_corner $corner {? ? ? ?}] code - - error
        append row [format " %5s %9s" $code $error]
    }
    lappend chunk_lines $row
}
