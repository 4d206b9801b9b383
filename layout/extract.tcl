# Magic extraction of the drawn core for LVS

set out [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
cd $out

# Extract devices and connectivity only
load spuhold_core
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
ext2spice -o spuhold_core.lvs.spice
puts "extract: spuhold_core.lvs.spice written"
quit -noprompt
