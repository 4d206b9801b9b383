# spuhold core and bias layout

# sampling switch and boost network (cells/sampler.sch)
set switch_width 2.5
set boost_cap_side 15.5

# hold capacitor (cells/holdcap.sch)
set hold_cap_side 15.6
set bottom_switch_width 1

# wiring pitches in um
set track_pitch 0.8
set track_width 0.34
set spine_pitch 1.0
set spine_width 0.4
set device_gap 1.5
set group_gap 2.5
set shared_gap 0.3
set shared_ring_margin 0.5
set channel_margin 0.6

set here [file normalize [file dirname [info script]]]
set out [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
set parts [expr {[info exists env(LAYOUT_PARTS)] ? $env(LAYOUT_PARTS) : "sampler hold buffer"}]
file mkdir $out
cd $out
file delete {*}[glob -nocomplain *.mag *.gds]
load scratch_area
source [file join $here buffer.tcl]
source [file join $here bias.tcl]

# Basic drawing

proc on_grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [on_grid [expr {min($x1, $x2)}]]um [on_grid [expr {min($y1, $y2)}]]um \
        [on_grid [expr {max($x1, $x2)}]]um [on_grid [expr {max($y1, $y2)}]]um
    paint $layer
}

proc centred_box {x y width height} {
    box [on_grid [expr {$x - $width / 2.0}]]um [on_grid [expr {$y - $height / 2.0}]]um \
        [on_grid [expr {$x + $width / 2.0}]]um [on_grid [expr {$y + $height / 2.0}]]um
}

proc via {level x y} {
    set size [dict get {1 0.26 2 0.28 3 0.32} $level]
    centred_box $x $y $size $size
    sky130::via${level}_draw
}

# A first via whose metals both extend along the stub, for columns at the tightest pitch
proc column_via {x y} {
    centred_box $x $y 0.26 0.36
    paint metal1
    paint metal2
    centred_box $x $y 0.26 0.26
    paint via1
}

proc port_label {net layer x y} {
    centred_box $x $y 0.2 0.2
    label $net c $layer
    port make
}

# Kit cells and their terminals

# Read a generated cell back from its .mag file: rectangles by layer, in um.
proc read_mag {name} {
    set layers {}
    set layer ""
    set file [open $name.mag]
    foreach line [split [read $file] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} {
            continue
        }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend layers $layer [list [expr {$x1 * 0.005}] [expr {$y1 * 0.005}] \
                [expr {$x2 * 0.005}] [expr {$y2 * 0.005}]]
        }
    }
    close $file
    return $layers
}

# Generate a kit device once per parameter set, and find its columns, gate contacts and ring.
proc kit_cell {model params} {
    global cells
    set key [list $model {*}$params]
    if {[dict exists $cells $key]} {
        return [dict get $cells $key]
    }
    box 0 0 0 0
    magic::gencell sky130::$model scratch {*}$params
    set name [instance list celldef scratch]
    select cell scratch
    delete
    writeall force $name
    set layers [read_mag $name]

    set xmin 1e9; set ymin 1e9; set xmax -1e9; set ymax -1e9
    dict for {layer boxes} $layers {
        if {$layer eq "checkpaint"} continue
        foreach b $boxes {
            lassign $b x1 y1 x2 y2
            set xmin [expr {min($xmin, $x1)}]; set ymin [expr {min($ymin, $y1)}]
            set xmax [expr {max($xmax, $x2)}]; set ymax [expr {max($ymax, $y2)}]
        }
    }
    set geometry [dict create name $name extent [list $xmin $ymin $xmax $ymax] layers $layers]

    if {[string match *fet* $model]} {
        set columns {}
        set pads {}
        foreach layer {ndiffc pdiffc} {
            if {![dict exists $layers $layer]} continue
            foreach b [dict get $layers $layer] {
                lassign $b x1 y1 x2 y2
                lappend columns [list [expr {($x1 + $x2) / 2.0}] $y1 $y2]
            }
        }
        foreach b [dict get $layers polycont] {
            lassign $b x1 y1 x2 y2
            lappend pads [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}] $y1 $y2]
        }
        set columns [lsort -real -index 0 $columns]
        set gates {}
        for {set i 0} {$i < [llength $columns] - 1} {incr i} {
            set x [expr {([lindex $columns $i 0] + [lindex $columns [expr {$i + 1}] 0]) / 2.0}]
            set found {}
            foreach pad $pads {
                if {abs([lindex $pad 0] - $x) < 0.1} {
                    lappend found $pad
                }
            }
            lappend gates [lindex [lsort -real -index 1 -decreasing $found] 0]
        }
        dict set geometry columns $columns
        dict set geometry gates $gates
    }
    set ring {}
    foreach layer {psubdiffcont nsubdiffcont} {
        if {[dict exists $layers $layer]} {
            foreach b [dict get $layers $layer] {
                lassign $b x1 y1 x2 y2
                if {$y2 - $y1 > $x2 - $x1 && ($ring eq "" || $x1 < [lindex $ring 0])} {
                    set ring $b
                }
            }
        }
    }
    dict set geometry ring $ring
    dict set cells $key $geometry
    return $geometry
}

proc place {name cell x y {orient 0}} {
    box [on_grid $x]um [on_grid $y]um [on_grid $x]um [on_grid $y]um
    getcell $cell $orient child 0 0
    identify $name
}

# Rows of devices

# A device is a dict: name, model, w, l, gates (one net a finger), columns ("-" where a column is not wired),
# and optionally flip (gate contacts below), tie_left and tie_right (dummy fingers tied to the end column).
# A resistor has name, model, w, l, top and bottom. A group of devices shares a bulk net and either
# gives each device its own guard ring or draws one ring around all of them.
proc device_cell {spec ring} {
    set model [dict get $spec model]
    if {[string match *res* $model]} {
        return [kit_cell $model [list w [dict get $spec w] l [dict get $spec l] guard 1]]
    }
    set flip [expr {[dict exists $spec flip] && [dict get $spec flip]}]
    set params [list w [dict get $spec w] l [dict get $spec l] nf [llength [dict get $spec gates]] \
        guard [expr {$ring eq "own"}] topc [expr {!$flip}] botc $flip]
    return [kit_cell $model $params]
}

# Terminals of a device at the origin: {net side x y kind}, where y is where the stub's via sits.
proc device_terminals {spec geometry ring bulk} {
    set name [dict get $spec name]
    set terminals {}
    if {[string match *res* [dict get $spec model]]} {
        set contacts [lsort -real -index 1 [dict get $geometry layers viali]]
        lassign [lindex $contacts 0] x1 y1 x2 y2
        lappend terminals [list [dict get $spec bottom] bottom [expr {($x1 + $x2) / 2.0}] [expr {$y1 + 0.2}] column]
        lassign [lindex $contacts end] x1 y1 x2 y2
        lappend terminals [list [dict get $spec top] top [expr {($x1 + $x2) / 2.0}] [expr {$y2 - 0.2}] column]
    } else {
        set columns [dict get $geometry columns]
        set first [lindex $columns 0]
        set middle [expr {([lindex $first 1] + [lindex $first 2]) / 2.0}]
        set left [expr {[dict exists $spec tie_left] ? [dict get $spec tie_left] : 0}]
        set right [expr {[dict exists $spec tie_right] ? [dict get $spec tie_right] : 0}]
        set fingers [llength [dict get $spec gates]]
        set sides {}
        set index 0
        foreach net [dict get $spec gates] pad [dict get $geometry gates] {
            lassign $pad x y
            set side [expr {$y > $middle ? "top" : "bottom"}]
            lappend sides $side
            if {$index >= $left && $index < $fingers - $right} {
                lappend terminals [list $net $side $x $y gate]
            }
            incr index
        }
        set column_side [expr {"top" in $sides ? "bottom" : "top"}]
        set index 0
        foreach net [dict get $spec columns] column $columns {
            lassign $column x y1 y2
            if {$left && $index == 0} {
                lappend terminals [list $net [dict get $spec tie_left_side] $x $middle tie]
            } elseif {$right && $index == $fingers} {
                lappend terminals [list $net [dict get $spec tie_right_side] $x $middle tie]
            } elseif {$net ne "-" && ($index > $left && $index < $fingers - $right || $index == $left && !$left || $index == $fingers - $right && !$right)} {
                if {"bottom" in $sides && "top" in $sides} {
                    error "$name: gate contacts lie on both sides, so column $index can't be wired"
                }
                lappend terminals [list $net $column_side $x $middle column]
            }
            incr index
        }
    }
    if {$ring eq "own"} {
        lassign [dict get $geometry ring] x1 y1 x2 y2
        lappend terminals [list $bulk bottom [expr {($x1 + $x2) / 2.0}] [expr {$y1 + 0.35}] ring]
    }
    return $terminals
}

# Dummy fingers at a chain's ends are joined to the end column by one block of first metal.
proc draw_ties {spec geometry dx dy} {
    if {![dict exists $spec tie_left] && ![dict exists $spec tie_right]} {
        return
    }
    set columns [dict get $geometry columns]
    set pads [dict get $geometry gates]
    set fingers [llength [dict get $spec gates]]
    foreach {key from to} [list tie_left 0 [expr {[dict exists $spec tie_left] ? [dict get $spec tie_left] : 0}] \
                               tie_right [expr {$fingers - ([dict exists $spec tie_right] ? [dict get $spec tie_right] : 0)}] $fingers] {
        if {![dict exists $spec $key] || $from == $to} continue
        lassign [lindex $columns $from] x1 y1 y2
        set x2 [lindex $columns $to 0]
        rect metal1 [expr {$dx + min($x1, $x2) - 0.115}] [expr {$dy + $y1 - 0.06}] [expr {$dx + max($x1, $x2) + 0.115}] [expr {$dy + $y2 + 0.06}]
        for {set finger $from} {$finger < $to} {incr finger} {
            lassign [lindex $pads $finger] px py
            set edge [expr {$py > ($y1 + $y2) / 2.0 ? $y2 : $y1}]
            rect metal1 [expr {$dx + $px - 0.24}] [expr {$dy + $py}] [expr {$dx + $px + 0.24}] [expr {$dy + $edge}]
        }
    }
}

# Draw the contacts of one terminal and return the stub's start.
proc terminal_contacts {terminal dx dy geometry} {
    lassign $terminal net side x y kind
    set x [expr {$x + $dx}]
    set y [expr {$y + $dy}]
    switch $kind {
        gate {
            set shift [expr {$side eq "top" ? 0.08 : -0.08}]
            rect metal1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$y + $shift}]
            set y [expr {$y + $shift}]
            via 1 $x $y
        }
        column - tie {
            column_via $x $y
        }
        ring {
            lassign [dict get $geometry ring] x1 y1 x2 y2
            box [on_grid [expr {$x1 + $dx}]]um [on_grid [expr {$y1 + $dy + 0.2}]]um \
                [on_grid [expr {$x2 + $dx}]]um [on_grid [expr {$y2 + $dy - 0.2}]]um
            sky130::mcon_draw
            via 1 $x $y
        }
    }
    return [list $x $y]
}

# A shared ring around a group: an n-well with its taps, or substrate taps, joined at the left side.
proc group_ring {kind x1 y1 x2 y2} {
    box [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    if {$kind eq "n"} {
        sky130::nwell_draw
    } else {
        sky130::subconn_guard_draw
    }
    box [on_grid [expr {$x1 - 0.085}]]um [on_grid [expr {$y1 + 0.4}]]um [on_grid [expr {$x1 + 0.085}]]um [on_grid [expr {$y2 - 0.4}]]um
    sky130::mcon_draw
    via 1 $x1 [expr {$y1 + 0.55}]
    return [list $x1 [expr {$y1 + 0.55}]]
}

# Nets and rows are collected first, then channels and spines are sized, then everything is drawn.
set cells {}
set rows {}
set side_caps {}
set top_cell spuhold_core
set ports {VDD VSS VIN H VOUT INN TRK TRK_B BOT VBP VBN VNW}
for {set bit 62} {$bit >= 0} {incr bit -1} {
    lappend ports "TRIM_B\[$bit\]"
}

proc row {groups} {
    global rows
    lappend rows $groups
}

proc mos {name model w l gates columns args} {
    return [dict create name $name model $model w $w l $l gates $gates columns $columns {*}$args]
}

# Sampler and bottom-plate switch
if {"sampler" in $parts} {
    row [list \
        [list VSS own [list \
            [mos MS sky130_fd_pr__nfet_01v8 $switch_width 0.15 {G} {VIN H}] \
            [mos MN2 sky130_fd_pr__nfet_01v8 1 0.15 {G} {VIN CBN}] \
            [mos MN1 sky130_fd_pr__nfet_01v8 1 0.15 {TRK_B} {VSS CBN}] \
            [mos MN3 sky130_fd_pr__nfet_01v8 1 0.15 {TRK} {NP CBN}] \
            [mos MN4 sky130_fd_pr__nfet_01v8 2 0.15 {VDD} {G X}] \
            [mos MN5 sky130_fd_pr__nfet_01v8 2 0.15 {TRK_B} {X VSS}] \
            [mos MB sky130_fd_pr__nfet_01v8 $bottom_switch_width 0.15 {BOT} {B VSS}]]] \
        [list CBP own [list \
            [mos MP1 sky130_fd_pr__pfet_01v8 1 0.15 {G} {VDD CBP}] \
            [mos MP2 sky130_fd_pr__pfet_01v8 0.42 0.15 {NP} {G CBP}] \
            [mos MP3 sky130_fd_pr__pfet_01v8 0.42 0.15 {G} {NP CBP}]]]]
    lappend side_caps [list CB $boost_cap_side CBP CBN]
}

if {"buffer" in $parts} {
    buffer_rows
}

# The bias block is a cell of its own
if {"bias" in $parts} {
    set top_cell bias
    set ports {VDD VSS IBIAS VBP VBN VNW}
    bias_rows
}

# Size every device and gather its terminals
set row_layouts {}
set row_extents {}
foreach groups $rows {
    set x 0
    set placed {}
    set terminals {}
    set rings {}
    set low 0
    set high 0
    foreach group $groups {
        lassign $group bulk ring devices
        set group_start $x
        set group_low 1e9
        set group_high -1e9
        if {$ring eq "shared"} {
            set x [expr {$x + $shared_ring_margin}]
        }
        foreach spec $devices {
            set geometry [device_cell $spec $ring]
            lassign [dict get $geometry extent] x1 y1 x2 y2
            set origin [expr {$x - $x1}]
            lappend placed [list [dict get $spec name] [dict get $geometry name] $origin $spec $geometry]
            foreach terminal [device_terminals $spec $geometry $ring $bulk] {
                lappend terminals [list {*}$terminal $origin $geometry]
            }
            set group_low [expr {min($group_low, $y1)}]
            set group_high [expr {max($group_high, $y2)}]
            set x [expr {$x + $x2 - $x1 + ($ring eq "own" ? $device_gap : $shared_gap)}]
        }
        if {$ring eq "shared"} {
            set x [expr {$x - $shared_gap + $shared_ring_margin}]
            set kind [expr {[string match *pfet* [dict get [lindex $devices 0] model]] ? "n" : "p"}]
            lappend rings [list $bulk $kind $group_start [expr {$group_low - $shared_ring_margin}] $x [expr {$group_high + $shared_ring_margin}]]
            lappend terminals [list $bulk bottom $group_start 0 shared 0 {}]
            set group_low [expr {$group_low - $shared_ring_margin - 0.6}]
            set group_high [expr {$group_high + $shared_ring_margin + 0.6}]
            set x [expr {$x + 0.6}]
        } else {
            set x [expr {$x - $device_gap}]
        }
        set low [expr {min($low, $group_low)}]
        set high [expr {max($high, $group_high)}]
        set x [expr {$x + $group_gap}]
    }
    lappend row_layouts [list $placed $terminals $rings]
    lappend row_extents [list $low $high [expr {$x - $group_gap}]]
}

# Align every row to the right, where the spines are, to keep the tracks short.
set right_edge 0
foreach extent $row_extents {
    set right_edge [expr {max($right_edge, [lindex $extent 2])}]
}
set shifted_layouts {}
set shifted_extents {}
foreach row_layout $row_layouts extent $row_extents {
    lassign $row_layout placed terminals rings
    lassign $extent low high width
    set shift [expr {$right_edge - $width}]
    set placed [lmap device $placed {lreplace $device 2 2 [expr {[lindex $device 2] + $shift}]}]
    set terminals [lmap terminal $terminals {lreplace $terminal 5 5 [expr {[lindex $terminal 5] + $shift}]}]
    set rings [lmap ring $rings {
        lassign $ring bulk kind x1 y1 x2 y2
        list $bulk $kind [expr {$x1 + $shift}] $y1 [expr {$x2 + $shift}] $y2
    }]
    lappend shifted_layouts [list $placed $terminals $rings]
    lappend shifted_extents [list $low $high $right_edge $shift]
}
set row_layouts $shifted_layouts
set row_extents $shifted_extents

# Tracks of each channel: channel k lies below row k, the last one above the top row.
proc channel_nets {below above} {
    set from_below {}
    set from_above {}
    set up_stubs {}
    set down_stubs {}
    foreach terminal $below {
        lassign $terminal net side x y kind origin
        if {$side eq "top"} {
            lappend from_below $net
            lappend up_stubs [list $net [expr {$x + $origin}]]
        }
    }
    foreach terminal $above {
        lassign $terminal net side x y kind origin
        if {$side eq "bottom"} {
            lappend from_above $net
            lappend down_stubs [list $net [expr {$x + $origin}]]
        }
    }
    set from_below [lsort -unique $from_below]
    set from_above [lsort -unique $from_above]

    # Order: the row below's own nets, shared nets, the row above's own nets.
    # The hold node sits next to its row between grounded shields, and VDD as far from it as the channel allows.
    set lower {}; set shared {}; set upper {}
    foreach net $from_below {
        if {$net in $from_above} { lappend shared $net } else { lappend lower $net }
    }
    foreach net $from_above {
        if {$net ni $from_below} { lappend upper $net }
    }
    set ordered {}
    if {"H" in $lower} {
        set lower [lsearch -all -inline -not -exact $lower H]
        set ordered [list {*}[lsort -command vdd_first $lower] VSS+ H VSS++]
    } else {
        set ordered [lsort -command vdd_first $lower]
    }
    # A net used from both sides gets a track on each side of the channel, joined beyond the stubs,
    # so that no stub from below has to cross a stub from above.
    lappend ordered {*}[lsort -command vdd_first $shared]
    foreach net [lsort -decreasing -command vdd_first $shared] {
        lappend ordered "$net^"
    }
    if {"H" in $upper} {
        set upper [lsearch -all -inline -not -exact $upper H]
        lappend ordered VSS+ H VSS++ {*}[lsort -decreasing -command vdd_first $upper]
    } else {
        lappend ordered {*}[lsort -decreasing -command vdd_first $upper]
    }
    return $ordered
}

proc vdd_first {a b} {
    return [expr {($b eq "VDD") - ($a eq "VDD")}]
}

set channels {}
set row_count [llength $rows]
for {set k 0} {$k <= $row_count} {incr k} {
    set below [expr {$k > 0 ? [lindex $row_layouts [expr {$k - 1}] 1] : {}}]
    set above [expr {$k < $row_count ? [lindex $row_layouts $k 1] : {}}]
    lappend channels [channel_nets $below $above]
}

# Stack rows and channels from the bottom
set y 0
set row_y {}
set channel_y {}
set channel_start {}
for {set k 0} {$k <= $row_count} {incr k} {
    set tracks [lindex $channels $k]
    set height [expr {[llength $tracks] * $track_pitch + 2 * $channel_margin}]
    lappend channel_start $y
    lappend channel_y [expr {$y + $channel_margin + $track_pitch / 2.0}]
    set y [expr {$y + $height}]
    if {$k < $row_count} {
        lassign [lindex $row_extents $k] low high
        lappend row_y [expr {$y - $low}]
        set y [expr {$y + $high - $low}]
    }
}
set top_y $y

proc track_y {channel net} {
    global channel_y channels track_pitch
    set index [lsearch -exact [lindex $channels $channel] $net]
    if {$index < 0} {
        error "no track for $net in channel $channel"
    }
    return [expr {[lindex $channel_y $channel] + $index * $track_pitch}]
}

# Nets that need a spine: ports, and nets found in more than one channel
set count {}
foreach tracks $channels {
    foreach net [lsort -unique [lmap track $tracks {string trimright $track ^}]] {
        dict incr count $net
    }
}
set spine_nets {}
dict for {net times} $count {
    if {$net in {H B VSS+ VSS++}} continue
    if {$times > 1} {
        lappend spine_nets $net
    }
}
if {[dict exists $count H] && "VSS" ni $spine_nets} {
    lappend spine_nets VSS
}
set spine_nets [lsort -command vdd_first -decreasing $spine_nets]
set spine_x {}
set x [expr {$right_edge + 2.0}]
foreach net $spine_nets {
    dict set spine_x $net $x
    set x [expr {$x + $spine_pitch}]
}

# Shield the hold node's spine with grounded spines on both sides.
if {[dict exists $count H]} {
    foreach net {VSS+ H VSS+} {
        dict lappend spine_x $net $x
        set x [expr {$x + $spine_pitch}]
    }
}
set cap_edge [expr {$x + 1.0}]

# Capacitors at the left side reach the first track of each of their nets, and stand left of every row
# that they face.
lappend channel_start $top_y
set side_tracks {}
set side_track_x {}
set side_places {}
foreach entry $side_caps {
    lassign $entry name side top bottom
    set ys {}
    foreach net [list $top $bottom] {
        for {set channel 0} {$channel <= $row_count} {incr channel} {
            if {$net in [lindex $channels $channel]} {
                dict set side_tracks $net [track_y $channel $net]
                lappend ys [track_y $channel $net]
                break
            }
        }
        if {![dict exists $side_tracks $net]} {
            error "$name: no track for $net"
        }
    }
    set centre_y [expr {([lindex $ys 0] + [lindex $ys 1]) / 2.0}]
    set low [expr {$centre_y - $side / 2.0 - 3.0}]
    set high [expr {$centre_y + $side / 2.0 + 3.0}]
    set left $right_edge
    for {set k 0} {$k < $row_count} {incr k} {
        if {[lindex $channel_start [expr {$k + 2}]] > $low && [lindex $channel_start $k] < $high} {
            set left [expr {min($left, [lindex $row_extents $k 3])}]
        }
    }
    set side_x [expr {$left - 9.0}]
    dict set side_track_x $top $side_x
    dict set side_track_x $bottom $side_x
    dict set side_places $name [list $side_x $centre_y]
}

# Draw

load $top_cell
box 0 0 0 0

# Place devices, their contacts and shared rings, and collect the stubs
set stubs {}
set row 0
foreach row_layout $row_layouts row_centre $row_y {
    lassign $row_layout placed terminals rings
    foreach device $placed {
        lassign $device name cell origin spec geometry
        place $name $cell $origin $row_centre
        draw_ties $spec $geometry $origin $row_centre
    }
    foreach terminal $terminals {
        lassign $terminal net side x y kind origin geometry
        if {$kind eq "shared"} continue
        lassign [terminal_contacts [lrange $terminal 0 4] $origin $row_centre $geometry] sx sy
        lappend stubs [list $net $side $sx $sy $row]
    }
    foreach ring $rings {
        lassign $ring bulk kind x1 y1 x2 y2
        lassign [group_ring $kind $x1 [expr {$row_centre + $y1}] $x2 [expr {$row_centre + $y2}]] sx sy
        lappend stubs [list $bulk bottom $sx $sy $row]
    }
    incr row
}

# Stubs down to the channel below, or up to the channel above
set track_ends {}
foreach stub $stubs {
    lassign $stub net side x y row
    set channel [expr {$side eq "top" ? $row + 1 : $row}]
    if {$side eq "bottom" && "$net^" in [lindex $channels $channel]} {
        set net "$net^"
    }
    set track [track_y $channel $net]
    rect metal2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $track
    via 2 $x $track
    dict lappend track_ends [list $channel $net] $x
}

# Grounded shields run beside the hold node over its whole track.
for {set channel 0} {$channel <= $row_count} {incr channel} {
    if {[dict exists $track_ends [list $channel H]]} {
        set hold [dict get $track_ends [list $channel H]]
        foreach shield {VSS+ VSS++} {
            dict set track_ends [list $channel $shield] [list [expr {[tcl::mathfunc::min {*}$hold] - 1.0}]]
        }
    }
}

# Tracks, running on to their spines, the side capacitors or the hold capacitor
set spine_reach {}
set hold_tracks {}
set labelled {}
set channel_right {}
dict for {key xs} $track_ends {
    set channel [lindex $key 0]
    set right [tcl::mathfunc::max {*}$xs]
    if {![dict exists $channel_right $channel] || [dict get $channel_right $channel] < $right} {
        dict set channel_right $channel $right
    }
}

# Join the two tracks of a net used from both sides where no spine does it
set jumpers {}
foreach key [dict keys $track_ends] {
    lassign $key channel track_name
    set net [string trimright $track_name ^]
    if {$track_name eq $net || [dict exists $spine_x $net]} continue
    set x [expr {[dict get $channel_right $channel] + 1.0 + 0.7 * [llength [dict filter $jumpers key "$channel *"]]}]
    dict set jumpers [list $channel $net] $x
    set lower [track_y $channel $net]
    set upper [track_y $channel $track_name]
    rect metal2 [expr {$x - 0.14}] $lower [expr {$x + 0.14}] $upper
    via 2 $x $lower
    via 2 $x $upper
    dict lappend track_ends [list $channel $net] $x
    dict lappend track_ends $key $x
}

foreach key [dict keys $track_ends] {
    lassign $key channel track_name
    set net [string trimright $track_name ^]
    set xs [dict get $track_ends $key]
    set track [track_y $channel $track_name]
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.5}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.5}]
    set sorted [lsort -real $xs]
    foreach a [lrange $sorted 0 end-1] b [lrange $sorted 1 end] {
        if {$b - $a < 0.8} {
            rect metal2 [expr {$a - 0.14}] [expr {$track - 0.19}] [expr {$b + 0.14}] [expr {$track + 0.19}]
        }
    }
    set reached {}
    if {$net in {VSS+ VSS++}} {
        lappend reached {*}[dict get $spine_x VSS+] [dict get $spine_x VSS]
        dict lappend spine_reach VSS+ $track
        dict lappend spine_reach VSS $track
    } elseif {[dict exists $spine_x $net]} {
        lappend reached {*}[dict get $spine_x $net]
        dict lappend spine_reach $net $track
    }
    foreach x $reached {
        set x2 [expr {max($x2, $x + 0.25)}]
        via 3 $x $track
    }
    if {[dict exists $side_tracks $net] && [dict get $side_tracks $net] == $track} {
        set x1 [expr {[dict get $side_track_x $net] + 5.0}]
    }
    if {$net eq "B"} {
        lappend hold_tracks $track
        set x2 [expr {$cap_edge + 1.0}]
    }
    rect metal3 $x1 [expr {$track - $track_width / 2}] $x2 [expr {$track + $track_width / 2}]
    if {$net in $ports && ![dict exists $spine_x $net] && ![dict exists $labelled $net]} {
        port_label $net metal3 [expr {$x2 - 0.3}] $track
        dict set labelled $net 1
    }
}

# Side capacitors: the top plate is reached over the top edge, the bottom plate through the kit's strap below.
# Parent metal must only touch the cell's plate edge, since metal over its contact fails Magic's rules.
set side_spans {}
foreach entry $side_caps {
    lassign $entry name side top bottom
    set top_track [dict get $side_tracks $top]
    set bottom_track [dict get $side_tracks $bottom]
    lassign [dict get $side_places $name] side_x centre_y
    # The kit's generator stops at a 30 um side, a limit that neither rule deck has, so a larger side raises it.
    set limit [expr {max(30.0, $side)}]
    set cap [kit_cell sky130_fd_pr__cap_mim_m3_1 [list w $side l $side wmax $limit lmax $limit]]
    lassign [dict get $cap extent] cx1 cy1 cx2 cy2
    lassign [lindex [dict get $cap layers mimcapcontact] 0] px1 py1 px2 py2
    set centre_x [expr {$side_x - $cx2 + 1.5}]
    foreach b [dict get $cap layers via3] {
        lassign $b x1 y1 x2 y2
        set strap_x [expr {$centre_x + ($x1 + $x2) / 2.0}]
        set strap_end [expr {$centre_y + $y1}]
    }
    set cap_top [expr {$centre_y + $cy2}]
    set cap_bottom [expr {$centre_y + $cy1}]
    foreach span $side_spans {
        if {$cap_bottom - 2.0 < [lindex $span 1] && $cap_top + 2.0 > [lindex $span 0]} {
            error "$name overlaps another side capacitor"
        }
    }
    lappend side_spans [list $cap_bottom $cap_top]
    place $name [dict get $cap name] $centre_x $centre_y

    set x [expr {$side_x + 5.5}]
    rect metal4 [expr {$strap_x - 0.24}] [expr {$strap_end + 0.02}] [expr {$strap_x + 0.24}] [expr {$cap_bottom - 1.2}]
    rect metal4 [expr {$strap_x - 0.24}] [expr {$cap_bottom - 0.6}] [expr {$x + 0.2}] [expr {$cap_bottom - 1.2}]
    rect metal4 [expr {$x - 0.2}] $bottom_track [expr {$x + 0.2}] [expr {$cap_bottom - 0.9}]
    via 3 $x $bottom_track

    set x [expr {$side_x + 7.0}]
    rect metal4 [expr {$centre_x - 0.3}] [expr {$centre_y + $py2}] [expr {$centre_x + 0.3}] [expr {$cap_top + 1.2}]
    rect metal4 [expr {$centre_x - 0.3}] [expr {$cap_top + 0.6}] [expr {$x + 0.2}] [expr {$cap_top + 1.2}]
    rect metal4 [expr {$x - 0.2}] $top_track [expr {$x + 0.2}] [expr {$cap_top + 0.9}]
    via 3 $x $top_track
}

# Hold capacitor: a square of four units, tops joined above, bottoms below
if {[llength $hold_tracks]} {
    set cap [kit_cell sky130_fd_pr__cap_mim_m3_1 [list w $hold_cap_side l $hold_cap_side nx 2 ny 2]]
    set metal4 [dict get $cap layers metal4]
    lassign [dict get $cap extent] cx1 cy1 cx2 cy2
    set hold_x [expr {$cap_edge - $cx1}]
    set hold_reach [dict get $spine_reach H]
    set hold_y [expr {max([lindex $hold_tracks 0] - $cy1 - 3.0, [tcl::mathfunc::max {*}$hold_reach] - $cy2 + 1.0)}]
    place CH [dict get $cap name] $hold_x $hold_y

    # Straps run vertically: two of the top plates and two of the bottom plates.
    set straps {}
    foreach b $metal4 {
        lassign $b x1 y1 x2 y2
        if {$y2 >= $cy2 - 0.05 && $x2 - $x1 < 1.0} {
            lappend straps [expr {($x1 + $x2) / 2.0}]
        }
    }
    set straps [lsort -real -unique $straps]
    if {[llength $straps] != 4} {
        error "expected four straps on the hold capacitor, found $straps"
    }
    lassign $straps top_left bottom_left top_right bottom_right
    set bar_low [expr {$hold_y + $cy2 + 0.35}]
    set bar_high [expr {$bar_low + 0.6}]
    foreach strap [list $top_left $top_right] {
        rect metal4 [expr {$hold_x + $strap - 0.26}] [expr {$hold_y + $cy2 - 0.1}] [expr {$hold_x + $strap + 0.26}] $bar_high
    }
    set hold_spine [dict get $spine_x H]
    rect metal4 [expr {$hold_spine - $spine_width / 2}] $bar_low [expr {$hold_x + $top_right + 0.26}] $bar_high
    dict lappend spine_reach H $bar_high

    set bar_high [expr {$hold_y + $cy1 - 0.35}]
    set bar_low [expr {$bar_high - 0.6}]
    foreach strap [list $bottom_left $bottom_right] {
        rect metal4 [expr {$hold_x + $strap - 0.26}] [expr {$hold_y + $cy1 + 0.1}] [expr {$hold_x + $strap + 0.26}] $bar_low
    }
    rect metal4 [expr {$hold_x + $bottom_left - 0.26}] $bar_low [expr {$hold_x + $bottom_right + 0.26}] $bar_high
    # Raise a B track that passes below the capacitor on third metal into the lower plates.
    foreach track $hold_tracks {
        if {$track > $hold_y - 1.0} {
            error "the B track passes above the lower plates of the hold capacitor"
        }
        if {$track < $hold_y + $cy1 + 1.5} {
            rect metal3 $cap_edge [expr {$track - $track_width / 2}] [expr {$cap_edge + 1.0}] [expr {$hold_y + $cy1 + 2.0}]
        }
    }
}

# Spines, each labelled where it is a port
set spine_top [expr {$top_y + 1.0}]
dict for {net xs} $spine_x {
    if {![dict exists $spine_reach $net]} continue
    set ys [dict get $spine_reach $net]
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.25}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.25}]
    if {$net in $ports && $net ne "H"} {
        set y2 [expr {max($y2, $spine_top)}]
    }
    foreach x $xs {
        rect metal4 [expr {$x - $spine_width / 2}] $y1 [expr {$x + $spine_width / 2}] $y2
    }
    if {$net in $ports} {
        port_label $net metal4 [lindex $xs 0] [expr {$y2 - 0.3}]
    }
}

# Save the cell and write GDS
select top cell
save $top_cell
gds write $top_cell.gds
puts "layout: $top_cell drawn, [llength $stubs] terminals wired"
quit -noprompt
