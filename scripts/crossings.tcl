#!/usr/bin/env tclsh
# Block benches at the crossings of the ranges

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source scripts/simulation.tcl

# shortest bench of each block
set benches {sampler bias clockgen comparator_noise stability settling}

# crossings: name process vdd temp res cap
set crossings {
    {ss_hot_low   ss 1.71 85  high high}
    {ff_cold_high ff 1.89 -20 low  low}
    {ff_hot_low   ff 1.71 85  low  low}
    {tt_rc_high   tt 1.8  27  high high}
    {tt_rc_low    tt 1.8  27  low  low}
    {ss_cold_rc_low  ss 1.71 -20 low  low}
    {ff_hot_rc_high  ff 1.89 85  high high}
}

# write a configuration with the crossings as extra corners
file mkdir build/crossings
set fh [open build/crossings/crossings.toml w]
puts $fh "# written by scripts/crossings.tcl"
puts $fh "include = \"signoff/spuhold.toml\""
foreach crossing $crossings {
    lassign $crossing name process vdd temp res cap
    puts $fh "\n\[\[corner\]\]\nname = \"$name\"\nprocess = \"$process\"\nvdd = $vdd\ntemp = $temp\nres = \"$res\"\ncap = \"$cap\""
}
close $fh

# run them
set names [lmap crossing $crossings {lindex $crossing 0}]
set out build/signoff/crossings
set started [clock seconds]
puts "crossings: [llength $benches] benches at [llength $names] crossings (extracted core, one thread a run)"
set status [simulate crossings $out [expr {[llength $benches] * [llength $names]}] build/crossings/crossings.toml \
    {*}$benches --corner [join $names ,] --samples 0]

# figures of each run
set lines [record_header "Block benches at the crossings of the ranges" "tclsh scripts/crossings.tcl"]
lappend lines "Extracted core and bias block, the comparator and the clock generator as schematics, nominal runs. Crossings (process, supply, temperature, resistors and capacitors):"
foreach crossing $crossings {
    lappend lines "  [lindex $crossing 0]: [lrange $crossing 1 end]"
}
lappend lines ""
set missing 0
foreach bench $benches {
    foreach name $names {
        set log $out/spec/$bench/$name/run.log
        if {![file readable $log]} {
            lappend lines "$bench $name: no run log"
            incr missing
            continue
        }
        set figures {}
        foreach line [split [read_file $log] "\n"] {
            if {[regexp {^\s*([a-z_0-9]+)\s+=\s+(\S+)\s*$} $line - figure value]} {
                lappend figures "$figure=$value"
            }
        }
        lappend lines "$bench $name: [join $figures { }]"
    }
}

# rows of signoff/spuhold.toml judged at the crossings by signoff sim
lappend lines ""
if {[file readable $out/spec/table.md]} {
    lappend lines "Rows of signoff/spuhold.toml at the crossings, from signoff sim's table:"
    foreach line [split [string trim [read_file $out/spec/table.md]] "\n"] { lappend lines $line }
} else {
    lappend lines "signoff sim wrote no table of rows."
    incr missing
}
lappend lines ""
if {$status || $missing} {
    lappend lines "Failures: signoff sim exit [expr {$status ? "non-zero (a missed row or a failed run)" : 0}], $missing runs or tables missing."
} else {
    lappend lines "Every run completed and every row of these benches holds at every crossing."
}
lappend lines "Wall time [expr {([clock seconds] - $started) / 60}] minutes."
write_record crossings $lines
exit [expr {$status || $missing}]
