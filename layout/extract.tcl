# Magic extraction of a drawn cell for LVS

set out [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
set cell [expr {[info exists env(LAYOUT_CELL)] ? $env(LAYOUT_CELL) : "spuhold_core"}]
cd $out

# Extract devices and connectivity only
load $cell
select top cell
expand
extract do local
extract no capacitance
extract no coupling
extract no resistance
extract all

# Write the flat netlist that netgen compares
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice -o $cell.lvs.spice
puts "extract: $cell.lvs.spice written"
quit -noprompt
