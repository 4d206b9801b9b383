# KLayout DRC of a drawn cell

set out [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
set cell [expr {[info exists env(LAYOUT_CELL)] ? $env(LAYOUT_CELL) : "spuhold_core"}]
set deck [file join $env(PDK_ROOT) sky130A/libs.tech/klayout/drc/sky130A_mr.drc]
set report [file normalize [file join $out klayout_drc.lyrdb]]
file delete $report

# Run the kit's deck on one thread, front end, back end and grid
puts "klayout drc: running [file tail $deck]"
exec klayout -b -r $deck -rd input=[file normalize [file join $out $cell.gds]] \
    -rd report=$report -rd topcell=$cell -rd top_cell=$cell \
    -rd thr=1 -rd threads=1 -rd feol=1 -rd beol=1 -rd offgrid=1 \
    > [file join $out klayout_drc.log] 2>@1

# Count the markers by rule
if {![file exists $report]} {
    puts "klayout drc: no report written"
    exit 1
}
set file [open $report]
set text [read $file]
close $file
set counts {}
foreach {match rule} [regexp -all -inline {<item>\s*<tags/>\s*<category>'?([^<']+)'?</category>} $text] {
    dict incr counts $rule
}
set total [regexp -all {<item>} $text]
dict for {rule count} $counts {
    puts "klayout drc: $count x $rule"
}
puts "klayout drc errors = $total"
set file [open [file join $out klayout_drc.count] w]
puts $file $total
close $file
