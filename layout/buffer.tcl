# Hold buffer rows

# device sizes from cells/buffer.sch (model, total width, length, fingers), one entry for each matched pair
# Each finger must stay in the model bin of the schematic's width, since the kit's models are binned by
# finger width, and a narrower bin moved the folding nodes by 40 mV.
set sizes {
    MINP   {pfet_01v8_lvt 74 1 8}
    MTAIL  {pfet_01v8 50 1 4}
    MMAINP {nfet_01v8_lvt 1.4 15 1}
    MCASP  {nfet_01v8_lvt 20 1 1}
    MPCP   {pfet_01v8_lvt 8 0.5 1}
    MMIRP  {pfet_01v8_lvt 2 2.5 1}
    MGNS   {pfet_01v8 7.5 1 1}
    MGN1   {nfet_01v8_lvt 1 1 1}
    MGN2   {nfet_01v8_lvt 1 14 1}
    MGPS   {nfet_01v8_lvt 1 20 1}
    MGP1   {pfet_01v8_lvt 1 1 1}
    MGP2   {pfet_01v8_lvt 1 20 1}
    MLOAD  {pfet_01v8 300 1 16}
    MSTAGE {nfet_01v8_lvt 10 1 1}
    MU     {nfet_01v8_lvt 27 0.15 1}
    MPS    {pfet_01v8 0.42 0.15 1}
    MPV    {pfet_01v8_lvt 0.42 2 1}
    MIP    {pfet_01v8 0.42 0.15 1}
    MIN    {nfet_01v8 0.42 0.15 1}
    MONP   {pfet_01v8 10 1 1}
    MONU   {nfet_01v8_lvt 1 8 1}
    MONL   {nfet_01v8 2 2 1}
}

# zero resistor length, Miller capacitor side
set zero_length 2
set miller_side 25

# trim stack and its twin (cells/trim_stack.sch): units in each stack, switchable units, twin units on von
set stack_units 260
set switch_units 63
set twin_on_units 32
set end_dummies 2
set trim_pieces 4

# Model, finger width, length and fingers of a device in the table
proc size_of {device} {
    global sizes
    lassign [dict get $sizes $device] model width length fingers
    return [list sky130_fd_pr__$model [expr {double($width) / $fingers}] $length $fingers]
}

# One device of several fingers with alternating source and drain columns
proc fingered {name device gate drain source} {
    lassign [size_of $device] model w l fingers
    set columns [list $source]
    for {set finger 0} {$finger < $fingers} {incr finger} {
        lappend columns [expr {$finger % 2 ? $source : $drain}]
    }
    return [mos $name $model $w $l [lrepeat $fingers $gate] $columns]
}

# Gate of unit k in either stack
proc unit_gate {stack k} {
    global switch_units twin_on_units
    if {$stack eq "trim"} {
        return [expr {$k < $switch_units ? "gate$k" : "VBN"}]
    }
    return [expr {$k < $twin_on_units ? "von" : "VBN"}]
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
    global end_dummies
    lassign [size_of MU] model unit_width unit_length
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
    return [mos $name $model $unit_width $unit_length $gates $columns \
        tie_left $end_dummies tie_right $end_dummies tie_left_side $left_side tie_right_side $right_side]
}

# Gate switches and local inverters of the switchable units whose contacts face one channel.
# The inverters are turned over, so that each unit's select line stays in the far channel.
proc switch_groups {prefix units flip} {
    set pull_up {}
    set pull_down {}
    foreach k $units {
        lappend pull_up \
            [switch_device ${prefix}P$k MPS "TRIM_B\[$k\]" [list von gate$k] $flip] \
            [switch_device ${prefix}V$k MPV sel$k [list VBN gate$k] $flip] \
            [switch_device ${prefix}I$k MIP "TRIM_B\[$k\]" [list VDD sel$k] [expr {!$flip}]]
        lappend pull_down [switch_device ${prefix}N$k MIN "TRIM_B\[$k\]" [list VSS sel$k] [expr {!$flip}]]
    }
    return [list [list VDD shared $pull_up] [list VSS shared $pull_down]]
}

proc switch_device {name device gate columns flip} {
    lassign [size_of $device] model w l
    return [mos $name $model $w $l $gate $columns flip $flip]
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

# Two devices with a common source, interleaved ABBA, with a shorted dummy at each end.
# Four fingers or more each go in pairs around their drains, with the source at both ends.
# Fewer fingers go one by one, drain A at both ends, and a single finger each as A and B around the source.
proc interleaved_pair {name device gate_a gate_b drain_a drain_b source} {
    lassign [size_of $device] model w l fingers
    if {$fingers % 4 == 0} {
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
    } elseif {$fingers == 1} {
        set gates [list $drain_a $gate_a $gate_b $drain_b]
        set columns [list $drain_a $drain_a $source $drain_b $drain_b]
    } elseif {$fingers % 2 == 0} {
        set gates [list $drain_a]
        set columns [list $drain_a $drain_a]
        for {set finger 0} {$finger < 2 * $fingers} {incr finger} {
            lappend gates [expr {($finger % 4 == 0 || $finger % 4 == 3) ? $gate_a : $gate_b}]
            lappend columns [expr {$finger % 2 == 0 ? $source : ($finger % 4 == 1 ? $drain_b : $drain_a)}]
        }
        lappend gates $drain_a
        lappend columns $drain_a
    } else {
        error "$name: a matched pair needs one finger each or an even number"
    }
    return [mos $name $model $w $l $gates $columns]
}

# Two devices side by side, each with its own source
proc side_by_side {name device gate_a gate_b drain_a drain_b source_a source_b} {
    return [list \
        [fingered ${name}A $device $gate_a $drain_a $source_a] \
        [fingered ${name}B $device $gate_b $drain_b $source_b]]
}

proc buffer_rows {} {
    global zero_length miller_side side_caps

    # Input pair in its own well, and its tail
    row [list \
        [list VNW own [list [interleaved_pair XPAIR MINP H INN fold_p fold_n tail]]] \
        [list VDD own [list [fingered XTAIL MTAIL VBP tail VDD]]]]

    # Main sinks, cascodes, cascode bias and the second stage
    row [list [list VSS own [list \
        [interleaved_pair XSINK MMAINP VBN VBN fold_p fold_n VSS] \
        {*}[side_by_side XCASN MCASP VCN VCN first mirror fold_p fold_n] \
        [fingered XGN1 MGN1 VCN VCN vcn_low] \
        [fingered XGN2 MGN2 VCN vcn_low VSS] \
        [fingered XGPS MGPS VBN VCP VSS] \
        [fingered XONU MONU von von von_low] \
        [fingered XONL MONL von_low von_low VSS] \
        [fingered XSTAGE MSTAGE first VOUT VSS]]]]

    # Mirror and its cascodes, cascode bias, the second stage's load and the zero resistor
    row [list [list VDD own [list \
        [interleaved_pair XMIRROR MMIRP mirror mirror top_p top_n VDD] \
        {*}[side_by_side XCASP MPCP VCP VCP first mirror top_p top_n] \
        [fingered XGNS MGNS VBP VCN VDD] \
        [fingered XGP1 MGP1 VCP VCP vcp_high] \
        [fingered XGP2 MGP2 VCP vcp_high VDD] \
        [fingered XONP MONP VBP von VDD] \
        [fingered XLOAD MLOAD VBP VOUT VDD]]] \
        [list VSS own [list \
            [dict create name XZERO model sky130_fd_pr__res_high_po_0p35 w 0.35 l $zero_length top zero bottom first]]]]
    lappend side_caps [list XMILLER $miller_side zero VOUT]

    trim_rows fold_p fold_n
}
