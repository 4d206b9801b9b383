#!/usr/bin/env tclsh
# Datasheet plots from recorded runs

proc fail {message} {
    puts stderr "plots: $message"
    exit 1
}

source [file join [file dirname [file normalize [info script]]] sequence.tcl]

proc read_text {path} {
    if {![file readable $path]} { error "cannot read $path" }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Offset against code from the trim bench's log, as a list of 64 offsets in mV
proc parse_trim {text} {
    set offsets [dict create]
    foreach line [split $text "\n"] {
        if {![string match "code *" $line]} { continue }
        if {![regexp {^code (\S+) offset (\S+) mV$} [string trim $line] - code offset]
            || ![string is integer -strict $code] || ![is_number $offset]} {
            error "garbled line: $line"
        }
        if {$code < 0 || $code > 63} { error "code $code out of range: $line" }
        if {[dict exists $offsets $code]} { error "code $code appears twice" }
        dict set offsets $code $offset
    }
    set result {}
    for {set code 0} {$code < 64} {incr code} {
        if {![dict exists $offsets $code]} { error "code $code is missing" }
        lappend result [dict get $offsets $code]
    }
    return $result
}

# Rows of the held-error script's table, as {input_mv error_mv} in sample order
proc parse_held_error {text} {
    set header 0
    set rows [dict create]
    set worst ""
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} { continue }
        if {[lindex $words 0] eq "sample" && [lindex $words 1] eq "code"} {
            if {$header} { error "second table header" }
            set header 1
            continue
        }
        if {[regexp {^worst held error (\S+) mV at sample (\d+) of (\d+)$} [string trim $line] - worst at count]} {
            continue
        }
        if {!$header || $worst ne ""} { continue }
        if {[llength $words] != 5} { error "garbled line: $line" }
        lassign $words index code input step error_mv
        if {![string is integer -strict $index] || ![string is integer -strict $code]
            || ![is_number $input] || ![is_number $step] || ![is_number $error_mv]} {
            error "garbled line: $line"
        }
        if {[dict exists $rows $index]} { error "sample $index appears twice" }
        dict set rows $index [list $input $error_mv]
    }
    if {[string match "*no held error in this run*" $text]} { error "the run skipped its sequence, so it has no held error" }
    if {!$header} { error "no table of samples" }
    if {$worst eq ""} { error "no worst held error line, so the table may be cut off" }
    if {![is_number $worst]} { error "garbled worst held error $worst" }
    if {[dict size $rows] != $count} { error "expected $count samples, found [dict size $rows]" }

    # check the closing line against the rows
    set result {}
    set largest -1.0
    for {set index 0} {$index < $count} {incr index} {
        if {![dict exists $rows $index]} { error "sample $index is missing" }
        set row [dict get $rows $index]
        lappend result $row
        if {abs([lindex $row 1]) > $largest} {
            set largest [expr {abs([lindex $row 1])}]
            set largest_index $index
        }
    }
    if {$largest_index != $at || abs($largest - abs($worst)) > 1e-3} {
        error "worst held error $worst at sample $at does not match the rows (sample $largest_index)"
    }
    return $result
}

# Columns of a wrdata file, which repeats the scale before every vector
proc parse_wrdata {text vectors} {
    set result {}
    set width [expr {2 * $vectors}]
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} { continue }
        if {[llength $words] != $width} { error "expected $width columns: $line" }
        foreach word $words {
            if {![is_number $word]} { error "garbled line: $line" }
        }
        set scale [lindex $words 0]
        for {set column 2} {$column < $width} {incr column 2} {
            if {[lindex $words $column] != $scale} { error "scales differ: $line" }
        }
        set row [list $scale]
        for {set column 1} {$column < $width} {incr column 2} {
            lappend row [lindex $words $column]
        }
        lappend result $row
    }
    if {[llength $result] < 2} { error "fewer than two points" }
    set previous ""
    foreach row $result {
        if {$previous ne "" && [lindex $row 0] <= $previous} { error "scale does not rise at [lindex $row 0]" }
        set previous [lindex $row 0]
    }
    return $result
}

# Shift a phase curve by whole turns so that it starts within -180 to 180 degrees
proc fold_phase {rows column} {
    set first [lindex $rows 0 $column]
    set shift [expr {360.0 * round($first / 360.0)}]
    set result {}
    foreach row $rows {
        lset row $column [expr {[lindex $row $column] - $shift}]
        lappend result $row
    }
    return $result
}

# Corner and netlists of a run folder, for the plot titles
proc describe_run {folder} {
    set deck [read_text [file join $folder run.sp]]
    if {![regexp -line {^\* run at (.+)$} $deck - conditions]} { error "no corner line in $folder/run.sp" }
    set cells [read_text [file join $folder cells.spice]]
    set parts {}
    foreach cell {spuhold_core bias} {
        if {[regexp -line "^\\* $cell, extracted" $cells]} {
            lappend parts "$cell extracted"
        } elseif {[regexp -line "^\\.subckt $cell " $cells]} {
            lappend parts "$cell schematic"
        } else {
            error "no $cell in $folder/cells.spice"
        }
    }
    if {$parts eq {{spuhold_core extracted} {bias extracted}}} {
        return [list $conditions "extracted core and bias"]
    }
    return [list $conditions [join $parts ", "]]
}

proc run_folder {runs bench corner} {
    foreach folder [list [file join $runs spuhold.sim.$bench spec $bench $corner] \
                        [file join $runs spuhold spec $bench $corner]] {
        if {[file isdirectory $folder]} { return $folder }
    }
    error "no run folder of bench $bench at $corner under $runs"
}

proc write_data {path blocks} {
    set channel [open $path w]
    foreach block $blocks {
        foreach row $block { puts $channel [join $row " "] }
        puts $channel "\n"
    }
    close $channel
}

# gnuplot prints nothing for a good plot; a warning (a data block it skipped, for one) is an error
proc gnuplot {script} {
    if {[auto_execok gnuplot] eq ""} { error "gnuplot is not installed (apt-get install -y gnuplot-nox)" }
    set said [exec gnuplot << $script 2>@1]
    if {[string trim $said] ne ""} { error "gnuplot: $said" }
}

# the supply-rejection curves: VOUT and H of each corner, from that corner's data block
proc psrr_lines {data corners} {
    set lines {}
    set index 0
    foreach corner $corners {
        lappend lines "'$data' index $index using 1:(-\$2) with lines lw 2 title '$corner, VOUT'"
        lappend lines "'$data' index $index using 1:(-\$3) with lines dt 2 title '$corner, H'"
        incr index
    }
    return $lines
}

# the loop curves of COLUMN (2 gain, 3 phase), one data block a corner and case: at one corner
# each case in its own colour and named, at more each corner in one colour, named on its first
# case; phases carry no names
proc loop_lines {data corners cases column} {
    set colours {#9400d3 #009e73 #e69f00 #56b4e9 #d55e00}
    set lines {}
    set index 0
    set number 0
    foreach corner $corners {
        set colour [lindex $colours [expr {$number % [llength $colours]}]]
        set first 1
        foreach case $cases {
            if {[llength $corners] == 1} {
                set style "with lines"
                set title "title '$case'"
            } else {
                set style "with lines lc rgb '$colour'"
                set title [expr {$first ? "title '$corner'" : "notitle"}]
            }
            if {$column != 2} { set title notitle }
            lappend lines "'$data' index $index using 1:$column $style $title"
            set first 0
            incr index
        }
        incr number
    }
    return $lines
}

proc title_of {bench corners descriptions} {
    set netlists [lsort -unique [lmap item $descriptions {lindex $item 1}]]
    if {[llength $netlists] != 1} { error "the runs of $bench differ in their netlists: $netlists" }
    if {[llength $corners] == 1} {
        set conditions [regsub {^[^,]*, } [lindex $descriptions 0 0] ""]
        return "$bench bench, [lindex $corners 0] ($conditions), [lindex $netlists 0]"
    }
    return "$bench bench, [join $corners {, }], [lindex $netlists 0]"
}

proc terminal {png} {
    return "set terminal pngcairo size 640,400 font 'sans,9' noenhanced\nset output '$png'\nset grid\nset key top left\n"
}

# Plot every part from its runs
proc main {argv} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    cd $root
    set options [dict create -runs build/signoff -out doc/plots -corners tt -macro_corners tt \
                     -only {trim macro stability psrr core}]
    foreach {key value} $argv {
        if {![dict exists $options $key]} { fail "unknown option $key" }
        dict set options $key [regexp -all -inline {[^, ]+} $value]
    }
    set runs [dict get $options -runs]
    set out [dict get $options -out]
    set work build/plots
    file mkdir $out $work
    set written {}

    foreach part [dict get $options -only] {
        switch -- $part {
            trim {
                set corners [dict get $options -corners]
                set blocks {}
                set lines {}
                set descriptions {}
                foreach corner $corners {
                    set folder [run_folder $runs trim $corner]
                    set log [file join $folder run.log]
                    set offsets [parse_trim [read_text $log]]
                    lappend descriptions [describe_run $folder]
                    puts [format "plots: %s, 64 codes, offset %.3f to %.3f mV" $log \
                              [tcl::mathfunc::min {*}$offsets] [tcl::mathfunc::max {*}$offsets]]
                    set rows {}
                    for {set code 0} {$code < 64} {incr code} { lappend rows [list $code [lindex $offsets $code]] }
                    lappend blocks $rows
                    lappend lines "'$work/trim.dat' index [llength $lines] with linespoints pt 7 ps 0.5 title '$corner'"
                }
                write_data $work/trim.dat $blocks
                set png $out/trim_offset.png
                gnuplot "[terminal $png]set title '[title_of trim $corners $descriptions]'
set xlabel 'trim code'
set ylabel 'offset V(OUT) - V(INP) (mV)'
set xrange \[0:63\]
plot [join $lines ", "]
"
                lappend written $png
            }
            macro {
                set corners [dict get $options -macro_corners]
                set blocks {}
                set lines {}
                set descriptions {}
                foreach corner $corners {
                    set folder [run_folder $runs macro $corner]
                    set log [file join $folder post.log]
                    set rows [parse_held_error [read_text $log]]
                    lappend descriptions [describe_run $folder]
                    set errors [lmap row $rows {expr {abs([lindex $row 1])}}]
                    puts [format "plots: %s, %d samples, worst %.4f mV" $log [llength $rows] \
                              [tcl::mathfunc::max {*}$errors]]
                    lappend blocks $rows
                    lappend lines "'$work/held_error.dat' index [llength $lines] with points pt 7 ps 0.8 title '$corner'"
                }
                write_data $work/held_error.dat $blocks
                # the same samples in the order that the sequence applies them, with the input level
                set sequence {}
                foreach rows $blocks {
                    set numbered {}
                    set index 0
                    foreach row $rows { lappend numbered [list $index {*}$row]; incr index }
                    lappend sequence $numbered
                }
                write_data $work/held_sequence.dat $sequence
                set seq_lines [list "'$work/held_sequence.dat' index 0 using 1:2 axes x1y2 with histeps lc rgb 'gray60' title 'input (right axis)'"]
                for {set index 0} {$index < [llength $corners]} {incr index} {
                    lappend seq_lines "'$work/held_sequence.dat' index $index using 1:3 with linespoints pt 7 ps 0.7 title '[lindex $corners $index]'"
                }
                set png $out/held_sequence.png
                gnuplot "[terminal $png]set title '[title_of macro $corners $descriptions]'
set xlabel 'sample number in the held sequence'
set ylabel 'held error (mV)'
set yrange \[-2:2\]
set y2label 'input at the sampling instant (mV)'
set y2range \[0:1000\]
set y2tics 100
set ytics nomirror
set key bottom right box opaque
set arrow from graph 0, first 1.5 to graph 1, first 1.5 nohead dt 2
set arrow from graph 0, first -1.5 to graph 1, first -1.5 nohead dt 2
plot [join $seq_lines ", "]
"
                lappend written $png
                set png $out/held_error.png
                gnuplot "[terminal $png]set title '[title_of macro $corners $descriptions]'
set xlabel 'input at the sampling instant (mV)'
set ylabel 'held error (mV)'
set xrange \[250:850\]
set yrange \[-2:2\]
set key bottom right box opaque
set arrow from graph 0, first 1.5 to graph 1, first 1.5 nohead dt 2
set arrow from graph 0, first -1.5 to graph 1, first -1.5 nohead dt 2
plot [join $lines ", "]
"
                lappend written $png
            }
            stability {
                set corners [dict get $options -corners]
                set descriptions {}
                set cases {}
                foreach corner $corners {
                    set folder [run_folder $runs stability $corner]
                    lappend descriptions [describe_run $folder]
                    foreach level {0.3 0.55 0.8} {
                        foreach code {0 32 63} {
                            set data [file join $folder loop_${level}_$code.txt]
                            set rows [fold_phase [parse_wrdata [read_text $data] 2] 2]
                            puts [format "plots: %s, %d points, %.1f dB at %g Hz" $data [llength $rows] \
                                      [lindex $rows 0 1] [lindex $rows 0 0]]
                            lappend blocks_$corner $rows
                            if {$corner eq [lindex $corners 0]} { lappend cases "$level V, code $code" }
                        }
                    }
                }
                set gains [loop_lines $work/loop.dat $corners $cases 2]
                set phases [loop_lines $work/loop.dat $corners $cases 3]
                set blocks {}
                foreach corner $corners { lappend blocks {*}[set blocks_$corner] }
                write_data $work/loop.dat $blocks
                set key_settings "set key outside right font 'sans,7'\nset rmargin 20"
                if {[llength $corners] > 1} { set key_settings "set key top right" }
                set png $out/loop_gain.png
                gnuplot "[terminal $png]set multiplot layout 2,1 title '[title_of stability $corners $descriptions]'
set logscale x
set format x '%.0s%c'
set xrange \[1e3:1e9\]
set ylabel 'loop gain (dB)'
$key_settings
set lmargin 10
plot [join $gains ", "]
set ylabel 'loop phase (degrees)'
set xlabel 'frequency (Hz)'
set yrange \[-360:45\]
set ytics 90
plot [join $phases ", "]
unset multiplot
"
                lappend written $png
            }
            psrr {
                set corners [dict get $options -corners]
                set blocks {}
                set lines {}
                set descriptions {}
                foreach corner $corners {
                    set folder [run_folder $runs psrr $corner]
                    set data [file join $folder psrr.txt]
                    set rows [parse_wrdata [read_text $data] 2]
                    lappend descriptions [describe_run $folder]
                    puts [format "plots: %s, %d points from %g to %g Hz" $data [llength $rows] \
                              [lindex $rows 0 0] [lindex $rows end 0]]
                    lappend blocks $rows
                }
                set lines [psrr_lines $work/psrr.dat $corners]
                write_data $work/psrr.dat $blocks
                set png $out/supply_rejection.png
                gnuplot "[terminal $png]set title '[title_of psrr $corners $descriptions]'
set logscale x
set format x '%.0s%c'
set xlabel 'supply ripple frequency (Hz)'
set xrange \[1e3:1e7\]
set ylabel 'rejection of VDD ripple (dB)'
set key bottom left
set arrow from 1e5, graph 0 to 1e5, graph 1 nohead dt 3
set arrow from graph 0, first 40 to graph 1, first 40 nohead dt 2
plot [join $lines ", "]
"
                lappend written $png
            }
            core {
                set gds build/layout/spuhold_core.gds
                if {![file readable $gds]} { fail "cannot read $gds (make build draws it)" }
                if {![info exists ::env(PYTHON_EXE)]} { fail "PYTHON_EXE is not set, so KLayout's Python cannot run" }
                set png $out/core_layout.png
                puts "plots: $gds"
                puts [exec $::env(PYTHON_EXE) layout/plot_core.py $gds $png 450 2>@1]
                lappend written $png
            }
            default { fail "unknown plot $part" }
        }
    }

    foreach png $written {
        if {![file exists $png] || [file size $png] == 0} { fail "gnuplot wrote no $png" }
        puts "plots: wrote $png ([file size $png] bytes)"
    }
}

if {[file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} message]} { fail $message }
}
