#!/usr/bin/env tclsh
# Macro under bad inputs, then back to normal

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source scripts/simulation.tcl
set started [clock seconds]
file mkdir build/badinputs

# Each case: when the fault ends (us), whether RST_N is pulsed then, the state that must stand
# just before the end, and what is wrong. Faults that last through a calibration end at 85 us,
# after the 77-cycle stop has raised READY.
# State keys: ready and err (0 or 1), code (the trim code), frozen (the code at 11 us kept).
set cases {
    no_bias    {85   pulse {ready 1 err 1}           "no bench current into IBIAS until 85 us"}
    clock_high {30   none  {ready 0 err 0 frozen 1}  "CLK held high (track) from 10 to 30.5 us"}
    clock_low  {30.5 none  {ready 0 err 0 frozen 1}  "CLK held low (hold) from 10.5 to 31 us"}
    reset_low  {30.3 none  {ready 0 err 0 code 32}   "RST_N held low until 30.3 us"}
    input_0v   {85   pulse {ready 1 err 1}           "VIN source at 0 V until 85 us"}
    input_vdd  {85   pulse {ready 1 err 1}           "VIN source at VDD until 85 us"}
}

# keep only the cases named on the command line, if any
if {[llength $argv] > 0} {
    set chosen {}
    foreach name $argv {
        if {![dict exists $cases $name]} {
            puts stderr "badinputs: no case $name"
            exit 2
        }
        dict set chosen $name [dict get $cases $name]
    }
    set cases $chosen
}

# value of a figure, or ? when it was not printed
proc lookup {values name} {
    if {[dict exists $values $name]} { return [dict get $values $name] }
    return ?
}

# clock edges with 0.2 ns ramps, high from k to k + 0.5 us unless held
proc clock_pwl {case t_end} {
    set points {}
    set level 0
    for {set half 0} {$half < 2 * $t_end} {incr half} {
        set t [expr {$half / 2.0}]
        set wanted [expr {$half % 2 == 0}]
        if {$case eq "clock_high" && $t >= 10.0 && $t < 30.5} { set wanted 1 }
        if {$case eq "clock_low" && $t >= 10.5 && $t < 31.0} { set wanted 0 }
        if {$wanted != $level} {
            set from [expr {$level ? "{vdd}" : 0}]
            set to [expr {$wanted ? "{vdd}" : 0}]
            lappend points ${t}u $from [format %.4fu [expr {$t + 0.0002}]] $to
            set level $wanted
        }
    }
    set lines {}
    for {set index 0} {$index < [llength $points]} {incr index 8} {
        lappend lines "+ [join [lrange $points $index [expr {$index + 7}]] { }]"
    }
    return "Vclock clock_in 0 PWL(\n[join $lines \n])"
}

# measurements of every case: the state during the fault, then the return to normal
set control {
.control
set num_threads=1
set xtrtol=7
save v(vin_src) v(vout) v(ready) v(err) v(since) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) i(vmacro)
stop when v(since) > 6
tran 100n $&t_stop
let t_end = time[length(time) - 1] - 1n
let half = vdd / 2
echo "bench: stopped at $&t_end s"

* state just before the fault ends
let t_fault = t_return - 1n
* Skip the first 100 ns: the output inverters start from the bridges' initial low outputs, so
* READY reads high at the initial operating point until the co-simulated logic's first event.
let mask = (v(ready) gt half) * (time gt 100n) * (time lt t_return)
let first_ready = vecmin(time + 1 - mask)
let fault_ready_us = -1
if first_ready < 1
  let fault_ready_us = first_ready * 1e6
end
echo "fault_ready_us = $&fault_ready_us"
meas tran fault_err_level find v(err) at = $&t_fault
let fault_err = 0
if fault_err_level > half
  let fault_err = 1
end
echo "fault_err = $&fault_err"
let fault_code = 0
let weight = 32
foreach bit 5 4 3 2 1 0
  unlet code_bit
  meas tran code_bit find v(code$bit) at = $&t_fault
  if code_bit > half
    let fault_code = fault_code + weight
  end
  let weight = weight / 2
end
echo "fault_code = $&fault_code"
let code_start = 0
let weight = 32
foreach bit 5 4 3 2 1 0
  unlet code_bit
  meas tran code_bit find v(code$bit) at = 11u
  if code_bit > half
    let code_start = code_start + weight
  end
  let weight = weight / 2
end
echo "code_at_11us = $&code_start"
meas tran fault_vout find v(vout) at = $&t_fault
let fault_vout_mv = fault_vout * 1000
echo "fault_vout_mv = $&fault_vout_mv"
let t_from = t_return - 5u
let t_to = t_return - 1u
meas tran fault_supply avg i(vmacro) from = $&t_from to = $&t_to
let fault_supply_ua = fault_supply * 1e6
echo "fault_supply_ua = $&fault_supply_ua"

* READY after the fault, if it came; the figures below are printed only then
let mask = (v(ready) gt half) * (time gt t_return + 1.4u)
let t_ready = vecmin(time + 1 - mask)
if t_ready < 1
  let ready_us = t_ready * 1e6
  echo "ready_us = $&ready_us"
  let ready_cycles = ceil((t_ready - t_count_from - t_paused) / 1u)
  echo "ready_cycles = $&ready_cycles"
  meas tran err_end find v(err) at = $&t_end
  let err = 0
  if err_end > half
    let err = 1
  end
  echo "err = $&err"
  let code = 0
  let weight = 32
  foreach bit 5 4 3 2 1 0
    unlet code_bit
    meas tran code_bit find v(code$bit) at = $&t_end
    if code_bit > half
      let code = code + weight
    end
    let weight = weight / 2
  end
  echo "code = $&code"
  let t_edge = (floor(t_ready / 1u - 0.5) + 0.5) * 1u
  let residual_sum = 0
  let cycle = 2
  while cycle <= 5
    let t_held = t_edge + cycle * 1u + 0.499u
    unlet held
    meas tran held find v(vout) at = $&t_held
    let residual_sum = residual_sum + held - 0.55
    let cycle = cycle + 1
  end
  let residual_offset_mv = abs(residual_sum / 4 * 1000)
  echo "residual_offset_mv = $&residual_offset_mv"
  let t_from = t_edge + 2u
  let t_to = t_edge + 6u
  meas tran supply_current avg i(vmacro) from = $&t_from to = $&t_to
  let supply_current_ua = supply_current * 1e6
  echo "supply_current_ua = $&supply_current_ua"
else
  echo "bench: READY did not rise after the fault"
end
rusage time totiter accept rejected
.endc
}

# write each deck from the macro bench's circuit
set bench [read_file benches/macro.sp]
set netlist [string range $bench 0 [expr {[string first "\n.control" $bench] - 1}]]
set netlist [join [lrange [split $netlist "\n"] 1 end] "\n"]
foreach {case spec} $cases {
    lassign $spec t_return reset expected about
    set t_limit [expr {$t_return + 90}]

    # count READY's cycles from the last release, leaving out a stopped clock
    set count_from 3.3
    set paused 0
    if {$reset eq "pulse"} { set count_from [expr {$t_return + 1.3}] }
    if {$case eq "reset_low"} { set count_from $t_return }
    if {$case in {clock_high clock_low}} { set paused 20 }
    switch -- $reset {
        pulse { set reset_pwl "0 0 {t_release} 0 {t_release + 0.2n} {vdd} {t_return + 0.3u} {vdd} {t_return + 0.3002u} 0 {t_return + 1.3u} 0 {t_return + 1.3002u} {vdd}" }
        none  { set reset_pwl "0 0 {t_release} 0 {t_release + 0.2n} {vdd}" }
    }
    if {$case eq "reset_low"} { set reset_pwl "0 0 {t_return} 0 {t_return + 0.2n} {vdd}" }
    set level 0.55
    if {$case eq "input_0v"} { set level 0 }
    if {$case eq "input_vdd"} { set level "{vdd}" }
    set stimulus [list -clock [clock_pwl $case $t_limit] -reset "Vreset reset_in 0 PWL($reset_pwl)" \
        -since "Bsince 0 since I = v(ready) > {vdd / 2} && v(rst_n) > {vdd / 2} && time > {t_return + 1.4u} ? 1 : 0" \
        -input "Vinput vin_src 0 PWL(0 $level {t_return} $level {t_return + 5n} 0.55)"]
    if {$case eq "no_bias"} {
        lappend stimulus -bias "Ibias vdd_macro ibias PWL(0 0 {t_return} 0 {t_return + 10n} 10u)"
    }
    if {[catch {stimulus_deck $netlist build/badinputs/${case}_stimulus.spice {*}$stimulus} text]} {
        puts stderr "badinputs: $text"
        exit 1
    }
    set fh [open build/badinputs/$case.sp w]
    puts $fh "spuhold macro with a bad input: $about"
    puts $fh ".param t_return = ${t_return}u"
    puts $fh ".csparam t_return = {t_return}"
    puts $fh ".param t_stop = ${t_limit}u"
    puts $fh ".csparam t_stop = {t_stop}"
    puts $fh ".param t_count_from = ${count_from}u"
    puts $fh ".csparam t_count_from = {t_count_from}"
    puts $fh ".param t_paused = ${paused}u"
    puts $fh ".csparam t_paused = {t_paused}"
    puts $fh $text
    puts $fh $control
    puts $fh ".end"
    close $fh
}

# run every case at typical
set fh [open build/badinputs/badinputs.toml w]
puts $fh "# written by scripts/badinputs.tcl\ninclude = \"signoff/spuhold.toml\""
# The fault cases run about 110 us, near 50 s of CPU a microsecond with other runs beside them.
foreach {case spec} $cases {
    puts $fh "\n\[\[bench\]\]\nname = \"bad_$case\"\ndeck = \"build/badinputs/$case.sp\"\nminutes = 180"
}
close $fh
set benches {}
foreach {case spec} $cases { lappend benches bad_$case }
set out build/signoff/badinputs
puts "badinputs: [llength $benches] cases at tt (extracted core, one thread a run)"
set status [simulate badinputs $out [llength $benches] build/badinputs/badinputs.toml {*}$benches \
    --corner tt --samples 0]

# judge each case: the state at the end of the fault, then normal operation
set names {fault_ready_us fault_err fault_code fault_vout_mv fault_supply_ua ready_us ready_cycles err code residual_offset_mv supply_current_ua}
set rows {}
set failures {}
foreach {case spec} $cases {
    lassign $spec t_return reset expected about
    set log $out/spec/bad_$case/tt/run.log
    set values [dict create]
    set cpu ?
    if {[file readable $log]} {
        set text [read_file $log]
        foreach line [split $text "\n"] {
            if {[regexp {^([a-z_0-9]+) = (\S+)$} $line - name value]} { dict set values $name $value }
        }
        if {[regexp {Total analysis time \(seconds\) = (\S+)} $text - seconds]} { set cpu [format %.0f $seconds] }
    }
    set row [list $case]
    foreach name $names { lappend row [lookup $values $name] }
    lappend row $cpu
    lappend rows $row

    # the state that must stand at the end of the fault
    set problems {}
    foreach name {fault_ready_us fault_err fault_code code_at_11us fault_supply_ua} {
        if {![string is double -strict [lookup $values $name]]} { lappend problems "no $name" }
    }
    if {[llength $problems] == 0} {
        set ready [expr {[dict get $values fault_ready_us] >= 0}]
        dict for {key wanted} $expected {
            switch -- $key {
                ready  { set seen $ready }
                err    { set seen [dict get $values fault_err] }
                code   { set seen [dict get $values fault_code] }
                frozen { set seen [expr {[dict get $values fault_code] == [dict get $values code_at_11us]}] }
            }
            if {$seen != $wanted} { lappend problems "during the fault $key $seen, not $wanted" }
        }
        if {$ready && [dict get $values fault_ready_us] > 3.3 + [row_limit ready_cycles]} {
            lappend problems "READY at [dict get $values fault_ready_us] us, over [row_limit ready_cycles] cycles after the release"
        }
        if {[dict get $values fault_supply_ua] > [row_limit supply_current]} {
            lappend problems "supply current [dict get $values fault_supply_ua] uA during the fault"
        }
    }

    # normal operation once the fault is gone
    set missing {}
    foreach name {ready_cycles err residual_offset_mv supply_current_ua} {
        if {![string is double -strict [lookup $values $name]]} { lappend missing $name }
    }
    if {[llength $missing] > 0} {
        lappend problems "after the fault no [join $missing {, }] (READY did not rise)"
    } else {
        if {[dict get $values ready_cycles] > [row_limit ready_cycles]} { lappend problems "READY [dict get $values ready_cycles] cycles after the fault ended" }
        if {[dict get $values err] != 0} { lappend problems "ERR set after the fault ended" }
        if {[dict get $values residual_offset_mv] > [row_limit residual_offset]} { lappend problems "residual offset [dict get $values residual_offset_mv] mV after the fault ended" }
        if {[dict get $values supply_current_ua] > [row_limit supply_current]} { lappend problems "supply current [dict get $values supply_current_ua] uA after the fault ended" }
    }
    if {[llength $problems] > 0} {
        lappend failures "$case: [join $problems {, }]"
        puts "badinputs: FAIL $case: [join $problems {, }]"
    } else {
        puts "badinputs: pass $case"
    }
}

# record the result
set lines [record_header "The macro bench's circuit under bad inputs, then back to normal" \
    "tclsh scripts/badinputs.tcl (make badinputs)"]
lappend lines "Corner tt (1.8 V, 27 C), extracted core and bias block, the comparator and the clock generator as schematics, one run a case."
lappend lines "Reset is released at 3.3 us. A fault that lasts through a calibration ends at 85 us, and RST_N is"
lappend lines "then pulsed low for 1 us so that the part calibrates again. The other faults end at about 30 us."
lappend lines ""
lappend lines "Each case must show its state just before the fault ends, with a supply current of at most [row_limit supply_current] uA,"
lappend lines "and then normal operation: READY within [row_limit ready_cycles] cycles of the release (a stopped clock's cycles are not"
lappend lines "counted), ERR low, a residual offset of at most [row_limit residual_offset] mV over four hold phases and a supply current of"
lappend lines "at most [row_limit supply_current] uA. The kit's models contain no parasitic thyristor, so latch-up in the silicon sense is"
lappend lines "not simulated, only stuck states and supply current."
lappend lines ""
lappend lines [format "%-10s  %-44s  %s" case fault "state before it ends"]
foreach {case spec} $cases {
    lassign $spec t_return reset expected about
    set state {}
    dict for {key wanted} $expected {
        switch -- $key {
            ready  { lappend state [expr {$wanted ? "READY raised" : "READY low"}] }
            err    { lappend state [expr {$wanted ? "ERR raised" : "ERR low"}] }
            code   { lappend state "code $wanted" }
            frozen { lappend state "code kept" }
        }
    }
    lappend lines [format "%-10s  %-44s  %s" $case $about [join $state {, }]]
}
lappend lines ""
lappend lines "During the fault, read just before it ends (READY time in us, -1 if READY stayed low):"
lappend lines [format "%-10s %9s %4s %5s %9s %9s" case "READY us" ERR code "VOUT mV" "IDD uA"]
foreach row $rows {
    lappend lines [format "%-10s %9s %4s %5s %9s %9s" {*}[lrange $row 0 5]]
}
lappend lines ""
lappend lines "After the fault (READY time in us, cycles from the release or the clock's return):"
lappend lines [format "%-10s %9s %7s %4s %5s %10s %9s %6s" case "READY us" cycles ERR code "offset mV" "IDD uA" "CPU s"]
foreach row $rows {
    lappend lines [format "%-10s %9s %7s %4s %5s %10s %9s %6s" {*}[concat [lindex $row 0] [lrange $row 6 end]]]
}
lappend lines ""
foreach {case spec} $cases {
    set verdict pass
    foreach failure $failures {
        if {[string match "$case:*" $failure]} { set verdict "FAIL ([string range $failure [string length $case:] end])" }
    }
    lappend lines [format "%-10s %s" $case $verdict]
}
if {$status} { lappend lines "signoff sim reported a failed run (see $out)." }
lappend lines "Wall time [expr {([clock seconds] - $started) / 60}] minutes."
write_record badinputs $lines
exit [expr {[llength $failures] > 0 || $status}]
