# Logic bench case lists and results

set logic_kinds {ready rail stop either stops}

# read the case list that logic_cases writes, one "NAME KIND" a line
proc read_case_list {path} {
    global logic_kinds
    set file [open $path]
    set text [read $file]
    close $file
    set cases {}
    set seen [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} continue
        if {![regexp {^(\S+) (\S+)$} $line - name kind]} {
            error "$path:$number: unparsed case line \"$line\""
        }
        if {$kind ni $logic_kinds} {
            error "$path:$number: unknown expectation \"$kind\""
        }
        if {[dict exists $seen $name]} {
            error "$path:$number: case $name listed twice"
        }
        dict set seen $name 1
        lappend cases $name $kind
    }
    if {[llength $cases] == 0} {
        error "$path: no cases"
    }
    return $cases
}

# return pass or fail and the verdict line of one case's run
proc case_result {output name} {
    if {[regexp -line {^ERROR (.*)$} $output - message]} {
        error "case $name could not run: $message"
    }
    set verdicts [regexp -all -inline -line {^(?:pass|FAIL) \S+: .+$} $output]
    if {[llength $verdicts] == 0} {
        error "case $name printed no verdict"
    }
    if {[llength $verdicts] > 1} {
        error "case $name printed [llength $verdicts] verdicts"
    }
    set line [lindex $verdicts 0]
    if {![regexp {^(pass|FAIL) (\S+): } $line - verdict found] || $found ne $name} {
        error "case $name printed the verdict of another case: $line"
    }
    return [list [expr {$verdict eq "pass" ? "pass" : "fail"}] $line]
}

# count the failed cases, and refuse a run of any other length than expected
proc tally {results expected} {
    if {[llength $results] != $expected} {
        error "[llength $results] cases ran, $expected expected"
    }
    set failures 0
    foreach result $results {
        switch -- [lindex $result 0] {
            pass {}
            fail { incr failures }
            default { error "unknown result \"[lindex $result 0]\"" }
        }
    }
    return $failures
}

# return the one whole number that an output prints as "name = N"
proc figure {output name} {
    set values [regexp -all -inline -line "^$name = (\\S+)\$" $output]
    if {[llength $values] == 0} {
        error "no $name in the output"
    }
    if {[llength $values] > 2} {
        error "$name printed [expr {[llength $values] / 2}] times"
    }
    set value [lindex $values 1]
    if {![string is integer -strict $value] || $value < 0} {
        error "$name is not a count: $value"
    }
    return $value
}
