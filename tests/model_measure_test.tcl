#!/usr/bin/env tclsh
# Model agreement and spectrum tests

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts model_measure.tcl]
set cases [file join $root tests cases]
source [file join $root tests check.tcl]

proc measure {args} {
    global script
    set status [catch {exec tclsh $script {*}$args 2>@1} output]
    return [list [expr {$status ? "fail" : "ok"}] $output]
}

proc figure {output name} {
    if {[regexp "$name = (\[0-9.eE+-\]+)" $output - value]} { return $value }
    return ""
}

proc agreement {transistor} {
    global cases
    return [measure agreement [file join $cases agreement_model_known.log] [file join $cases $transistor]]
}

# write a record of SAMPLES held outputs: a 250 mV tone in bin PERIODS and spurs given as bin amplitude pairs
set scratch [file join $root build tests]
file mkdir $scratch
proc record {name samples periods spurs {cut 0}} {
    global scratch
    set path [file join $scratch $name.log]
    set handle [open $path w]
    puts $handle "sine_begin $samples $periods"
    set pi [expr {acos(-1.0)}]
    for {set index 0} {$index < $samples - $cut} {incr index} {
        set value [expr {550.0 + 250.0 * sin(2 * $pi * $periods * $index / $samples + 0.3)}]
        foreach {bin amplitude} $spurs {
            set value [expr {$value + $amplitude * cos(2 * $pi * $bin * $index / $samples)}]
        }
        puts $handle [format "held %d %.6f %.9f" $index 550.0 $value]
    }
    if {!$cut} { puts $handle "sine_end" }
    close $handle
    return $path
}

# check the agreement's known answer
puts "== agreement"
lassign [agreement agreement_transistor_known.log] status output
check "known: model error minus transistor error, 0.3 mV" {$status eq "ok" && [figure $output agreement_mv] eq "0.3000"}
check "known: largest difference found at sample 0" {[string match "*largest difference at sample 0*" $output]}
lassign [agreement agreement_worst_first.log] status output
check "worst first: 0.5 mV at sample 0" {$status eq "ok" && [figure $output agreement_mv] eq "0.5000"
                                          && [string match "*at sample 0*" $output]}
lassign [agreement agreement_worst_last.log] status output
check "worst last: 0.5 mV at sample 2" {$status eq "ok" && [figure $output agreement_mv] eq "0.5000"
                                         && [string match "*at sample 2*" $output]}
lassign [measure agreement [file join $cases agreement_transistor_known.log] [file join $cases agreement_model_known.log]] status output
check "known: same figure with the logs exchanged" {$status eq "ok" && [figure $output agreement_mv] eq "0.3000"}

# check that bad logs fail
foreach {file what} {agreement_garbled.log "a garbled sample" agreement_missing.log "a missing sample"
                     agreement_cut.log "a cut-off sequence" agreement_other_levels.log "other levels"
                     agreement_longer.log "a longer sequence" no_such_file.log "no log"} {
    lassign [agreement $file] status output
    check "fails on $what" {$status eq "fail" && [figure $output agreement_mv] eq ""}
}
lassign [measure agreement [file join $cases agreement_model_known.log]] status output
check "fails with one log" {$status eq "fail"}

# check the spectrum's known answers
puts "== spectrum"
lassign [measure sfdr [record known 64 31 {5 0.25}]] status output
check "known: spur 60 dB below the tone" {$status eq "ok" && abs([figure $output sfdr_db] - 60.0) < 0.01}
lassign [measure sfdr [record low_first 64 31 {3 0.5 20 0.25}]] status output
check "larger spur first: 54.0 dB" {$status eq "ok" && abs([figure $output sfdr_db] - 53.98) < 0.01}
lassign [measure sfdr [record low_last 64 31 {3 0.25 20 0.5}]] status output
check "larger spur last: 54.0 dB" {$status eq "ok" && abs([figure $output sfdr_db] - 53.98) < 0.01}
lassign [measure sfdr [record alias 64 31 {2 2.5}]] status output
check "known: harmonic folded next to DC, 40 dB" {$status eq "ok" && abs([figure $output sfdr_db] - 40.0) < 0.01}

# check that bad records fail
lassign [measure sfdr [record cut 64 31 {5 0.25} 3]] status output
check "fails on a cut-off record" {$status eq "fail" && [figure $output sfdr_db] eq ""}
lassign [measure sfdr [record odd 48 23 {5 0.25}]] status output
check "fails on a length that is not a power of two" {$status eq "fail"}
lassign [measure sfdr [record beyond 64 40 {5 0.25}]] status output
check "fails on a tone beyond Nyquist" {$status eq "fail"}
set path [record garbled 64 31 {5 0.25}]
set handle [open $path r]
set text [read $handle]
close $handle
set handle [open $path w]
puts -nonewline $handle [string map {"held 7 " "held 7 550.0 x\nheld 99 "} $text]
close $handle
lassign [measure sfdr $path] status output
check "fails on a garbled sample" {$status eq "fail"}
lassign [measure sfdr [file join $cases no_such_file.log]] status output
check "fails on no record" {$status eq "fail"}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
