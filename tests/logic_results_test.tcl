#!/usr/bin/env tclsh
# Logic bench result tests

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root tests check.tcl]
source [file join $root tests logic_results.tcl]

proc slurp {name} {
    global cases
    set file [open [file join $cases $name]]
    set text [read $file]
    close $file
    return $text
}

# run a command and return ok or the start of its error
proc outcome {script} {
    if {[catch {uplevel 1 $script} message]} { return "error: $message" }
    return ok
}

# read the case lists
puts "== case lists"
set list [read_case_list [file join $cases logic_list_known.txt]]
check "known list: names and expectations in order" {
    $list eq {linear_z8.3_c-3.0 rail edge_z1.6_c0.25 ready stop_down_first stop}}
foreach {name why message} {
    logic_list_garbled.txt "a line with three fields" "unparsed case line"
    logic_list_kind.txt    "an unknown expectation"   "unknown expectation"
    logic_list_twice.txt   "a case listed twice"      "listed twice"
    logic_list_empty.txt   "a list with no case"      "no cases"
    logic_list_missing.txt "a missing list"           "couldn't open"
} {
    set result [outcome {read_case_list [file join $cases $name]}]
    check "list fails on $why" {[string match "error: *$message*" $result]}
}

# read the verdict of one run
puts "== verdicts"
lassign [case_result [slurp logic_run_pass.log] edge_z1.6_c0.25] verdict line
check "passed run: pass" {$verdict eq "pass"}
check "passed run: its line" {[string match "pass edge_z1.6_c0.25: code 2, null 2,*" $line]}
lassign [case_result [slurp logic_run_fail.log] edge_z1.6_c0.25] verdict line
check "failed run: fail with its reason" {$verdict eq "fail" && [string match "*code off the null, code 5*" $line]}
foreach {name why message} {
    logic_run_none.log  "a run with no verdict"         "no verdict"
    logic_run_other.log "the verdict of another case"   "another case"
    logic_run_twice.log "two verdicts"                  "2 verdicts"
    logic_run_error.log "a fits file that lacks a code" "could not run"
} {
    set result [outcome {case_result [slurp $name] edge_z1.6_c0.25}]
    check "verdict fails on $why" {[string match "error: *$message*" $result]}
}

# count the failures
puts "== tally"
set pass {pass "pass a: ..."}
set fail {fail "FAIL b: ..."}
check "tally: one failure of three, first" {[tally [list $fail $pass $pass] 3] == 1}
check "tally: one failure of three, last" {[tally [list $pass $pass $fail] 3] == 1}
check "tally: two failures" {[tally [list $fail $pass $fail] 3] == 2}
check "tally: none" {[tally [list $pass $pass] 2] == 0}
check "tally fails on fewer cases than expected" {
    [string match "error: 2 cases ran, 3 expected" [outcome {tally [list $pass $pass] 3}]]}
check "tally fails on more cases than expected" {
    [string match "error: 3 cases ran, 2 expected" [outcome {tally [list $pass $pass $pass] 2}]]}
check "tally fails on an unknown result" {
    [string match "error: unknown result*" [outcome {tally [list $pass {skip "x"}] 2}]]}

# read a printed figure
puts "== figures"
set output "checks = 134\nreset_unknowns = 3\ncases = 158\nfailures = 12\n"
check "figure: reset_unknowns" {[figure $output reset_unknowns] == 3}
check "figure: failures" {[figure $output failures] == 12}
check "figure fails when missing" {[string match "error: no failures*" [outcome {figure "cases = 158\n" failures}]]}
check "figure fails when printed twice" {
    [string match "error: failures printed 2 times" [outcome {figure "failures = 0\nfailures = 1\n" failures}]]}
check "figure fails on a value that is no count" {
    [string match "error: failures is not a count*" [outcome {figure "failures = 1.5\n" failures}]]}
check "figure fails on a negative count" {
    [string match "error: failures is not a count*" [outcome {figure "failures = -1\n" failures}]]}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
