package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] lib.tcl]

set verdict [file normalize [file join [file dirname [info script]] .. .ci verdict]]
set work [makeDirectory verdict_work]

proc run_verdict {lines status} {
    global verdict work
    set log [file join $work run.log]
    write_text $log [join $lines \n]
    return [list [catch {exec bash $verdict $log $status} output] $output]
}

# CASES
test verdict-pass {exit 0 with SIGNOFF PASS passes} -body {
    lindex [run_verdict {"drc  ok" "SIGNOFF PASS prims (signed off)"} 0] 0
} -result 0

test verdict-open {exit 0 with SIGNOFF OPEN passes} -body {
    lindex [run_verdict {"spec open" "SIGNOFF OPEN prims (not signed off)" ""} 0] 0
} -result 0

test verdict-exit0-no-line {exit 0 without a verdict line fails} -body {
    run_verdict {"Traceback (most recent call last):" "MemoryError"} 0
} -match glob -result {1 {*no verdict line*MemoryError*}}

test verdict-killed {a killed run fails even after a verdict line} -body {
    run_verdict {"SIGNOFF OPEN prims (not signed off)"} 137
} -match glob -result {1 {*exited 137*}}

test verdict-fail {SIGNOFF FAIL with exit 1 fails} -body {
    lindex [run_verdict {"SIGNOFF FAIL prims (not signed off)"} 1] 0
} -result 1

test verdict-fail-exit0 {SIGNOFF FAIL with exit 0 still fails} -body {
    lindex [run_verdict {"SIGNOFF FAIL prims (not signed off)"} 0] 0
} -result 1

test verdict-partial {SIGNOFF PARTIAL is not a whole run and fails} -body {
    lindex [run_verdict {"SIGNOFF PARTIAL prims"} 0] 0
} -result 1

test verdict-empty-log {an empty log fails} -body {
    lindex [run_verdict {} 0] 0
} -result 1

test verdict-missing-log {a missing log fails} -body {
    list [catch {exec bash $verdict [file join $work none.log] 0} output] $output
} -match glob -result {1 {*no log*}}

test verdict-garbled-status {a status that is not a number fails} -body {
    lindex [run_verdict {"SIGNOFF PASS prims"} killed] 0
} -result 1

cleanupTests
