#!/usr/bin/env tclsh
# datasheet plots from the trim bench and make typ

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lassign $argv trim_log typ_log

proc fail {message} {
    puts stderr "plots: $message"
    exit 1
}

proc read_lines {path} {
    if {![file readable $path]} { fail "cannot read $path" }
    set fh [open $path r]
    set lines [split [read $fh] "\n"]
    close $fh
    return $lines
}

# write a two-column data file and plot it
proc plot {data_lines png title xlabel ylabel} {
    set data [file rootname $png].dat
    file mkdir build/plots
    set data build/plots/[file tail $data]
    set fh [open $data w]
    puts $fh [join $data_lines "\n"]
    close $fh
    set script build/plots/[file tail [file rootname $png]].gp
    set fh [open $script w]
    puts $fh "set terminal pngcairo size 640,400 font 'sans,10'"
    puts $fh "set output '$png'"
    puts $fh "set title '$title'"
    puts $fh "set xlabel '$xlabel'"
    puts $fh "set ylabel '$ylabel'"
    puts $fh "set grid"
    puts $fh "plot '$data' using 1:2 with linespoints pointtype 7 pointsize 0.4 notitle"
    close $fh
    exec gnuplot $script
    puts "plots: wrote $png from [llength $data_lines] points"
}

# offset against trim code
set points {}
foreach line [read_lines $trim_log] {
    if {[regexp {^code (\d+) offset (\S+) mV} $line - code offset]} { lappend points "$code $offset" }
}
if {[llength $points] != 64} { fail "expected 64 trim codes in $trim_log, found [llength $points]" }
plot $points doc/trim_offset.png "Offset against trim code, tt, schematic (trim bench)" "code" "V(OUT) - V(INP) (mV)"

# held error against converter code
set points {}
set status [catch {exec tclsh scripts/held_error.tcl $typ_log} output]
if {$status} { fail "held error script failed on $typ_log" }
foreach line [split $output "\n"] {
    if {[regexp {^code\s+(\d+)\s+input\s+\S+ mV\s+held error\s+(\S+) mV} $line - code error]} { lappend points "$code $error" }
}
if {[llength $points] < 2} { fail "no held errors in $typ_log" }
plot $points doc/held_error_typ.png "Held error after calibration, tt, schematic (make typ)" "converter code" "held error (mV)"
