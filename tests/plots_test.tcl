#!/usr/bin/env tclsh
# Plot script parsing tests

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root tests check.tcl]
source [file join $root scripts plots.tcl]

proc read_case {name} {
    global cases
    return [read_text [file join $cases $name]]
}

proc fails {script} {
    return [catch {uplevel 1 $script}]
}

proc near {a b} {
    return [expr {abs($a - $b) < 1e-9}]
}

# check the trim log's known answer
puts "== trim log"
set offsets [parse_trim [read_case plots_trim_known.log]]
check "trim: 64 codes" {[llength $offsets] == 64}
check "trim: code 0 is -10.1 mV" {[near [lindex $offsets 0] -10.1]}
check "trim: code 32 is -0.5 mV" {[near [lindex $offsets 32] -0.5]}
check "trim: code 63 is +8.8 mV" {[near [lindex $offsets 63] 8.8]}
foreach {file why} {
    plots_trim_missing.log  "a missing code"
    plots_trim_garbled.log  "a garbled offset"
    plots_trim_twice.log    "a code given twice"
    no_such_trim.log        "a missing log"
} {
    check "trim: fails on $why" {[fails {parse_trim [read_case $file]}]}
}

# check the held-error table, with the worst first and last
puts "== held-error table"
set rows [parse_held_error [read_case plots_held_worst_first.log]]
check "held: three samples" {[llength $rows] == 3}
check "held: sample 0 is 800 mV with -0.9 mV" {[near [lindex $rows 0 0] 800] && [near [lindex $rows 0 1] -0.9]}
check "held: sample 1 keeps its sign" {[near [lindex $rows 1 1] 0.4]}
set rows [parse_held_error [read_case plots_held_worst_last.log]]
check "held: worst last is read" {[near [lindex $rows 2 1] 0.9] && [near [lindex $rows 1 1] -0.4]}
foreach {file why} {
    plots_held_cut.log          "a table without its closing line"
    plots_held_garbled.log      "a garbled error"
    plots_held_wrong_worst.log  "a closing line that names another sample"
    plots_held_missing.log      "a missing sample"
    plots_held_skipped.log      "a run that skipped its sequence"
    plots_trim_known.log        "a log with no table"
    no_such_post.log            "a missing log"
} {
    check "held: fails on $why" {[fails {parse_held_error [read_case $file]}]}
}

# check the wrdata columns and the phase folding
puts "== wrdata columns"
set rows [parse_wrdata [read_case plots_loop_known.txt] 2]
check "wrdata: three points of two vectors" {[llength $rows] == 3 && [llength [lindex $rows 0]] == 3}
check "wrdata: gain at 1 MHz is 20 dB" {[near [lindex $rows 1 0] 1e6] && [near [lindex $rows 1 1] 20]}
set folded [fold_phase $rows 2]
check "wrdata: phase folded from 359 to -1 degrees" {[near [lindex $folded 0 2] -1]}
check "wrdata: folding keeps the slope" {[near [lindex $folded 2 2] -115]}
foreach {file why} {
    plots_loop_garbled.txt  "a short row"
    plots_loop_scales.txt   "scales that differ"
    no_such_loop.txt        "a missing file"
} {
    check "wrdata: fails on $why" {[fails {parse_wrdata [read_case $file] 2}]}
}
check "wrdata: fails on a wrong vector count" {[fails {parse_wrdata [read_case plots_loop_known.txt] 1}]}

# check the run folders and their descriptions
puts "== run folders"
set runs [file join $cases plots_run]
set folder [run_folder $runs trim tt]
check "folder: signoff sim layout found" {[file tail $folder] eq "tt"}
check "folder: extracted core and bias named" {[describe_run $folder] eq {{tt, 1.8 V, 27 C} {extracted core and bias}}}
check "folder: schematic core named" {[lindex [describe_run [run_folder $runs trim ss_cold]] 1] eq "spuhold_core schematic, bias extracted"}
check "folder: mixed netlists refused" {[fails {title_of trim {tt ss_cold} [list [describe_run [run_folder $runs trim tt]] [describe_run [run_folder $runs trim ss_cold]]]}]}
check "folder: title names bench, corner and netlists" {[title_of trim tt [list [describe_run [run_folder $runs trim tt]]]] eq "trim bench, tt (1.8 V, 27 C), extracted core and bias"}
check "folder: fails on a missing corner" {[fails {run_folder $runs trim nocorner}]}
check "folder: fails on a missing cells file" {[fails {describe_run [run_folder $runs trim ff_hot]}]}

# check that each corner's curves read that corner's data block
puts "== plot lines"
set lines [psrr_lines d.dat {tt ss_cold ff_hot}]
check "psrr: two curves a corner" {[llength $lines] == 6}
check "psrr: ss_cold reads block 1" {[string match "*index 1 *ss_cold, VOUT*" [lindex $lines 2]] && [string match "*index 1 *ss_cold, H*" [lindex $lines 3]]}
check "psrr: ff_hot reads block 2" {[string match "*index 2 *ff_hot, H*" [lindex $lines 5]]}
set cases {}
foreach level {0.3 0.55 0.8} { foreach code {0 32 63} { lappend cases "$level V, code $code" } }
set lines [loop_lines d.dat {tt ff_hot} $cases 2]
check "loop: nine curves a corner" {[llength $lines] == 18}
check "loop: ff_hot starts at block 9 with its name" {[string match "*index 9 *title 'ff_hot'" [lindex $lines 9]]}
check "loop: one name a corner" {[llength [lsearch -all $lines "*title '*"]] == 2}
check "loop: phases carry no names" {[llength [lsearch -all [loop_lines d.dat {tt ff_hot} $cases 3] "*notitle"]] == 18}
set lines [loop_lines d.dat tt $cases 2]
check "loop: one corner names each case" {[string match "*index 4 using 1:2 with lines title '0.55 V, code 32'" [lindex $lines 4]]}
check "loop: one corner's phases carry no names" {[lindex [loop_lines d.dat tt $cases 3] 8] eq "'d.dat' index 8 using 1:3 with lines notitle"}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
