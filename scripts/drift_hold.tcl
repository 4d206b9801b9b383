#!/usr/bin/env tclsh
# Macro sequence at a forced trim code

proc fail {message} {
    puts stderr "drift_hold: $message"
    exit 1
}

set root [file dirname [file dirname [file normalize [info script]]]]
set caller [pwd]
cd $root

# fixed levels in place of the co-simulated walk, written by make build
# The comparator stays off and the swap low, and READY follows the reset release.
proc write_forced_logic {code path} {
    set source build/cal_logic_fixed.spice
    if {![file readable $source]} { fail "no $source; run make build" }
    set fh [open $source r]
    set logic [read $fh]
    close $fh
    set fh [open $path w]
    puts $fh "* calibration logic held at code $code, from $source"
    puts $fh ".param fixed_code = $code"
    puts $fh ".param fixed_swap = 0"
    puts $fh ".param fixed_idle_from = 0"
    puts -nonewline $fh $logic
    close $fh
}

proc check_code {code} {
    if {![string is integer -strict $code] || $code < 0 || $code > 63} { fail "code '$code' is not 0 to 63" }
}

# write only the forced logic when asked
if {[lindex $argv 0] eq "--logic"} {
    lassign $argv - code path
    set path [file join $caller $path]
    check_code $code
    write_forced_logic $code $path
    puts "drift_hold: wrote $path for code $code"
    exit 0
}

source scripts/simulation.tcl
lassign $argv codes_file levels_file
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($name)]} { fail "$name is not set; run this through signoff" }
}
set run_dir $env(SIGNOFF_DIR)

# look up the code that the calibration found for this sample, and READY's cycle
# SIGNOFF_SEED is empty in the nominal run. A line keyed by corner and sample (tt:nominal) is
# taken before one keyed by the sample alone.
set key nominal
if {[info exists env(SIGNOFF_SEED)] && $env(SIGNOFF_SEED) ne ""} { set key "sample_$env(SIGNOFF_SEED)" }
if {![file readable $codes_file]} { fail "cannot read the codes file '$codes_file'" }
set code ""
set code_lines [split [read_file $codes_file] "\n"]
foreach wanted [list "$env(SIGNOFF_CORNER):$key" $key] {
    foreach line $code_lines {
        if {[lindex $line 0] eq $wanted} { lassign $line - code ready_cycles }
    }
    if {$code ne ""} { break }
}
if {$code eq ""} { fail "no code for $key in $codes_file" }
check_code $code
if {![string is integer -strict $ready_cycles] || $ready_cycles < 1} { fail "no READY cycle for $key in $codes_file" }
puts "drift_hold: $key at code $code, $env(SIGNOFF_CORNER) $env(SIGNOFF_TEMP) C $env(SIGNOFF_VDD) V"

write_forced_logic $code [file join $run_dir forced_logic.spice]

# write the deck: the macro bench with the forced logic and a fixed READY
# READY follows RST_N, released 8 ns after a falling edge as the walk would release it. The
# converter stand-in repeats every two cycles, so READY is placed on a cycle of the same parity
# as in the calibration run, and each sample meets the same edges.
set release [expr {10 + $ready_cycles % 2}].508u
set fh [open benches/macro.sp r]
set bench [read $fh]
close $fh
set bench [join [lrange [split $bench "\n"] 1 end] "\n"]
set count [regsub -line {^\.include \$ROOT/spice/cal_logic\.spice$} $bench ".include [file join $run_dir forced_logic.spice]" bench]
if {$count != 1} { fail "benches/macro.sp has no cal_logic include" }

# keep the bench's own sequence unless levels are given
set stimulus [list -release $release]
if {$levels_file ne ""} {
    if {![file readable $levels_file]} { fail "cannot read the levels file '$levels_file'" }
    set levels [regexp -all -inline {\S+} [read_file $levels_file]]
    foreach level $levels {
        if {![string is double -strict $level] || $level < 0 || $level > $env(SIGNOFF_VDD)} {
            fail "input level '$level' in $levels_file is not within the supply"
        }
    }
    if {[llength $levels] == 0} { fail "no input levels in $levels_file" }
    lappend stimulus -levels $levels
    puts "drift_hold: [llength $levels] input levels from $levels_file"
}
if {[catch {stimulus_deck $bench [file join $run_dir stimulus.spice] {*}$stimulus} bench]} { fail $bench }
set bench [string map [list {$ROOT} $root] $bench]
set deck [file join $run_dir hold.sp]
set fh [open $deck w]
puts $fh "spuhold macro sequence at the fixed code $code"
puts $fh ".include $env(SIGNOFF_HEADER)"
puts $fh ".include $env(SIGNOFF_NETLIST)"
puts -nonewline $fh $bench
close $fh

# run it
set log [file join $run_dir hold.log]
puts "drift_hold: running $deck"
set start [clock seconds]
set status [catch {exec sh -c "cd '$run_dir' && ngspice -b hold.sp > hold.log 2>&1"}]
puts "drift_hold: ngspice took [expr {[clock seconds] - $start}] s"
if {$status} { fail "ngspice failed, see $log" }

# print the figures and check the code that the pins report
set fh [open $log r]
set text [read $fh]
close $fh
set found [dict create]
foreach line [split $text "\n"] {
    if {[regexp {^(code|residual_signed_mv|residual_offset_mv|held_offset_spread_mv|supply_current_ua) = (\S+)$} $line - name value]} {
        dict set found $name $value
        puts "$name = $value"
    }
}
if {[dict size $found] != 5} { fail "the deck printed [dict size $found] of 5 figures, see $log" }
if {[dict get $found code] != $code} { fail "pins read code [dict get $found code], forced $code" }
if {[catch {exec tclsh scripts/held_error.tcl $log 2>@1} output]} {
    puts $output
    fail "held error script failed"
}
puts $output
