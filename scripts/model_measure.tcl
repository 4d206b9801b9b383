#!/usr/bin/env tclsh
# Model agreement and spectrum

proc fail {message} {
    puts stderr "model_measure: $message"
    exit 1
}

source [file join [file dirname [file normalize [info script]]] sequence.tcl]

proc read_lines {path} {
    if {![file readable $path]} { fail "cannot read $path" }
    set handle [open $path r]
    set lines [split [read $handle] "\n"]
    close $handle
    return $lines
}

# held samples of a log, as {vin_mv vout_mv} by index
proc held_samples {path} {
    if {[catch {read_sequence [read_lines $path]} sequence]} { fail "$sequence in $path" }
    if {[dict get $sequence skipped] ne ""} { fail "$path holds no sequence: [dict get $sequence skipped]" }
    return [dict get $sequence samples]
}

# largest difference in held error (output minus input) over the same sequence
proc agreement {model_path transistor_path} {
    set model [held_samples $model_path]
    set transistor [held_samples $transistor_path]
    if {[dict size $model] != [dict size $transistor]} {
        fail "the model holds [dict size $model] samples and the transistors [dict size $transistor]"
    }
    set worst -1.0
    set worst_index -1
    puts [format "%6s %10s %14s %14s %12s" sample "input mV" "model mV" "transistor mV" "difference"]
    dict for {index pair} $model {
        lassign $pair model_in model_out
        lassign [dict get $transistor $index] transistor_in transistor_out
        # Both runs must hold the same levels, or their errors cannot be compared.
        if {abs($model_in - $transistor_in) > 1.0} {
            fail "sample $index: the model holds $model_in mV and the transistors $transistor_in mV"
        }
        set model_error [expr {$model_out - $model_in}]
        set transistor_error [expr {$transistor_out - $transistor_in}]
        set difference [expr {$model_error - $transistor_error}]
        puts [format "%6d %10.3f %+14.4f %+14.4f %+12.4f" $index $transistor_in $model_error \
                  $transistor_error $difference]
        if {abs($difference) > $worst} {
            set worst [expr {abs($difference)}]
            set worst_index $index
        }
    }
    puts "largest difference at sample $worst_index"
    return $worst
}

# held outputs between "sine_begin SAMPLES PERIODS" and "sine_end"
proc read_record {path} {
    set samples -1
    set finished 0
    set values {}
    foreach line [read_lines $path] {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            sine_begin {
                if {$samples >= 0} { fail "second sine_begin in $path" }
                lassign $words - samples periods
                if {[llength $words] != 3 || ![string is integer -strict $samples]
                    || ![string is integer -strict $periods]} {
                    fail "garbled line in $path: $line"
                }
            }
            held {
                if {$samples < 0 || $finished} { fail "sample outside the record in $path: $line" }
                lassign $words - index vin_mv vout_mv
                if {[llength $words] != 4 || $index ne [llength $values]
                    || ![is_number $vin_mv] || ![is_number $vout_mv]} {
                    fail "garbled or misplaced line in $path: $line"
                }
                lappend values $vout_mv
            }
            sine_end {
                if {$samples < 0} { fail "sine_end before sine_begin in $path" }
                set finished 1
            }
        }
    }
    if {$samples < 0} { fail "no record in $path" }
    if {!$finished} { fail "the record in $path is cut off" }
    if {[llength $values] != $samples} { fail "$path holds [llength $values] of $samples samples" }
    return [list $values $periods]
}

# power spectrum of a record whose length is a power of two, by an iterative radix-2 FFT
proc power_spectrum {values} {
    set count [llength $values]
    set bits 0
    while {(1 << $bits) < $count} { incr bits }
    if {$count < 8 || (1 << $bits) != $count} { fail "record of $count samples, not a power of two" }

    # remove the mean and place each sample at its bit-reversed index
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set real [lrepeat $count 0.0]
    set imaginary [lrepeat $count 0.0]
    for {set index 0} {$index < $count} {incr index} {
        set reversed 0
        for {set bit 0} {$bit < $bits} {incr bit} {
            set reversed [expr {($reversed << 1) | (($index >> $bit) & 1)}]
        }
        lset real $reversed [expr {[lindex $values $index] - $mean}]
    }

    # butterflies
    set pi [expr {acos(-1.0)}]
    for {set size 2} {$size <= $count} {set size [expr {$size * 2}]} {
        set half [expr {$size / 2}]
        for {set k 0} {$k < $half} {incr k} {
            set angle [expr {-2.0 * $pi * $k / $size}]
            set twiddle_real [expr {cos($angle)}]
            set twiddle_imaginary [expr {sin($angle)}]
            for {set start 0} {$start < $count} {incr start $size} {
                set top [expr {$start + $k}]
                set bottom [expr {$top + $half}]
                set bottom_real [lindex $real $bottom]
                set bottom_imaginary [lindex $imaginary $bottom]
                set product_real [expr {$bottom_real * $twiddle_real - $bottom_imaginary * $twiddle_imaginary}]
                set product_imaginary [expr {$bottom_real * $twiddle_imaginary + $bottom_imaginary * $twiddle_real}]
                set top_real [lindex $real $top]
                set top_imaginary [lindex $imaginary $top]
                lset real $top [expr {$top_real + $product_real}]
                lset imaginary $top [expr {$top_imaginary + $product_imaginary}]
                lset real $bottom [expr {$top_real - $product_real}]
                lset imaginary $bottom [expr {$top_imaginary - $product_imaginary}]
            }
        }
    }

    set power {}
    for {set bin 0} {$bin <= $count / 2} {incr bin} {
        lappend power [expr {[lindex $real $bin] ** 2 + [lindex $imaginary $bin] ** 2}]
    }
    return $power
}

# spurious-free dynamic range of a coherent record: the tone's bin against the largest other bin
proc sfdr {path} {
    lassign [read_record $path] values periods
    set count [llength $values]
    if {$periods < 1 || $periods >= $count / 2} { fail "tone of $periods periods in $count samples" }
    set power [power_spectrum $values]
    set tone [lindex $power $periods]
    set spur 0.0
    set spur_bin -1
    for {set bin 1} {$bin < [llength $power]} {incr bin} {
        if {$bin != $periods && [lindex $power $bin] > $spur} {
            set spur [lindex $power $bin]
            set spur_bin $bin
        }
    }
    if {$tone <= 0.0} { fail "no tone in bin $periods of $path" }
    # A spur below 1e-12 of the tone is taken as that, so that a clean record gives a finite figure.
    set spur [expr {max($spur, $tone * 1e-12)}]
    puts "largest spur in bin $spur_bin of [expr {$count / 2}], tone in bin $periods"
    return [expr {10.0 * log10($tone / $spur)}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    switch -- [lindex $argv 0] {
        agreement {
            if {[llength $argv] != 3} { fail "usage: model_measure.tcl agreement MODEL_LOG TRANSISTOR_LOG" }
            puts [format "agreement_mv = %.4f" [agreement [lindex $argv 1] [lindex $argv 2]]]
        }
        sfdr {
            if {[llength $argv] != 2} { fail "usage: model_measure.tcl sfdr RECORD_LOG" }
            puts [format "sfdr_db = %.2f" [sfdr [lindex $argv 1]]]
        }
        default { fail "usage: model_measure.tcl agreement|sfdr ..." }
    }
}
