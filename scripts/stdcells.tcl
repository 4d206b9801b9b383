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
    puts "stdcells: $cell, $devices transistors with junction areas"
}
