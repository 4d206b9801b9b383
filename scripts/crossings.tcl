#!/usr/bin/env tclsh
# Block benches at the crossings of the ranges

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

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

# run them, two benches at a time
set names [lmap crossing $crossings {lindex $crossing 0}]
set out build/signoff/crossings
puts "crossings: [llength $benches] benches at [llength $names] crossings (schematic, one thread a run)"
set start [clock seconds]
set status [catch {exec signoff sim build/crossings/crossings.toml {*}$benches \
    --corner [join $names ,] --samples 0 -j 2 --out $out >@stdout 2>@stderr}]
puts "crossings: took [expr {[clock seconds] - $start}] s, signoff sim exit [expr {$status ? "non-zero" : 0}]"

# figures of each run
set report [open doc/runs/crossings.txt w]
puts $report "Block benches at the crossings of the ranges (scripts/crossings.tcl, schematic netlists)"
puts $report "commit [exec git rev-parse --short HEAD], [clock format [clock seconds] -format %Y-%m-%d -gmt 1]\n"
foreach bench $benches {
    foreach name $names {
        set log $out/spec/$bench/$name/run.log
        if {![file readable $log]} {
            puts $report "$bench $name: no run log"
            continue
        }
        set fh [open $log r]
        set figures {}
        foreach line [split [read $fh] "\n"] {
            if {[regexp {^\s*([a-z_0-9]+)\s+=\s+(\S+)\s*$} $line - figure value]} {
                lappend figures "$figure=$value"
            }
        }
        close $fh
        puts $report "$bench $name: [join $figures { }]"
    }
}
close $report
puts "crossings: figures in doc/runs/crossings.txt"
exit $status
