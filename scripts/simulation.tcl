# Simulation runs outside CI

# parallel runs: two unless JOBS asks for more
proc simulation_jobs {} {
    global env
    set jobs 2
    if {[info exists env(JOBS)] && $env(JOBS) ne ""} { set jobs $env(JOBS) }
    if {![string is integer -strict $jobs] || $jobs < 1} {
        puts stderr "JOBS must be a positive whole number, not '$jobs'"
        exit 2
    }
    return $jobs
}

proc read_file {path} {
    set fh [open $path r]
    set text [read $fh]
    close $fh
    return $text
}

# runs under OUT that have started, and those whose ngspice has finished
proc simulation_count {out} {
    set started 0
    set finished 0
    foreach dir [glob -nocomplain -type d [file join $out spec * *]] {
        # signoff writes some folders ahead of their runs, which start with their first log
        set logs [glob -nocomplain -type f [file join $dir *.log]]
        if {[llength $logs] == 0} { continue }
        incr started
        foreach log $logs {
            set text [read_file $log]
            if {[string match "*Total analysis time*" $text]
                || [string match "*Simulation executed from .control section*" $text]} {
                incr finished
                break
            }
        }
    }
    return [list $started $finished]
}

# Run signoff sim with ARGS and --out OUT, echo its output, and print every minute how many of
# TOTAL runs have finished. The exit status of signoff sim is returned.
proc simulate {label out total args} {
    return [lindex [simulate_together [list [list $label $out $total {*}$args]]] 0]
}

# Run several signoff sims at once, each given as {label out total args...}, each with -j JOBS
# (the operating system shares the cores among them). Their output is echoed as it comes, the
# count of finished runs is printed every minute, and their exit statuses are returned in order.
proc simulate_together {runs} {
    global simulation_open
    set jobs [simulation_jobs]
    set start [clock seconds]
    set pipes {}
    foreach run $runs {
        set args [lassign $run label out total]
        puts "$label: signoff sim [join $args { }] -j $jobs --out $out"
        set pipe [open [list | signoff sim {*}$args -j $jobs --out $out 2>@1] r]
        fconfigure $pipe -blocking 0 -buffering line
        fileevent $pipe readable [list simulation_read $pipe]
        lappend pipes $pipe
    }
    set simulation_open [llength $pipes]
    simulation_tick $runs $start
    while {$simulation_open > 0} { vwait simulation_open }
    after cancel [list simulation_tick $runs $start]
    set statuses {}
    foreach pipe $pipes run $runs {
        lassign $run label out total
        fconfigure $pipe -blocking 1
        set status [catch {close $pipe}]
        lappend statuses $status
        lassign [simulation_count $out] started finished
        puts "$label: $finished of $total runs finished in [expr {([clock seconds] - $start) / 60}] min,\
              signoff sim exit [expr {$status ? "non-zero" : 0}]"
    }
    return $statuses
}

proc simulation_read {pipe} {
    global simulation_open
    while {[gets $pipe line] >= 0} { puts $line }
    if {[eof $pipe]} {
        fileevent $pipe readable {}
        incr simulation_open -1
    }
}

proc simulation_tick {runs start} {
    set minutes [expr {([clock seconds] - $start) / 60}]
    if {$minutes > 0} {
        foreach run $runs {
            lassign $run label out total
            lassign [simulation_count $out] started finished
            puts "$label: $finished of $total runs finished, [expr {$started - $finished}] running, $minutes min"
        }
    }
    after 60000 [list simulation_tick $runs $start]
}

# title, command and commit of a result file in doc/runs
proc record_header {title command} {
    set commit [exec git rev-parse --short HEAD]
    set dirty [expr {[exec git status --porcelain --untracked-files=no] eq "" ? "clean" : "with local changes"}]
    set lines [list $title ""]
    lappend lines "Command: $command (JOBS=[simulation_jobs])"
    lappend lines "Commit $commit ($dirty), [clock format [clock seconds] -format {%Y-%m-%d %H:%M} -gmt 1] UTC."
    return $lines
}

proc write_record {name lines {folder doc/runs}} {
    file mkdir $folder
    set fh [open $folder/$name.txt w]
    puts $fh [join $lines "\n"]
    close $fh
    puts "[join $lines "\n"]\n\nWritten to $folder/$name.txt"
}

# value at a path of keys, or the default that comes last
proc lookup {dictionary args} {
    set keys [lrange $args 0 end-1]
    if {[dict exists $dictionary {*}$keys]} { return [dict get $dictionary {*}$keys] }
    return [lindex $args end]
}

proc figures {text} {
    set values [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^([a-z_]+) = (\S+)$} $line - name value]} { dict set values $name $value }
    }
    return $values
}

proc cpu_seconds {text} {
    if {[regexp {Total analysis time \(seconds\) = (\S+)} $text - seconds]} {
        return [format %.0f $seconds]
    }
    return ?
}

# Limit of a row, from the locked limits or the project's own rows.
proc row_limit {name} {
    foreach path {signoff/spuhold.limits.toml signoff/spuhold.toml} {
        foreach block [lrange [split [string map [list {[[spec]]} \x01] [read_file $path]] \x01] 1 end] {
            # stop at the next table
            set block [lindex [split [string map [list "\n\[" \x02] $block] \x02] 0]
            if {![regexp -line {^name = "([^"]+)"} $block - found] || $found ne $name} { continue }
            if {[regexp -line {^(?:max|min) = (\S+)} $block - value]} { return $value }
        }
    }
    error "no row $name with a limit in signoff/spuhold.limits.toml or signoff/spuhold.toml"
}

# Stimulus of the macro bench (benches/macro_stimulus.spice) with some of its parts replaced.
# Options: -levels (the input sequence, one level a cycle), -release (t_release), -clock,
# -reset, -since, -input, -bias and -whole (whole element lines). With none it writes the bench's own.
proc macro_stimulus {args} {
    set options [dict merge [dict create \
        -levels {0.300 0.800 0.300 0.760 0.445 0.425 0.405} \
        -release 3.3u \
        -clock "Vclock clock_in 0 PULSE(0 {vdd} 0 0.2n 0.2n 0.4998u 1u)" \
        -reset "Vreset reset_in 0 PWL(0 0 {t_release} 0 {t_release + 0.2n} {vdd})" \
        -since "Bsince 0 since I = v(ready) > {vdd / 2} && v(rst_n) > {vdd / 2} ? 1 : 0" \
        -input "" \
        -bias "Ibias vdd_macro ibias 10u" \
        -whole "Bwhole whole 0 V = {mc_mm_switch} > 0.5 && abs(temper - 27) > 1 ? 0 : 1"] $args]
    set levels [dict get $options -levels]

    # input sequence from the levels, unless a whole input line is given
    set input [dict get $options -input]
    if {$input eq ""} {
        set previous 0.550
        set input [list "Binput vin_src 0 V = pwl(v(since) - {sequence_start - 1}," "+ -1000, $previous,"]
        set index 0
        foreach level $levels {
            lappend input "+ $index.512, $previous, $index.517, $level,"
            set previous $level
            incr index
        }
        lappend input "+ 1000, $previous)"
        set input [join $input "\n"]
    }

    set lines [list "* macro stimulus" "" \
        "* sequence timing, in microseconds after READY" \
        ".param sequence_samples = [llength $levels]" \
        ".param sequence_start = 6" \
        ".param t_release = [dict get $options -release]" "" \
        "* clock and reset through kit buffers" [dict get $options -clock] \
        "Xclock clock_in 0 0 vdd_shared vdd_shared clk sky130_fd_sc_hd__buf_2" [dict get $options -reset] \
        "Xreset reset_in 0 0 vdd_shared vdd_shared rst_n sky130_fd_sc_hd__buf_2" "" \
        "* count microseconds once READY is high" [dict get $options -since] \
        "Csince since 0 1u" "Rsince since 0 1T" "" \
        "* input sequence through the front end's 1 kOhm" $input "Rinput vin_src vin 1k" "" \
        "* bench current" [dict get $options -bias] "" \
        "* whole sequence (1), or the residual offset alone (0)" [dict get $options -whole]]
    return "[join $lines \n]\n"
}

# Write a stimulus with OPTIONS to PATH and point the macro bench DECK at it.
# A written deck holds the whole sequence in every run unless -whole says otherwise, since the
# scripts' runs need it at any corner and sample.
proc stimulus_deck {deck path args} {
    set fh [open $path w]
    puts -nonewline $fh [macro_stimulus {*}[dict merge [list -whole "Bwhole whole 0 V = 1"] $args]]
    close $fh
    set include {.include $ROOT/benches/macro_stimulus.spice}
    set at [string first $include $deck]
    if {$at < 0 || [string first $include $deck [expr {$at + 1}]] >= 0} {
        error "the macro bench does not include benches/macro_stimulus.spice exactly once"
    }
    return [string replace $deck $at [expr {$at + [string length $include] - 1}] ".include [file normalize $path]"]
}

# configuration of forced-code benches, each a name, a command and minutes
proc write_forced_config {path writer benches} {
    set cells {}
    if {![regexp -line {^cells = \[(.*)\]$} [read_file signoff/spuhold.toml] - listed]} {
        error "no cell list in signoff/spuhold.toml"
    }
    foreach cell [split $listed ,] { lappend cells [string trim $cell] }

    # every kit cell that the macro bench instantiates
    set kit_cells {}
    foreach deck [concat benches/macro.sp benches/converter.spice [glob spice/*.spice]] {
        foreach cell [regexp -all -inline {sky130_fd_sc_hd__\w+} [read_file $deck]] {
            if {$cell ni $kit_cells} { lappend kit_cells $cell }
        }
    }
    foreach cell [lsort $kit_cells] { lappend cells "\"$cell\"" }

    # Each bench lists every cell, so that signoff writes all of them into the netlist
    # that the command includes in its own deck.
    set fh [open $path w]
    puts $fh "# written by $writer"
    puts $fh "include = \"signoff/spuhold.toml\""
    foreach {name command minutes} $benches {
        puts $fh "\n\[\[bench\]\]\nname = \"$name\""
        puts $fh "command = \"$command\""
        puts $fh "cell = \[[join $cells {, }]\]\nminutes = $minutes"
        puts $fh "\n\[\[spec\]\]\nname = \"$name\"\nfigure = \"$name.held_error_mv\"\nmax = [row_limit held_error]\nunit = \"mV\""
    }
    close $fh
}
