# Kit cells extracted with their junctions

set out [expr {$argc > 0 ? [lindex $argv 0] : "build/stdcells"}]

# the clock generator's cells and the trim drivers
set cells {
    sky130_fd_sc_hd__inv_1
    sky130_fd_sc_hd__buf_1
    sky130_fd_sc_hd__dlygate4sd3_1
    sky130_fd_sc_hd__nand2_2
    sky130_fd_sc_hd__nand2_4
    sky130_fd_sc_hd__and2_4
    sky130_fd_sc_hd__o21a_2
}

proc lookup_total {totals node} {
    if {[dict exists $totals $node]} { return [dict get $totals $node] }
    return 0.0
}

proc fail {message} {
    puts stderr "stdcells: $message"
    exit 1
}

# extract each cell from the kit's layout on one core
puts "stdcells: extracting [llength $cells] kit cells into $out"
file mkdir $out
if {[catch {exec signoff extract signoff/core.toml -j 1 --to $out {*}$cells >@stdout 2>@1}]} {
    fail "signoff extract failed"
}

# check that every transistor carries its drain and source areas
# The kit's own cell netlists have none, and ngspice then takes the junctions as zero.
foreach cell $cells {
    set path [file join $out $cell.spice]
    if {![file exists $path]} {
        fail "$path was not written"
    }
    set file [open $path]
    set text [read $file]
    close $file
    set devices 0
    set bare 0
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^x\S*\s.*sky130_fd_pr__[np]fet} $line]} {
            incr devices
            if {![regexp -nocase {\mad=} $line] || ![regexp -nocase {\mas=} $line]} {
                incr bare
            }
        }
    }
    if {$devices == 0 || $bare > 0} {
        fail "$cell has $devices transistors, $bare of them without junction areas"
    }
    file delete [file join $out $cell.gds]

    # Lump each signal node's wiring capacitance to the rails into one to VGND, and keep the
    # couplings between signal nodes. Each cell's 15 to 43 capacitors of a few tenths of a femtofarad
    # would otherwise add about a tenth to the macro's CPU.
    set rails {VGND VNB VPB VPWR}
    set lumped [dict create]
    set kept {}
    set count 0
    foreach line [split $text "\n"] {
        if {![regexp -nocase {^c\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line - first second value]} {
            lappend kept $line
            continue
        }
        if {![string is double -strict $value]} { fail "$cell: capacitor value '$value' is not a number" }
        incr count
        if {$first ni $rails && $second ni $rails} {
            lappend kept $line
            continue
        }
        foreach node [list $first $second] {
            if {$node in $rails} { continue }
            dict set lumped $node [expr {[lookup_total $lumped $node] + $value}]
        }
    }
    set ends [lsearch -regexp $kept {^\.ends}]
    if {$ends < 0} { fail "$cell has no .ends" }
    set added {}
    set index 0
    dict for {node total} $lumped {
        lappend added [format "Cl%d %s VGND %.5g" $index $node $total]
        incr index
    }
    set kept [linsert $kept $ends {*}$added]
    set kept [linsert $kept 1 "* wiring capacitance of each signal node to the rails lumped to VGND by scripts/stdcells.tcl"]
    set file [open $path w]
    puts -nonewline $file [join $kept "\n"]
    close $file
    puts "stdcells: $cell, $devices transistors with junction areas, $count capacitors, [llength $added] lumped to VGND and the couplings between signal nodes kept"
}
