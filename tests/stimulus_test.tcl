#!/usr/bin/env tclsh
# Macro stimulus tests

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests]
file mkdir $work
cd $root
source [file join $root tests check.tcl]
source [file join $root scripts simulation.tcl]

# drop comments and blank lines
proc circuit {text} {
    set lines {}
    foreach line [split $text "\n"] {
        if {[string trim $line] eq "" || [string index $line 0] eq "*"} { continue }
        lappend lines $line
    }
    return $lines
}

# the default stimulus is the bench's own file
puts "checking the default stimulus against benches/macro_stimulus.spice"
set own [circuit [read_file benches/macro_stimulus.spice]]
check "default stimulus matches the bench's file" {[circuit [macro_stimulus]] eq $own}

# levels set the sequence and its length
puts "checking a sequence of three levels"
set text [macro_stimulus -levels {0.3 0.8 0.45}]
check "three levels give sequence_samples 3" {[regexp -line {^\.param sequence_samples = 3$} $text]}
check "last level held to the end" {[regexp -line {^\+ 1000, 0\.45\)$} $text]}
check "second step from 0.3 to 0.8" {[regexp -line {^\+ 1\.512, 0\.3, 1\.517, 0\.8,$} $text]}
set text [macro_stimulus -levels {}]
check "no levels give sequence_samples 0" {[regexp -line {^\.param sequence_samples = 0$} $text]}
check "no levels hold 0.55 V" {[regexp -line {^\+ 1000, 0\.550\)$} $text]}

# replaced parts
puts "checking replaced parts"
set text [macro_stimulus -release 10.508u -bias "Ibias vdd_macro ibias 0"]
check "release replaced" {[regexp -line {^\.param t_release = 10\.508u$} $text]}
check "bias replaced" {[regexp -line {^Ibias vdd_macro ibias 0$} $text] && ![regexp {ibias 10u} $text]}
set text [macro_stimulus -input "Vinput vin_src 0 0.55"]
check "input line replaced" {[regexp -line {^Vinput vin_src 0 0\.55$} $text] && ![regexp {Binput} $text]}
check "source resistance kept with a replaced input" {[regexp -line {^Rinput vin_src vin 1k$} $text]}

# the deck is pointed at the written stimulus, once
puts "checking the deck's include"
set deck [read_file benches/macro.sp]
set path [file join $work stimulus.spice]
set written [stimulus_deck $deck $path -levels {0.3}]
check "deck includes the written file" {[string first ".include $path" $written] >= 0}
check "deck no longer includes the bench's file" {[string first {benches/macro_stimulus.spice} $written] < 0}
check "written file holds one level" {[regexp -line {^\.param sequence_samples = 1$} [read_file $path]]}
check "written file holds the whole sequence in every run" {[regexp -line {^Bwhole whole 0 V = 1$} [read_file $path]]}
check "bench's file ends mismatch runs away from 27 C early" {[regexp -line {^Bwhole whole 0 V = \{mc_mm_switch\} > 0\.5 && abs\(temper - 27\) > 1 \? 0 : 1$} [read_file benches/macro_stimulus.spice]]}
stimulus_deck $deck $path -whole "Bwhole whole 0 V = 0"
check "a written file can end every run early" {[regexp -line {^Bwhole whole 0 V = 0$} [read_file $path]]}
check "a deck without the include is refused" {[catch {stimulus_deck "no include here" $path}]}
check "a deck with two includes is refused" {[catch {stimulus_deck "$deck\n$deck" $path}]}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
