#!/usr/bin/env tclsh
# Reduced core netlist tests

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root layout reduce.tcl]
set cases [file join $root tests cases]
set work [file join $root build tests]
file mkdir $work
source [file join $root tests check.tcl]

# reduce one case and return the status, the printout and the written netlist
proc reduce {name} {
    global script cases work
    set output [file join $work $name.reduced.spice]
    file delete $output
    set status [catch {exec tclsh $script [file join $cases $name.spice] $output 2>@1} printout]
    set text ""
    if {[file exists $output]} {
        set file [open $output]
        set text [read $file]
        close $file
    }
    return [list [expr {$status ? "fail" : "ok"}] $printout $text]
}

# return the value of one capacitor, or none
proc value {text name} {
    if {[regexp -line "^$name \\S+ \\S+ (\\S+)$" $text - value]} { return $value }
    return none
}

# tell whether one capacitor has the value expected, within a rounding
proc near {text name expected} {
    set value [value $text $name]
    return [expr {[string is double -strict $value] && abs($value - $expected) <= 1e-9 * $expected}]
}

# return the nets of one capacitor
proc nets {text name} {
    if {[regexp -line "^$name (\\S+) (\\S+) \\S+$" $text - first second]} { return [list $first $second] }
    return {}
}

# check the known answer
puts "== known answer"
lassign [reduce reduce_known] status printout text
puts $printout
check "known: reduced" {$status eq "ok"}
check "known: trim line pair merged" {[value $text Cw0] eq "none"}
check "known: select node and trim line merged" {[value $text Cw2] eq "none"}
check "known: TRIM_B\[0\] to VSS takes its coupling" {[near $text Cw1 3e-15]}
check "known: TRIM_B\[1\] to VSS takes both its couplings" {[near $text Cw6 6.5e-15]}
check "known: select node gets a capacitor to VSS" {
    [join [nets $text Cmerge0]] eq "xbuffer_xstack_xunit\[0\]_sel VSS" && [near $text Cmerge0 5e-16]}
check "known: analog coupling kept as drawn" {[regexp -line {^Cw3 H VOUT 1e-15$} $text]}
check "known: trim line to hold node kept" {[regexp -line {^Cw4 TRIM_B\[0\] H 3e-16$} $text]}
check "known: select node to unit gate kept" {[value $text Cw5] eq "2e-16"}
check "known: hold node to VSS unchanged" {[value $text Cw7] eq "5e-14"}
check "known: devices and continued port list kept" {
    [regexp {\n\+ TRIM_B\[0\]\n} $text] && [regexp -line {^X1 } $text] && [regexp -line {^\.ends spuhold_core$} $text]}
check "known: first line names the reduction" {[string match "* spuhold_core, logic couplings merged to VSS *" $text]}
check "known: counts printed" {[string match "*8 capacitors, 2 logic couplings merged to VSS (2.50 fF), 7 capacitors written*" $printout]}
check "known: logic nets keep their total" {[string match "*3 logic nets, capacitance on them 10.500 fF before, 10.500 fF after*" $printout]}

# check inputs that must fail
puts "== inputs that must fail"
foreach {name why message} {
    reduce_garbled   "a capacitor line cut short"   "unparsed capacitor line"
    reduce_value     "a value that is no number"    "unparsed capacitor line"
    reduce_no_subckt "no subcircuit of the core"    "no subcircuit spuhold_core"
    reduce_no_logic  "no trim line or select node"  "no capacitor of spuhold_core touches"
    reduce_missing   "a missing netlist"            "can't read"
} {
    lassign [reduce $name] status printout text
    check "fails on $why" {$status eq "fail" && $text eq "" && [string match "*$message*" $printout]}
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
