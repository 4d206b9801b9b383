#!/usr/bin/env tclsh
# Model fits and agreement at each corner, from the model bench's logs

set root [file dirname [file dirname [file normalize [info script]]]]
set corners [expr {[llength $argv] ? $argv : {tt ss_cold ff_hot}}]
set runs [file join $root build signoff]

# read each corner's printed figures
set names {}
set values [dict create]
foreach corner $corners {
    set log [file join $runs model-$corner spec model $corner command.log]
    if {![file readable $log]} {
        puts stderr "model_table: no log at $corner ($log)"
        exit 1
    }
    set handle [open $log r]
    foreach line [split [read $handle] "\n"] {
        if {[regexp {^(fit_\w+|offset_at_code_\d+|agreement_mv|sfdr_db|model_code) = (\S+)$} $line - name value]} {
            if {$name ni $names} { lappend names $name }
            dict set values $corner $name $value
        }
    }
    close $handle
    if {![dict exists $values $corner agreement_mv]} {
        puts stderr "model_table: the run at $corner printed no agreement_mv"
        exit 1
    }
}

# print the fits (the offsets simulated at nine codes among them), the code and the figures side by side
puts [format "%-28s[string repeat { %12s} [llength $corners]]" figure {*}$corners]
foreach name $names {
    set row {}
    foreach corner $corners {
        lappend row [expr {[dict exists $values $corner $name] ? [dict get $values $corner $name] : "-"}]
    }
    puts [format "%-28s[string repeat { %12s} [llength $corners]]" [regsub {^fit_} $name {}] {*}$row]
}

# the samples of each corner, model against transistors
foreach corner $corners {
    set log [file join $runs model-$corner spec model $corner command.log]
    set handle [open $log r]
    set text [read $handle]
    close $handle
    if {[regexp {(?s)(\s*sample\s+input mV.*?largest difference at sample \d+)} $text - table]} {
        puts "\n$corner, held error of the model against the transistors:\n[string trimleft $table \n]"
    }
}
