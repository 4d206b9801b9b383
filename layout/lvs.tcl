# Netgen LVS of a drawn cell

set out [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
set cell [expr {[info exists env(LAYOUT_CELL)] ? $env(LAYOUT_CELL) : "spuhold_core"}]
set setup [file join $env(PDK_ROOT) sky130A/libs.tech/netgen/sky130A_setup.tcl]
set rcfile [file join $env(PDK_ROOT) sky130A/libs.tech/magic/sky130A.magicrc]

proc read_text {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

set schematic [expr {[info exists env(LAYOUT_SCHEMATIC)] ? $env(LAYOUT_SCHEMATIC) : [file join $out $cell.schematic.spice]}]

# Extract the layout
exec magic -dnull -noconsole -rcfile $rcfile [file normalize layout/extract.tcl] > [file join $out extract.log] 2>@1
if {![file exists [file join $out $cell.lvs.spice]]} {
    puts "lvs: extraction failed, see [file join $out extract.log]"
    exit 1
}

# Drop dummies whose drain, gate and source are one net, as the sign-off comparison does
set layout [file join $out $cell.lvs.spice]
set kept {}
set dropped 0
foreach line [split [read_text $layout] "\n"] {
    if {[regexp {^X\S+ (\S+) (\S+) (\S+) \S+ sky130_fd_pr__[np]fet} $line -> drain gate source] && $drain eq $gate && $gate eq $source} {
        incr dropped
        continue
    }
    lappend kept $line
}
set file [open $layout w]
puts $file [join $kept "\n"]
close $file
puts "lvs: $dropped dummies dropped from the layout"

# Compare
set report [file join $out lvs.report]
file delete $report
catch {exec netgen -batch lvs "[file join $out $cell.lvs.spice] $cell" \
    "$schematic $cell" $setup $report > [file join $out netgen.log] 2>@1}
set result [read_text $report]
if {[regexp {Final result: Circuits match uniquely\.} $result] && ![regexp {(?i)property errors|mismatch} $result]} {
    puts "lvs: circuits match"
    exit 0
}
puts "lvs: circuits differ, see $report"
foreach line [split $result "\n"] {
    if {[regexp {Final result|Netlists do not match|property errors|Mismatch|disconnected} $line]} {
        puts "    $line"
    }
}
exit 1
