# Bias block rows

# VBN diode (cells/bias.sch): units in series, drawn in two halves, tied dummies at each end of a half,
# unit width and length as the trim units', fingers of 12.5 um in MP1 and MP3
set diode_units 88
set diode_dummies 2
set diode_unit {27 0.15}
set vbp_fingers 4
set vbn_source_fingers 14

# One half of the VBN diode, from its top node down to its bottom node
proc diode_half {name top bottom units left_side right_side} {
    global diode_dummies diode_unit
    lassign $diode_unit unit_width unit_length
    set gates [concat [lrepeat $diode_dummies $top] [lrepeat $units VBN] [lrepeat $diode_dummies $bottom]]
    set columns [concat [lrepeat [expr {$diode_dummies + 1}] $top] [lrepeat [expr {$units - 1}] -] \
        [lrepeat [expr {$diode_dummies + 1}] $bottom]]
    return [mos $name sky130_fd_pr__nfet_01v8_lvt $unit_width $unit_length $gates $columns \
        tie_left $diode_dummies tie_right $diode_dummies tie_left_side $left_side tie_right_side $right_side]
}

# Fingers of one gate net, sources at both ends
proc fingers {name model w l fingers gate drain source} {
    set columns [list $source]
    for {set finger 0} {$finger < $fingers} {incr finger} {
        lappend columns [expr {$finger % 2 ? $source : $drain}]
    }
    return [mos $name $model $w $l [lrepeat $fingers $gate] $columns]
}

# MP1 and MP3 interleaved around their drains, two fingers a drain, MP1's drains placed symmetrically
# among MP3's (B A B B B A B for 4 and 10 fingers), so that both share a centroid
proc vbp_mirror {} {
    global vbp_fingers vbn_source_fingers
    set a_drains [expr {$vbp_fingers / 2}]
    set b_drains [expr {$vbn_source_fingers / 2}]
    set outer [expr {$b_drains / 4}]
    set middle [expr {$b_drains - 2 * $outer}]
    if {$a_drains != 2} {
        error "vbp_mirror: MP1 must have four fingers"
    }
    set drains [concat [lrepeat $outer VBN] VBP [lrepeat $middle VBN] VBP [lrepeat $outer VBN]]
    set columns {VDD VDD}
    foreach drain $drains {
        lappend columns $drain VDD
    }
    lappend columns VDD
    set fingers [expr {2 * [llength $drains]}]
    return [mos XMP sky130_fd_pr__pfet_01v8 12.5 1 [concat VDD [lrepeat $fingers VBP] VDD] $columns \
        tie_left 1 tie_right 1 tie_left_side bottom tie_right_side bottom]
}

proc bias_rows {} {
    global diode_units

    # VBN diode and its decoupling
    set half [expr {$diode_units / 2}]
    row [list [list VSS own [list \
        [diode_half XDA VBN vbn_half $half top bottom] \
        [diode_half XDB vbn_half VSS $half bottom bottom] \
        [fingers XMCB sky130_fd_pr__nfet_01v8 15 10 2 VBN VSS VSS]]]]

    # Reference mirror, vref, the VNW decoupling and the VNW follower in its own well
    row [list \
        [list VSS own [list \
            [mos XMN sky130_fd_pr__nfet_01v8 5 2 {IBIAS IBIAS IBIAS VBP} {IBIAS IBIAS VSS VBP VBP} \
                tie_left 1 tie_right 1 tie_left_side bottom tie_right_side bottom] \
            [mos XMNR1 sky130_fd_pr__nfet_01v8_lvt 1 1 {vref} {vref vref_low}] \
            [mos XMNR2 sky130_fd_pr__nfet_01v8_lvt 1 6 {vref} {vref_low VSS}] \
            [fingers XMC1 sky130_fd_pr__nfet_01v8 20 16 3 VNW VSS VSS]]] \
        [list VNW own [list [fingers XMF sky130_fd_pr__pfet_01v8_lvt 15 1 2 vref VSS VNW]]]]

    # PMOS sources on VBP
    row [list [list VDD own [list \
        [mos XMPR sky130_fd_pr__pfet_01v8 7.5 1 {VBP} {VDD vref}] \
        [vbp_mirror] \
        [fingers XMP2 sky130_fd_pr__pfet_01v8 15 4 8 VBP VNW VDD]]]]
}
