# Hold buffer rows

# trim device and its twin (cells/trim_stack.sch, cells/trim_unit.sch)
set unit_width 56
set unit_length 0.15
set stack_units 178
set switch_units 63
set twin_on_units 32
set gate_switch_width 0.42
set gate_switch_length 0.15
set end_dummies 2
set trim_pieces 4

# Gate of unit k in either stack
proc unit_gate {stack k} {
    global switch_units twin_on_units
    if {$stack eq "trim"} {
        return [expr {$k < $switch_units ? "gate$k" : "VBN"}]
    }
    return [expr {$k < $twin_on_units ? "VDD" : "VBN"}]
}

# Chain node below unit k: node 0 is VSS and the last node is the stack's drain
proc chain_node {stack k drain} {
    global stack_units
    if {$k == 0} {
        return VSS
    }
    if {$k == $stack_units} {
        return $drain
    }
    return "${stack}_$k"
}

# One diffusion holding units from high down to low, with tied dummies at both ends
proc chain_half {name stack high low drain left_side right_side} {
    global unit_width unit_length end_dummies
    set top [chain_node $stack [expr {$high + 1}] $drain]
    set bottom [chain_node $stack $low $drain]
    set gates [lrepeat $end_dummies $top]
    set columns [lrepeat $end_dummies $top]
    lappend columns $top
    for {set k $high} {$k >= $low} {incr k -1} {
        lappend gates [unit_gate $stack $k]
        lappend columns -
    }
    set columns [lreplace $columns end end $bottom]
    lappend gates {*}[lrepeat $end_dummies $bottom]
    lappend columns {*}[lrepeat $end_dummies $bottom]
    return [mos $name sky130_fd_pr__nfet_01v8_lvt $unit_width $unit_length $gates $columns \
        tie_left $end_dummies tie_right $end_dummies tie_left_side $left_side tie_right_side $right_side]
}

# Gate switches of the switchable units whose contacts face one channel
proc switch_groups {prefix units flip} {
    global gate_switch_width gate_switch_length
    set pull_up {}
    set pull_down {}
    foreach k $units {
        lappend pull_up [mos ${prefix}P$k sky130_fd_pr__pfet_01v8 $gate_switch_width $gate_switch_length "TRIM_B\[$k\]" [list VDD gate$k] flip $flip]
        lappend pull_down [mos ${prefix}N$k sky130_fd_pr__nfet_01v8 $gate_switch_width $gate_switch_length "TRIM_B\[$k\]" [list VBN gate$k] flip $flip]
    }
    return [list [list VDD shared $pull_up] [list VSS shared $pull_down]]
}

# Trim stack and twin in quarters, each quarter of one stack directly above or below the same units of the other.
# The quarters alternate between the rows, so both stacks share a centroid, and no diffusion is wider than
# the latch-up rule allows between the taps of its ring.
proc trim_rows {trim_drain twin_drain} {
    global stack_units switch_units trim_pieces
    set bounds {}
    for {set piece 0} {$piece <= $trim_pieces} {incr piece} {
        lappend bounds [expr {$stack_units - round($piece * double($stack_units) / $trim_pieces)}]
    }

    # Chain pieces run left to right and join through the middle channel.
    set upper_row {}
    set lower_row {}
    for {set piece 0} {$piece < $trim_pieces} {incr piece} {
        set high [expr {[lindex $bounds $piece] - 1}]
        set low [lindex $bounds [expr {$piece + 1}]]
        set trim_up [expr {$piece % 2 == 0}]
        foreach stack {trim twin} drain [list $trim_drain $twin_drain] {
            set up [expr {$stack eq "trim" ? $trim_up : !$trim_up}]
            set left_side [expr {$piece == 0 ? "bottom" : ($up ? "bottom" : "top")}]
            set right_side [expr {$up ? "bottom" : "top"}]
            set half [chain_half X[string toupper $stack]$piece $stack $high $low $drain $left_side $right_side]
            if {$up} {
                lappend upper_row $half
            } else {
                lappend lower_row $half
            }
        }
    }

    # Each switchable unit's gate contact faces one channel, and its switches sit beside that channel.
    set facing {}
    foreach row_devices [list $lower_row $upper_row] position {lower upper} {
        foreach half $row_devices {
            if {![string match XTRIM* [dict get $half name]]} continue
            set geometry [device_cell $half own]
            set pads [dict get $geometry gates]
            set first [lindex [dict get $geometry columns] 0]
            set centre [expr {([lindex $first 1] + [lindex $first 2]) / 2.0}]
            set finger 0
            foreach net [dict get $half gates] {
                if {[regexp {^gate(\d+)$} $net -> k] && $finger >= [dict get $half tie_left]} {
                    set side [expr {[lindex $pads $finger 1] > $centre ? "top" : "bottom"}]
                    dict lappend facing $position-$side $k
                }
                incr finger
            }
        }
    }
    foreach key {lower-bottom lower-top upper-bottom upper-top} {
        if {![dict exists $facing $key]} {
            dict set facing $key {}
        }
    }
    if {[llength [dict get $facing upper-bottom]] && [llength [dict get $facing lower-top]]} {
        set middle [concat [dict get $facing upper-bottom] [dict get $facing lower-top]]
    } else {
        set middle [concat [dict get $facing upper-bottom] [dict get $facing lower-top]]
    }

    set below [dict get $facing lower-bottom]
    set above [dict get $facing upper-top]
    if {[llength $below]} {
        row [switch_groups XSWB $below 1]
    }
    set groups [list [list VSS own $lower_row]]
    if {[llength $middle]} {
        lappend groups {*}[switch_groups XSWM $middle 1]
    }
    row $groups
    row [list [list VSS own $upper_row]]
    if {[llength $above]} {
        row [switch_groups XSWT $above 0]
    }
}

proc buffer_rows {} {
    trim_rows TRIM TWIN
}
