#!/usr/bin/env tclsh
# Model bench: block fits, the model's calibration, agreement with transistors, spectrum

set root [file dirname [file dirname [file normalize [info script]]]]

# end the runs still going, then fail
set shells {}
proc fail {message} {
    global shells
    foreach shell $shells {
        catch {exec pkill -P $shell}
        catch {exec kill $shell}
    }
    puts stderr "model_bench: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_CORNER} {
    if {![info exists env($name)] || $env($name) eq ""} { fail "$name is not set" }
}
set work $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
file mkdir $work
puts "model_bench: corner $env(SIGNOFF_CORNER), $vdd V, working in $work"

# sequence of the macro bench from its own stimulus, and the tone near Nyquist
# The record is 4096 samples, with 2047 periods so that every sample falls on its own phase. The model
# steps every 2 ns for it (1 ns elsewhere), which keeps the record near 25 s of CPU in Icarus.
set levels {}
set handle [open [file join $root benches macro_stimulus.spice] r]
set stimulus [read $handle]
close $handle
foreach {- level} [regexp -all -line -inline {^\+ \d+\.512, \S+, \d+\.517, ([0-9.]+),$} $stimulus] {
    lappend levels $level
}
if {![regexp -line {^\.param sequence_samples = (\d+)$} $stimulus - count] || $count != [llength $levels]
    || $count == 0} {
    fail "benches/macro_stimulus.spice gives [llength $levels] levels, not its sequence_samples"
}
set record_samples 4096
set record_periods 2047

set trim_lines {}
for {set unit 62} {$unit >= 0} {incr unit -1} { lappend trim_lines trim_b$unit }
set trim_lines [join $trim_lines " "]

proc write_deck {name text} {
    global work
    set handle [open [file join $work $name.sp] w]
    puts $handle $text
    close $handle
}

proc deck_head {title} {
    global env
    return "$title\n.include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)\n"
}

# run up to two commands at once, each with its CPU time, and stop on the first failure
set cpu_total 0.0
proc run_all {jobs} {
    global work cpu_total shells
    set running {}
    set waiting $jobs
    while {[llength $waiting] || [llength $running]} {
        while {[llength $running] < 2 && [llength $waiting]} {
            set waiting [lassign $waiting job]
            lassign $job name command
            foreach suffix {log cpu status} { file delete [file join $work $name.$suffix] }
            puts "model_bench: starting $name"
            lappend shells [exec sh -c "cd '$work' && /usr/bin/time -f '%U %S' -o '$name.cpu' $command > '$name.log' 2>&1; echo \$? > '$name.status'" &]
            lappend running $name
        }
        after 1000
        set still {}
        foreach name $running {
            set status_file [file join $work $name.status]
            if {![file exists $status_file] || [file size $status_file] == 0} {
                lappend still $name
                continue
            }
            set handle [open $status_file r]
            set status [string trim [read $handle]]
            close $handle
            set handle [open [file join $work $name.cpu] r]
            set cpu [regexp -all -inline {[0-9.]+} [read $handle]]
            close $handle
            set seconds [expr {[lindex $cpu end-1] + [lindex $cpu end]}]
            set cpu_total [expr {$cpu_total + $seconds}]
            puts [format "model_bench: %s ended with status %s after %.1f s of CPU" $name $status $seconds]
            if {$status != 0} { fail "$name failed, see [file join $work $name.log]" }
            check_log $name
        }
        set running $still
    }
}

# ngspice can end with status 0 after an error, so its log is read as well
# Warnings of gmin stepping and of a singular matrix on the way to an operating point are normal on the
# extracted core, so only errors count.
proc check_log {name} {
    global work
    set handle [open [file join $work $name.log] r]
    set text [read $handle]
    close $handle
    foreach pattern {{(?i)^\s*error} {(?i)fatal} {(?i)simulation interrupted} {(?i)timestep too small} {(?i)doanalyses}} {
        if {[regexp -line $pattern $text line]} { fail "$name: $line" }
    }
}

# figures printed as "name = value" in a log
proc figures {name} {
    global work
    set handle [open [file join $work $name.log] r]
    set values [dict create]
    foreach line [split [read $handle] "\n"] {
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] - key value]} { dict set values $key $value }
    }
    close $handle
    return $values
}

proc figure {values name deck} {
    if {![dict exists $values $name]} { fail "$deck printed no $name" }
    set value [dict get $values $name]
    if {![string is double -strict $value] || [string match -nocase *nan* $value]
        || [string match -nocase *inf* $value]} {
        fail "$deck printed $name = $value"
    }
    return $value
}

# offset against code and input: operating points at every eighth code, at the ends and at code 32
# A sweep from point to point does not help here (the extracted core needs gmin stepping at every point,
# about 6 s each), so the 64 codes would cost ten minutes. The offsets between the simulated codes
# are interpolated, which the smooth law of the L-decomposed stack allows.
set offset_codes {0 8 16 24 32 40 48 56 63}
set reads {}
# code 32 last, where the input then moves
foreach code [concat [lsearch -all -inline -not $offset_codes 32] 32] {
    lappend reads "alterparam code = $code" reset op \
        "let offset = 1000 * (v(out) - v(inp))" "echo \"offset_at_code_$code = \$&offset\""
}
write_deck fit_dc "[deck_head {model fits: buffer offset against code and input}]
.option klu
.param code=32
.include $root/benches/trim_circuit.spice
.include $root/benches/trim_code.spice

.control
set num_threads=1
[join $reads "\n"]

* move the input at code 32, against its offset at 0.55 V
set offset_mid = \"\$&offset\"
[join [lmap level {0.3 0.8} {
    format "alter vin dc = %s\nop\nlet common_mode = 1000 * (v(out) - v(inp)) - \$offset_mid\necho \"common_mode_mv_at_%s = \$&common_mode\"" \
        $level [string map {. p} $level]
}] "\n"]
.endc
.end
"

# the comparator's balance, with the bias block alone
write_deck fit_comparator "[deck_head {model fits: comparator balance}]
Vsupply vdd 0 {vdd}
Ibias vdd ibias 10u
Xbias vdd 0 ibias vbp vbn vnw bias

* INA = 0.55 V + difference against INB = 0.55 V, enabled and in reset
Vcomparator_b comparator_b 0 0.55
Vdifference comparator_a comparator_b 0
Xcomparator vdd 0 comparator_a comparator_b vbp 0 vdd 0 dec comparator

.control
set num_threads=1
* The preamplifier's outputs balance where the latch decides either way.
dc vdifference -5m 5m 0.25m
let balance = v(xcomparator.pa) - v(xcomparator.pb)
meas dc balance_at when balance = 0
let comparator_offset_mv = -1000 * balance_at
echo \"comparator_offset_mv = \$&comparator_offset_mv\"
.endc
.end
"

# offset between simulated codes: cubic through the four nearest
proc interpolate {codes values code} {
    set count [llength $codes]
    set first 0
    while {$first + 4 < $count && [lindex $codes [expr {$first + 2}]] <= $code} { incr first }
    set result 0.0
    for {set i $first} {$i < $first + 4} {incr i} {
        set term [lindex $values $i]
        for {set j $first} {$j < $first + 4} {incr j} {
            if {$j != $i} {
                set term [expr {$term * ($code - [lindex $codes $j]) / double([lindex $codes $i] - [lindex $codes $j])}]
            }
        }
        set result [expr {$result + $term}]
    }
    return $result
}

# on-resistance, pedestal, slew and settling of the sampler, hold capacitor and buffer at code 32
# One cycle at each of 0.3, 0.8 and 0.55 V is the shortest run that gives all three inputs. The step
# from 0.3 to 0.8 V gives the slew rate. A 10 uA test current in each track phase, ended 220 ns before
# the sample, gives the on-resistance, and the output's small step at its end gives the time constant.
# The phases come from the clock generator itself, into the converter's 1 pF. The converter's switching
# moved the pedestal by less than 0.03 mV at tt and doubled the run, so it is left out here.
set mid_lines [string repeat "vdd " 31][string repeat "0 " 32]
set reads {}
foreach {cycle level} {0 0.3 1 0.8 2 0.55} {
    set start [expr {$cycle * 1000}]
    set name [string map {. p} $level]
    lappend reads "meas tran before find drop at=[expr {$start + 75}]n" \
        "meas tran during find drop at=[expr {$start + 275}]n" \
        "meas tran held find v(h) at=[expr {$start + 999}]n" \
        "let ron = (during - before) / 10u" \
        "let pedestal = 1000 * (held - $level)" \
        "echo \"ron_ohm_at_$name = \$&ron\"" \
        "echo \"pedestal_mv_at_$name = \$&pedestal\""
}
write_deck fit_tran "[deck_head {model fits: sampler and buffer in time}]
.option klu
.options reltol=1e-4

Vsupply supply 0 {vdd}
Rsupply supply supply_l 1
Lsupply supply_l vdd 1n
Cdecouple vdd 0 200p

* track while the clock is high, from 0 to 500 ns of each cycle
Vclock clock_in 0 PULSE(0 {vdd} 0 0.2n 0.2n 0.4998u 1u)
Xclock clock_in 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
Xclockgen vdd 0 clk 0 trk trk_b bot cmpclk lclk clockgen

* levels change 20 ns into the track phase, the test current 60 ns later
Vsource source 0 pwl(0 0.55 20n 0.55 21n 0.3 1020n 0.3 1021n 0.8 2020n 0.8 2021n 0.55)
Rsource source vin 1k
Itest 0 h pwl(0 0 80n 0 81n 10u 280n 10u 281n 0 1080n 0 1081n 10u 1280n 10u 1281n 0 2080n 0 2081n 10u 2280n 10u 2281n 0)

Ibias vdd ibias 10u
Xbias vdd 0 ibias vbp vbn vnw bias
Xcore vdd 0 vin h vout vout trk trk_b bot vbp vbn vnw $mid_lines spuhold_core
Cdac vout 0 1p

.control
set num_threads=1
save v(h) v(vin) v(vout)
tran 1n 3000n
let drop = v(h) - v(vin)
[join $reads "\n"]

* slew of the full-scale step, and settling after the test current of cycle 2 ends, between
* 1 and 0.1 mV from the output at the sampling instant
let slope = deriv(v(vout))
meas tran slope_max max slope from=1020n to=1250n
meas tran settled find v(vout) at=2495n
let gap = abs(v(vout) - settled)
meas tran t_far when gap=1m fall=last from=2281n to=2495n
meas tran t_near when gap=0.1m fall=last from=2281n to=2495n
let slew_v_per_us = slope_max * 1e-6
let tau_ns = (t_near - t_far) * 1e9 / ln(10)
echo \"slew_v_per_us = \$&slew_v_per_us\"
echo \"tau_ns = \$&tau_ns\"
.endc
.end
"

# supply rejection in hold at 100 kHz, with the comparator idle, as the supply rejection bench runs it
set drivers {}
for {set unit 0} {$unit < 63} {incr unit} {
    lappend drivers "Xtrim$unit [expr {$unit < 32 ? {vdd} : {low}}] 0 0 vdd vdd trim_b$unit sky130_fd_sc_hd__inv_1"
}
write_deck fit_ac "[deck_head {model fits: supply rejection in hold}]
Vsupply supply 0 {vdd} ac 1
Rsupply supply supply_r 1
Lsupply supply_r vdd 1n
Cdecouple vdd 0 200p

Vlow low 0 0
Xtrk low 0 0 vdd vdd trk sky130_fd_sc_hd__buf_2
Xtrk_b low 0 0 vdd vdd trk_b sky130_fd_sc_hd__inv_2
Xbot low 0 0 vdd vdd bot sky130_fd_sc_hd__inv_2
Xswap low 0 0 vdd vdd swap sky130_fd_sc_hd__buf_1
Xcmp_en low 0 0 vdd vdd cmp_en sky130_fd_sc_hd__buf_1
Xcmpclk low 0 0 vdd vdd cmpclk sky130_fd_sc_hd__buf_1
[join $drivers "\n"]

Vinput vin_src 0 0.55
Rinput vin_src vin 1k
Rlevel h h_level 1G
Vlevel h_level 0 0.55

Ibias vdd ibias 10u
Xbias vdd 0 ibias vbp vbn vnw bias
Xcore vdd 0 vin h vout vout trk trk_b bot vbp vbn vnw $trim_lines spuhold_core
Xcompare vdd 0 vout vin vbp swap cmp_en cmpclk dec comparator
Cdac vout 0 1p

.control
set num_threads=1
ac lin 1 100k 100k
let psrr_db = -db(mag(v(vout)))
echo \"psrr_db = \$&psrr_db\"
.endc
.end
"

# fit the blocks
run_all [list [list fit_dc "ngspice -b fit_dc.sp"] [list fit_tran "ngspice -b fit_tran.sp"] \
             [list fit_ac "ngspice -b fit_ac.sp"] [list fit_comparator "ngspice -b fit_comparator.sp"]]

# write the fits file
set fits [list vdd_v $vdd]
set dc [figures fit_dc]
set tran [figures fit_tran]
set ac [figures fit_ac]
set comparator [figures fit_comparator]
foreach name {ron_ohm_at_0p3 ron_ohm_at_0p55 ron_ohm_at_0p8 pedestal_mv_at_0p3 pedestal_mv_at_0p55
              pedestal_mv_at_0p8 slew_v_per_us tau_ns} {
    lappend fits $name [figure $tran $name fit_tran]
}
foreach name {common_mode_mv_at_0p3 common_mode_mv_at_0p8} {
    lappend fits $name [figure $dc $name fit_dc]
}
lappend fits comparator_offset_mv [figure $comparator comparator_offset_mv fit_comparator]
set offsets {}
foreach code $offset_codes {
    set value [figure $dc offset_at_code_$code fit_dc]
    lappend offsets $value
    puts "offset_at_code_$code = $value"
}
for {set code 0} {$code < 64} {incr code} {
    lappend fits offset_mv_code_$code [format %.5f [interpolate $offset_codes $offsets $code]]
}
lappend fits psrr_db [figure $ac psrr_db fit_ac]
set fits_path [file join $work fits.txt]
set handle [open $fits_path w]
foreach {name value} $fits {
    puts $handle "$name $value"
    puts "fit_$name = $value"
}
close $handle

# calibrate the model with these fits and hold the macro bench's sequence
set image [file join $work spuhold_model.vvp]
if {[catch {exec iverilog -g2012 -o $image -s spuhold_model_tb [file join $root rtl spuhold_cal.sv] \
        [file join $root model spuhold_model.sv] [file join $root model spuhold_model_tb.sv] 2>@1} message]} {
    fail "model compile failed: $message"
}
set sine_image [file join $work spuhold_model_sine.vvp]
if {[catch {exec iverilog -g2012 -o $sine_image -s spuhold_model_tb -Pspuhold_model_tb.STEP_NS=2.0 \
        [file join $root rtl spuhold_cal.sv] [file join $root model spuhold_model.sv] \
        [file join $root model spuhold_model_tb.sv] 2>@1} message]} {
    fail "model compile failed: $message"
}
run_all [list [list model_sequence "vvp -n $image +fits=fits.txt +vdd=$vdd +record=sequence +levels=[join $levels ,]"]]
set model [figures model_sequence]
set handle [open [file join $work model_sequence.log] r]
foreach line [split [read $handle] "\n"] {
    if {[string match "model sample *" $line]} { puts $line }
}
close $handle
set code [figure $model code model_sequence]
if {[figure $model err model_sequence] != 0} { fail "the model's calibration ended with ERR set" }
puts "model_code = $code"

# The transistor run holds the same levels as the model, one cycle each from the calibration level.
# It is the bench's longest run (about 48 s of CPU a simulated microsecond with the converter's edges),
# so it has no cycle beyond the sequence. Gear integration, as in the macro bench, because the trapezoidal
# rule at the default tolerance put H 1.1 mV higher at tt than Gear or a tolerance of 1e-4 did. Gear at
# the default tolerance still left the sampled level alternating by about 0.5 mV from cycle to cycle at
# ss_cold, which a tolerance of 1e-4 removes, so the run takes it at about 2.5 times the CPU.
set points {0 0.55}
set previous 0.55
set reads {}
foreach level $levels {
    set start [expr {[llength $reads] * 1000}]
    lappend points [format %dn [expr {$start + 20}]] $previous [format %dn [expr {$start + 21}]] $level
    set previous $level
    lappend reads [format {meas tran vin_at find v(vin_src) at=%dn
meas tran vout_at find v(vout) at=%dn
meas tran h_at find v(h) at=%dn
let vin_mv = vin_at * 1000
let error_uv = (vout_at - vin_at) * 1e6
let pedestal_uv = (h_at - vin_at) * 1e6
echo "held %d $&vin_mv $&error_uv $&pedestal_uv"} [expr {$start + 501}] [expr {$start + 999}] [expr {$start + 999}] \
        [llength $reads]]
}
set codes {}
for {set unit 0} {$unit < 63} {incr unit} {
    lappend codes "Vcode$unit code$unit 0 [expr {$code > $unit ? {{vdd}} : 0}]"
    lappend codes "Xinv$unit code$unit 0 0 vdd vdd trim_b$unit sky130_fd_sc_hd__inv_1"
}
write_deck sequence "[deck_head {model agreement: sampler, hold capacitor and buffer over the macro bench's sequence}]
.include $root/benches/converter.spice
.option method=gear
.option reltol=1e-4

Vsupply supply 0 {vdd}
Rsupply supply supply_r 1
Lsupply supply_r vdd 1n
Cdecouple vdd 0 200p

.option klu

Vclock clock_in 0 PULSE(0 {vdd} 0 0.2n 0.2n 0.4998u 1u)
Xclock clock_in 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
Xclockgen vdd 0 clk 0 trk trk_b bot cmpclk lclk clockgen

Vinput vin_src 0 PWL($points)
Rinput vin_src vin 1k

Ibias vdd ibias 10u
Xbias vdd 0 ibias vbp vbn vnw bias
Xcore vdd 0 vin h vout vout trk trk_b bot vbp vbn vnw $trim_lines spuhold_core
Xconv vdd 0 clk vout converter

[join $codes "\n"]

.control
set num_threads=1
save v(vout) v(vin_src) v(h)
tran 1n [expr {[llength $levels] * 1000}]n
[join $reads "\n"]
.endc
.end
"

# the transistors over the sequence beside the model's record near Nyquist
run_all [list [list sequence "ngspice -b sequence.sp"] \
             [list model_sine "vvp -n $sine_image +fits=fits.txt +vdd=$vdd +record=sine +samples=$record_samples +periods=$record_periods"]]

# rewrite the transistors' samples in the sequence format, at the precision of the error
# ngspice echoes six digits, which is 1 uV on the output itself, so the error is printed in its place.
set handle [open [file join $work sequence.log] r]
set text [read $handle]
close $handle
set handle [open [file join $work transistor_sequence.log] w]
puts $handle "sequence_begin [llength $levels] $vdd 550"
foreach line [split $text "\n"] {
    if {[regexp {^held (\d+) (\S+) (\S+) (\S+)$} [string trim $line] - index vin_mv error_uv pedestal_uv]} {
        if {![string is double -strict $error_uv] || ![string is double -strict $vin_mv]
            || ![string is double -strict $pedestal_uv]} {
            fail "garbled line in the transistor run: $line"
        }
        puts $handle [format "sample %d %.6f %.6f" $index $vin_mv [expr {$vin_mv + $error_uv / 1000.0}]]
        puts [format "transistor sample %d: H minus input %+.4f mV, VOUT minus H %+.4f mV" $index \
                  [expr {$pedestal_uv / 1000.0}] [expr {($error_uv - $pedestal_uv) / 1000.0}]]
    }
}
puts $handle "sequence_end"
close $handle

# compare and analyse
set measure [file join $root scripts model_measure.tcl]
foreach {name arguments} [list agreement [list [file join $work model_sequence.log] [file join $work transistor_sequence.log]] \
                              sfdr [list [file join $work model_sine.log]]] {
    if {[catch {exec tclsh $measure $name {*}$arguments 2>@1} output]} { fail "$name: $output" }
    puts $output
}
puts [format "model_bench: %.1f s of CPU in the simulations" $cpu_total]
