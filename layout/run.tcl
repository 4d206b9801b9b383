# Drawn cells flow: draw, DRC, LVS, extraction and picture

set out build/layout
set rcfile [file join $env(PDK_ROOT) sky130A/libs.tech/magic/sky130A.magicrc]
set failed {}
set steps [expr {$argc ? $argv : {draw drc lvs extraction picture calibration}}]

proc step {name script} {
    set start [clock milliseconds]
    puts "layout flow: $name"
    set result [uplevel 1 $script]
    puts [format "layout flow: %s done in %.1f s" $name [expr {([clock milliseconds] - $start) / 1000.0}]]
    return $result
}

proc magic_script {script log {dir ""}} {
    global rcfile out
    set path [file join [expr {$dir eq "" ? $out : $dir}] $log]
    catch {exec magic -dnull -noconsole -rcfile $rcfile $script < /dev/null > $path 2>@1}
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

proc count {name {dir ""}} {
    global out
    set path [file join [expr {$dir eq "" ? $out : $dir}] $name.count]
    if {![file exists $path]} {
        return -1
    }
    set file [open $path]
    set value [string trim [read $file]]
    close $file
    return $value
}

# The bias block is drawn in a folder of its own, since each drawing clears its folder of kit cells.
set bias_out [file join $out bias]
set bias_env {LAYOUT_CELL bias LAYOUT_PARTS bias LAYOUT_DIR build/layout/bias LAYOUT_SCHEMATIC build/layout/bias/bias.schematic.spice}

# Run a script with the bias block's settings
proc with_bias {script} {
    global env bias_env
    set saved [array get env LAYOUT_*]
    array set env $bias_env
    set code [catch {uplevel 1 $script} result]
    array unset env LAYOUT_*
    array set env $saved
    return -code $code $result
}

file mkdir $out $bias_out
file delete {*}[glob -nocomplain [file join $out *.count] [file join $bias_out *.count]]

# Stop the flow unless Magic reports the cell drawn
proc check_drawn {text cell dir} {
    if {![regexp "layout: $cell drawn\[^\n\]*" $text line]} {
        puts "layout flow: drawing failed, see $dir/draw.log"
        regexp {Error[^\n]*} $text line
        puts "    $line"
        exit 1
    }
    puts "    $line"
}

# Draw the core and write its schematic
if {"draw" in $steps} {
step draw {
    check_drawn [magic_script layout/core.tcl draw.log] spuhold_core $out
    exec tclsh layout/schematic.tcl >@stdout 2>@1
}
step "draw bias" {
    check_drawn [with_bias {magic_script layout/core.tcl draw.log $bias_out}] bias $bias_out
    with_bias {exec tclsh layout/schematic.tcl >@stdout 2>@1}
}
}

# Check the rules with Magic and with KLayout
if {"drc" in $steps} {
step "magic drc" {
    magic_script layout/drc.tcl magic_drc.log
    puts "    magic drc errors = [count magic_drc]"
    if {[count magic_drc] != 0} { lappend failed "magic drc" }
}
step "klayout drc" {
    if {[catch {exec tclsh layout/klayout_drc.tcl >@stdout 2>@1}] || [count klayout_drc] != 0} {
        lappend failed "klayout drc"
    }
}
step "bias magic drc" {
    with_bias {magic_script layout/drc.tcl magic_drc.log $bias_out}
    puts "    magic drc errors = [count magic_drc $bias_out]"
    if {[count magic_drc $bias_out] != 0} { lappend failed "bias magic drc" }
}
step "bias klayout drc" {
    if {[with_bias {catch {exec tclsh layout/klayout_drc.tcl >@stdout 2>@1}}] || [count klayout_drc $bias_out] != 0} {
        lappend failed "bias klayout drc"
    }
}
}

# Compare with the schematic
if {"lvs" in $steps} {
step lvs {
    if {[catch {exec tclsh layout/lvs.tcl >@stdout 2>@1}]} {
        lappend failed lvs
    }
}
step "bias lvs" {
    if {[with_bias {catch {exec tclsh layout/lvs.tcl >@stdout 2>@1}}]} {
        lappend failed "bias lvs"
    }
}
}

# Extract capacitance for simulation
if {"extraction" in $steps} {
step extraction {
    if {[catch {exec signoff extract signoff/core.toml spuhold_core >@stdout 2>@1}]} {
        lappend failed extraction
    } else {
        set file [open build/extracted/spuhold_core.spice]
        set hold_to_supply 0.0
        foreach line [split [read $file] "\n"] {
            if {[regexp {^C\S* (\S+) (\S+) (\S+)} $line -> a b value] && [lsort [list $a $b]] eq {H VDD}} {
                set hold_to_supply [expr {$hold_to_supply + $value}]
            }
        }
        close $file
        puts [format "    hold node to VDD = %.3f fF" [expr {$hold_to_supply * 1e15}]]
    }
}
step "bias extraction" {
    if {[catch {exec signoff extract signoff/core.toml bias >@stdout 2>@1}]} {
        lappend failed "bias extraction"
    }
}
}

# Picture for the datasheet
if {"picture" in $steps} {
step picture {
    if {[catch {exec $env(PYTHON_EXE) layout/plot_core.py $out/spuhold_core.gds doc/core_layout.png >@stdout 2>@1}]} {
        lappend failed picture
    }
    if {[catch {exec $env(PYTHON_EXE) layout/plot_core.py $bias_out/bias.gds doc/bias_layout.png 600 >@stdout 2>@1}]} {
        lappend failed "bias picture"
    }
}
}

# Calibrate the macro at tt, which signoff simulates with the extracted core
if {"calibration" in $steps} {
step calibration {
    if {[catch {exec make cal >@stdout 2>@1}]} {
        lappend failed calibration
    }
}
}

if {[llength $failed]} {
    puts "layout flow: failed: [join $failed {, }]"
    exit 1
}
puts "layout flow: passed"
