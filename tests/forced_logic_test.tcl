#!/usr/bin/env tclsh
# Forced trim code tests

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts drift_hold.tcl]
set work [file join $root build tests]
file mkdir $work
source [file join $root tests check.tcl]
source [file join $root scripts simulation.tcl]

# write the forced logic for one code and return its text, or the error
proc forced {code} {
    global script work
    set path [file join $work forced_$code.spice]
    file delete $path
    if {[catch {exec tclsh $script --logic $code $path 2>@1} output]} { return [list fail $output] }
    return [list ok [read_file $path]]
}

# return the level that a digital node is tied to, from its source's expression at the forced parameters
proc level {text node} {
    set name [string range $node 0 end-2]
    if {![regexp -line "^Vlevel_$name ${name}_l VSS (.*)$" $text - value]} { return none }
    if {![regexp {^\{(.*)\}$} $value - formula] && ![regexp {^PWL\(0 \{([^\}]*)\}} $value - formula]} { return none }
    set parameters {}
    foreach {- parameter number} [regexp -all -inline -line {^\.param (fixed_\w+) = (\S+)$} $text] {
        lappend parameters $parameter $number
    }
    lappend parameters vdd 1
    if {[catch {expr [string map $parameters $formula]} high]} { return none }
    return [expr {$high > 0.5 ? "high" : "low"}]
}

proc count_high {text} {
    set count 0
    for {set unit 0} {$unit < 63} {incr unit} {
        if {[level $text trim_b_${unit}_d] eq "high"} { incr count }
    }
    return $count
}

set inverters [regexp -all -inline -line {^Xinv_.*$} [read_file [file join $root spice cal_logic.spice]]]

# check code 39 (binary 100111)
puts "== code 39"
lassign [forced 39] status text
check "code 39 is written" {$status eq "ok"}
check "code 39 moves 39 trim units" {[count_high $text] == 39}
check "unit 38 moved, unit 39 not" {[level $text trim_b_38_d] eq "high" && [level $text trim_b_39_d] eq "low"}
check "code pins read 39 through the inverters" {
    [level $text code_5_d] eq "low" && [level $text code_4_d] eq "high" && [level $text code_3_d] eq "high"
    && [level $text code_2_d] eq "low" && [level $text code_1_d] eq "low" && [level $text code_0_d] eq "low"}
check "swap low, comparator off, no error" {
    [level $text swap_d] eq "high" && [level $text cmp_en_d] eq "high" && [level $text err_d] eq "high"}
check "READY follows the reset release" {[regexp -line {^Aready rst_n_d ready_d ready_follow$} $text]}
check "every other output has a level" {[regexp -all -line {^Vlevel_} $text] == 72}
check "the co-simulated walk is gone" {![regexp -line {^Acal } $text] && ![string match "*d_cosim*" $text]}
check "the 73 inverters are kept in their order" {
    [llength $inverters] == 73 && [regexp -all -inline -line {^Xinv_.*$} $text] eq $inverters}

# check both ends of the range
puts "== codes 0 and 63"
lassign [forced 0] status text
check "code 0 moves no unit" {$status eq "ok" && [count_high $text] == 0 && [level $text code_0_d] eq "high"}
lassign [forced 63] status text
check "code 63 moves every unit" {$status eq "ok" && [count_high $text] == 63 && [level $text code_5_d] eq "low"}

# check codes that must fail
puts "== codes that must fail"
foreach code {64 -1 3x {}} {
    lassign [forced $code] status text
    check "fails on code '$code'" {$status eq "fail"}
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
