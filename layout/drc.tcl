# Magic DRC of a drawn cell

set out [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
set cell [expr {[info exists env(LAYOUT_CELL)] ? $env(LAYOUT_CELL) : "spuhold_core"}]
cd $out

# Check the whole cell with the full rule set
load $cell
select top cell
expand
drc euclidean on
drc style drc(full)
box grow center 10um
drc check
drc catchup

# Report each rule and where it fails
units microns
set total 0
foreach {why boxes} [drc listall why] {
    puts "magic drc: [llength $boxes] x $why"
    foreach b [lrange $boxes 0 2] {
        puts "    at [lmap value $b {format %.2f [string trimright $value um]}]"
    }
    incr total [llength $boxes]
}
puts "magic drc errors = $total"
set report [open magic_drc.count w]
puts $report $total
close $report
quit -noprompt
