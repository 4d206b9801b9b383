# Hold buffer rows

# input pair, sinks, cascodes and mirror (cells/buffer.sch): finger width and length, fingers per device
set pair_width 2
set pair_length 1
set pair_fingers 4
set tail_width 4
set tail_length 1
set sink_width 1
set sink_length 1
set sink_fingers 4
set cascode_width 2
set cascode_length 0.5
set mirror_width 2
set mirror_length 0.5
set mirror_fingers 4
set stage_width 4
set stage_length 0.5
set load_width 4
set load_length 1
set load_fingers 4
set bias_width 1
set bias_length 4
set zero_length 4
set miller_side 20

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
    set middle [concat [dict get $facing upper-bottom] [dict get $facing lower-top]]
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

# Two devices with a common source, interleaved ABBA around their drains, with a shorted dummy at each end
proc interleaved_pair {name model w l fingers gate_a gate_b drain_a drain_b source} {
    if {$fingers % 4} {
        error "$name: the fingers of each device must be a multiple of four"
    }
    set gates [list $source]
    set columns [list $source $source]
    for {set group 0} {$group < $fingers} {incr group} {
        set side [expr {($group % 4 == 0 || $group % 4 == 3) ? "a" : "b"}]
        set gate [expr {$side eq "a" ? $gate_a : $gate_b}]
        set drain [expr {$side eq "a" ? $drain_a : $drain_b}]
        lappend gates $gate $gate
        lappend columns $drain $source
    }
    lappend gates $source
    lappend columns $source
    return [mos $name $model $w $l $gates $columns]
}

# Two devices side by side, each with its own source
proc side_by_side {name model w l gate_a gate_b drain_a drain_b source_a source_b} {
    return [list \
        [mos ${name}A $model $w $l [list $gate_a $gate_a] [list $source_a $drain_a $source_a]] \
        [mos ${name}B $model $w $l [list $gate_b $gate_b] [list $source_b $drain_b $source_b]]]
}

proc buffer_rows {} {
    global pair_width pair_length pair_fingers tail_width tail_length sink_width sink_length sink_fingers
    global cascode_width cascode_length mirror_width mirror_length mirror_fingers stage_width stage_length
    global load_width load_length load_fingers bias_width bias_length zero_length miller_side side_caps

    # Input pair in its own well, and its tail
    row [list \
        [list VNW own [list [interleaved_pair XPAIR sky130_fd_pr__pfet_01v8_lvt $pair_width $pair_length $pair_fingers H INN fold_a fold_b tail]]] \
        [list VDD own [list [mos XTAIL sky130_fd_pr__pfet_01v8 $tail_width $tail_length {VBP} {VDD tail}]]]]

    # Main sinks and cascodes
    row [list [list VSS own [list \
        [interleaved_pair XSINK sky130_fd_pr__nfet_01v8_lvt $sink_width $sink_length $sink_fingers VBN VBN fold_a fold_b VSS] \
        {*}[side_by_side XCASN sky130_fd_pr__nfet_01v8 $cascode_width $cascode_length vcn vcn mirror first fold_a fold_b] \
        [mos XBIASN sky130_fd_pr__nfet_01v8 $bias_width $bias_length {vcn} {VSS vcn}] \
        [mos XSTAGE sky130_fd_pr__nfet_01v8 $stage_width $stage_length {first first} {VSS VOUT VSS}]]]]

    # Mirror and its cascodes, the second stage's load
    row [list [list VDD own [list \
        [interleaved_pair XMIRROR sky130_fd_pr__pfet_01v8 $mirror_width $mirror_length $mirror_fingers mirror mirror top_a top_b VDD] \
        {*}[side_by_side XCASP sky130_fd_pr__pfet_01v8 $cascode_width $cascode_length vcp vcp mirror first top_a top_b] \
        [mos XBIASP sky130_fd_pr__pfet_01v8 $bias_width $bias_length {vcp} {VDD vcp}] \
        [mos XBIASNP sky130_fd_pr__pfet_01v8 $bias_width $bias_length {VBP} {VDD vcn}] \
        [interleaved_pair XLOAD sky130_fd_pr__pfet_01v8 $load_width $load_length $load_fingers VBP VBP VOUT VOUT VDD]]] \
        [list VSS own [list \
            [mos XBIASPN sky130_fd_pr__nfet_01v8_lvt $bias_width $bias_length {VBN} {VSS vcp}] \
            [dict create name XZERO model sky130_fd_pr__res_high_po_0p35 w 0.35 l $zero_length top zero bottom first]]]]
    lappend side_caps [list XMILLER $miller_side zero VOUT]

    trim_rows fold_a fold_b
}
