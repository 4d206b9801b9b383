# Held sequence in a macro run's log

proc is_number {text} {
    return [expr {[string is double -strict $text] && ![string match -nocase *nan* $text]
                  && ![string match -nocase *inf* $text]}]
}

# Read "sequence_begin N VDD PREVIOUS_MV", "sample INDEX VIN_MV VOUT_MV" and "sequence_end" lines,
# or one "sequence_skipped: REASON" line. Returns a dict with skipped (the reason, or empty), and
# otherwise expected, vdd, previous_mv and samples ({vin_mv vout_mv} by index). Raises an error on
# anything garbled, missing or repeated.
proc read_sequence {lines} {
    set expected -1
    set finished 0
    set skipped ""
    set samples [dict create]
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            sequence_skipped: {
                if {$skipped ne ""} { error "second sequence_skipped: $line" }
                set skipped [string trim [string range [string trim $line] [string length sequence_skipped:] end]]
                if {$skipped eq ""} { error "sequence_skipped gives no reason: $line" }
            }
            sequence_begin {
                if {$expected >= 0} { error "second sequence_begin: $line" }
                if {[llength $words] != 4 || ![string is integer -strict [lindex $words 1]]
                    || ![is_number [lindex $words 2]] || ![is_number [lindex $words 3]]} {
                    error "garbled line: $line"
                }
                lassign $words - expected vdd previous_mv
            }
            sample {
                if {$expected < 0} { error "sample before sequence_begin: $line" }
                if {$finished} { error "sample after sequence_end: $line" }
                if {[llength $words] != 4} { error "garbled line: $line" }
                lassign $words - index vin_mv vout_mv
                if {![string is integer -strict $index] || ![is_number $vin_mv] || ![is_number $vout_mv]} {
                    error "garbled line: $line"
                }
                if {[dict exists $samples $index]} { error "sample $index appears twice" }
                dict set samples $index [list $vin_mv $vout_mv]
            }
            sequence_end {
                if {$expected < 0} { error "sequence_end before sequence_begin" }
                set finished 1
            }
        }
    }
    if {$skipped ne ""} {
        if {$expected >= 0 || [dict size $samples] > 0} { error "a sequence in a run that says that it skipped it" }
        return [dict create skipped $skipped]
    }
    if {$expected < 0} { error "no sequence" }
    if {!$finished} { error "the sequence is cut off" }
    if {$expected < 1} { error "the sequence announces $expected samples" }
    for {set index 0} {$index < $expected} {incr index} {
        if {![dict exists $samples $index]} { error "sample $index is missing" }
    }
    if {[dict size $samples] != $expected} { error "expected $expected samples, found [dict size $samples]" }
    if {$vdd <= 0} { error "supply of $vdd V in sequence_begin" }
    return [dict create skipped "" expected $expected vdd $vdd previous_mv $previous_mv samples $samples]
}
