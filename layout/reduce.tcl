# Logic couplings of the extracted core merged to VSS

set input [expr {$argc > 0 ? [lindex $argv 0] : "build/extracted/spuhold_core.spice"}]
set output [expr {$argc > 1 ? [lindex $argv 1] : "build/layout/spuhold_core.reduced.spice"}]
set cell [expr {$argc > 2 ? [lindex $argv 2] : "spuhold_core"}]

# Nets that only logic drives: the trim lines from the calibration logic, and each trim unit's
# select node from its own inverter. Every other net, supplies included, is kept as drawn.
set logic_patterns {{^TRIM_B\[\d+\]$} {^xbuffer_xstack_xunit\[\d+\]_sel$}}

proc fail {message} {
    puts stderr "reduce: $message"
    exit 1
}

proc is_logic {net} {
    global logic_patterns
    foreach pattern $logic_patterns {
        if {[regexp $pattern $net]} { return 1 }
    }
    return 0
}

proc add {name net value} {
    upvar 1 $name totals
    if {[info exists totals($net)]} {
        set totals($net) [expr {$totals($net) + $value}]
    } else {
        set totals($net) $value
    }
}

# Read the netlist and join continued lines
file delete $output
if {[catch {open $input} file]} { fail "can't read $input" }
set text [read $file]
close $file
set lines {}
foreach line [split $text "\n"] {
    if {[string match "+*" $line] && [llength $lines]} {
        lset lines end [list "[lindex $lines end 0] [string range $line 1 end]" "[lindex $lines end 1]\n$line"]
    } else {
        lappend lines [list $line $line]
    }
}

# Parse the capacitors of the cell
if {![regexp -nocase -line "^\\.subckt\\s+${cell}(\\s|$)" $text]} { fail "$input has no subcircuit $cell" }
set inside 0
set found 0
set capacitors {}
set names {}
foreach entry $lines {
    set line [lindex $entry 0]
    if {[regexp -nocase "^\\.subckt\\s+$cell\\s" "$line "]} {
        if {$found} { fail "$input defines $cell twice" }
        set inside 1
        set found 1
        continue
    }
    if {[regexp -nocase {^\.ends} $line]} {
        set inside 0
        continue
    }
    if {![regexp -nocase {^c} $line]} continue
    if {!$inside} { fail "capacitor outside $cell: $line" }
    if {![regexp {^(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line - name first second value]
        || ![string is double -strict $value] || $value < 0 || $first eq $second} {
        fail "unparsed capacitor line: $line"
    }
    lappend capacitors [list $name $first $second $value]
    dict set names $name 1
}
if {!$found} { fail "$input has no subcircuit $cell" }
if {$inside} { fail "$input ends inside $cell" }
if {![llength $capacitors]} { fail "$input has no capacitors in $cell" }

# Find each merged coupling and what it adds to both nets
set merged 0
set merged_value 0.0
array set extra {}
array set before {}
set logic_nets [dict create]
foreach capacitor $capacitors {
    lassign $capacitor name first second value
    add before $first $value
    add before $second $value
    foreach net [list $first $second] {
        if {[is_logic $net]} { dict set logic_nets $net 1 }
    }
    if {[is_logic $first] && [is_logic $second]} {
        incr merged
        set merged_value [expr {$merged_value + $value}]
        add extra $first $value
        add extra $second $value
    }
}
if {![dict size $logic_nets]} { fail "no capacitor of $cell touches a trim line or select node" }

# Build the netlist, adding the merged values to the nets' capacitors to VSS
set written [list "* $cell, logic couplings merged to VSS by layout/reduce.tcl"]
set kept {}
set done [dict create]
set index 0
set inside 0
foreach entry $lines {
    lassign $entry line original
    if {[regexp -nocase "^\\.subckt\\s+$cell\\s" "$line "]} { set inside 1 }
    if {$inside && [regexp -nocase {^\.ends} $line]} {
        foreach net [lsort -dictionary [array names extra]] {
            if {[dict exists $done $net]} continue
            while {[dict exists $names Cmerge$index]} { incr index }
            lappend written "Cmerge$index $net VSS [format %.10g $extra($net)]"
            lappend kept [list Cmerge$index $net VSS $extra($net)]
            incr index
        }
        set inside 0
    }
    if {[regexp -nocase {^c} $line]} {
        regexp {^(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $line - name first second value
        if {[is_logic $first] && [is_logic $second]} continue
        set net [expr {$second eq "VSS" ? $first : ($first eq "VSS" ? $second : "")}]
        if {[info exists extra($net)] && ![dict exists $done $net]} {
            set value [expr {$value + $extra($net)}]
            dict set done $net 1
            set original "$name $first $second [format %.10g $value]"
        }
        lappend kept [list $name $first $second $value]
    }
    lappend written $original
}

# Check that every net but VSS keeps its total
array set after {}
foreach capacitor $kept {
    lassign $capacitor name first second value
    add after $first $value
    add after $second $value
}
set sums {logic_before 0.0 logic_after 0.0 other_before 0.0 other_after 0.0}
foreach net [lsort -unique [concat [array names before] [array names after]]] {
    if {$net eq "VSS"} continue
    set old [expr {[info exists before($net)] ? $before($net) : 0.0}]
    set new [expr {[info exists after($net)] ? $after($net) : 0.0}]
    if {abs($new - $old) > 1e-6 * abs($old) + 1e-24} {
        fail [format "net %s changed from %.6g F to %.6g F" $net $old $new]
    }
    set group [expr {[is_logic $net] ? "logic" : "other"}]
    dict set sums ${group}_before [expr {[dict get $sums ${group}_before] + $old}]
    dict set sums ${group}_after [expr {[dict get $sums ${group}_after] + $new}]
}

# Write the reduced netlist
file mkdir [file dirname $output]
set file [open $output w]
puts -nonewline $file [join $written "\n"]
close $file

# Report the counts and totals
set total_before 0.0
foreach capacitor $capacitors { set total_before [expr {$total_before + [lindex $capacitor 3]}] }
set total_after 0.0
foreach capacitor $kept { set total_after [expr {$total_after + [lindex $capacitor 3]}] }
puts "reduce: $input, cell $cell"
puts [format "reduce: %d capacitors, %d logic couplings merged to VSS (%.2f fF), %d capacitors written" \
    [llength $capacitors] $merged [expr {$merged_value * 1e15}] [llength $kept]]
puts [format "reduce: %d logic nets, capacitance on them %.3f fF before, %.3f fF after" \
    [dict size $logic_nets] [expr {[dict get $sums logic_before] * 1e15}] [expr {[dict get $sums logic_after] * 1e15}]]
puts [format "reduce: capacitance on the other nets but VSS %.3f fF before, %.3f fF after" \
    [expr {[dict get $sums other_before] * 1e15}] [expr {[dict get $sums other_after] * 1e15}]]
puts [format "reduce: sum of capacitor values %.3f fF before, %.3f fF after" \
    [expr {$total_before * 1e15}] [expr {$total_after * 1e15}]]
puts "reduce: wrote $output"
