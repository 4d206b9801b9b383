#!/usr/bin/env tclsh
# make cal and make typ: the macro bench at typical, with its own ramp

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lassign $argv mode corner samples_mc
if {$corner eq ""} { set corner tt }
if {$samples_mc eq ""} { set samples_mc 0 }

# ramp of each run: samples and step
switch -- $mode {
    cal { set samples 0;   set step 20m }
    typ { set samples 285; set step [expr {0.5 / 284}] }
    default { puts stderr "macro_run: mode must be cal or typ"; exit 2 }
}

# deck: the macro bench with this run's ramp
set fh [open benches/macro.sp r]
set deck [read $fh]
close $fh
set count 0
incr count [regsub -line {^\.param ramp_samples = .*$} $deck ".param ramp_samples = $samples" deck]
incr count [regsub -line {^\.param ramp_step = .*$} $deck ".param ramp_step = $step" deck]
if {$count != 2} { puts stderr "macro_run: ramp parameters not found in benches/macro.sp"; exit 1 }
file mkdir build/$mode
set fh [open build/$mode/macro_$mode.sp w]
puts -nonewline $fh $deck
close $fh

# configuration: the project's, with this one bench added
set fh [open build/$mode/$mode.toml w]
puts $fh "# written by scripts/macro_run.tcl"
puts $fh "include = \"signoff/spuhold.toml\""
puts $fh "\[\[bench\]\]"
puts $fh "name = \"macro_$mode\""
puts $fh "deck = \"build/$mode/macro_$mode.sp\""
puts $fh "minutes = 180"
close $fh

set out build/signoff/$mode-$corner
puts "macro_run: $mode at $corner, $samples ramp samples, $samples_mc mismatch samples (extracted core, one thread a run)"
set start [clock seconds]
set status [catch {exec signoff sim build/$mode/$mode.toml macro_$mode --corner $corner \
    --samples $samples_mc --out $out >@stdout 2>@stderr}]
puts "macro_run: took [expr {[clock seconds] - $start}] s"

# what the logic reported, then the figures, for each run
set failed $status
set logs [lsort [glob -nocomplain $out/spec/macro_$mode/$corner*/run.log]]
if {[llength $logs] == 0} { puts stderr "macro_run: no run log under $out"; exit 1 }
foreach log $logs {
    puts "== [file tail [file dirname $log]]"
    set fh [open $log r]
    set text [read $fh]
    close $fh
    foreach line [split $text "\n"] {
        if {[string match "spuhold_cal:*" $line] || [string match "walk *" $line]} { puts $line }
        if {[regexp {^(ready_cycles|err|code|offset_before_mv|residual_signed_mv|residual_offset_mv|comparator_disturbance_mv|supply_current_ua) = (\S+)} $line - name value]} {
            puts [format "%-26s %s" $name $value]
        }
    }
    if {$mode eq "typ" && [catch {exec tclsh scripts/held_error.tcl $log >@stdout 2>@stderr}]} {
        set failed 1
    }
}
exit $failed
