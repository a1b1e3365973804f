lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require tcltest
namespace import ::tcltest::*

package require unagate

set all [file join $una::root tests all.tcl]
set scratch [file join $una::root build tests runner-[pid]]

proc put {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# A folder of fixture test files, and the pending list beside it
proc suite {files pending} {
    file delete -force -- $::scratch
    file mkdir [file join $::scratch suite]
    foreach name $files {
        put [file join $::scratch suite $name.test] [dict get $::fixtures $name]
    }
    if {$pending ne "none"} {
        put [file join $::scratch pending] $pending
    }
}

# Exit status of all.tcl and its last line, plus any lines matching PATTERN
proc run_all {{pattern {}}} {
    set status 0
    try {
        set output [exec [info nameofexecutable] $::all -dir [file join $::scratch suite] \
            -pending [file join $::scratch pending] 2>@1]
    } trap CHILDSTATUS {message options} {
        set status [lindex [dict get $options -errorcode] 2]
        set output [string map {"\nchild process exited abnormally" ""} $message]
    }
    set lines [split [string trimright $output] \n]
    set result [list $status [lindex $lines end]]
    if {$pattern ne ""} {
        lappend result [lsearch -all -inline -regexp $lines $pattern]
    }
    return $result
}

set header "package require tcltest\nnamespace import ::tcltest::*\n"
set fixtures [dict create \
    good "${header}test fix-pass {passes} -body {expr 1} -result 1\ncleanupTests\n" \
    bad "${header}test fix-fail {fails} -body {expr 1} -result 2\ncleanupTests\n" \
    crash "${header}test fix-before {passes} -body {expr 1} -result 1\nerror boom\ncleanupTests\n" \
    skip "${header}test fix-skip {skipped} -constraints nothere -body {expr 1} -result 1\ncleanupTests\n" \
    empty "${header}cleanupTests\n"]

test runner-all-pass "passing files give exit 0 and the closing count" -setup {
    suite {good} none
} -body {
    run_all
} -result {0 {1 passed, 0 failed}}

test runner-unlisted-failure "an unlisted failure gives exit 1" -setup {
    suite {good bad} none
} -body {
    run_all {^FAILED }
} -result {1 {1 passed, 1 failed} {{FAILED fix-fail (bad.test)}}}

test runner-listed-miss "a listed failure is printed as a listed miss and does not fail the run" -setup {
    suite {good bad} "tgth_sky130:spec:thd not met yet\nunagate:case:fix-fail  known to fail for now\n"
} -body {
    run_all {^listed miss}
} -result {0 {1 passed, 0 failed} {{listed miss: unagate:case:fix-fail  known to fail for now}}}

test runner-listed-pass "a listed test that passes is an error" -setup {
    suite {good bad} "unagate:case:fix-fail known\nunagate:case:fix-pass stale row\n"
} -body {
    run_all {^error:}
} -result {1 {0 passed, 1 failed} {{error: unagate:case:fix-pass is listed in pending but passes: remove the row}}}

test runner-listed-missing "a listed test that does not exist is an error" -setup {
    suite {good} "unagate:case:fix-gone gone\n"
} -body {
    run_all {^error:}
} -result {1 {1 passed, 1 failed} {{error: unagate:case:fix-gone is listed in pending but no such test ran: remove the row}}}

test runner-row-without-reason "a row without a reason is an error" -setup {
    suite {good bad} "unagate:case:fix-fail\n"
} -body {
    run_all {^error:}
} -result {1 {1 passed, 2 failed} {{error: row "unagate:case:fix-fail" in pending gives no reason}}}

test runner-crash "a file that crashes is a failure, after the tests it did run" -setup {
    suite {crash} none
} -body {
    run_all {^FAILED }
} -result {1 {1 passed, 1 failed} {{FAILED crash.test (crash.test): the file ended with exit status 1; tcltest printed 0 summary lines instead of one}}}

test runner-skip "a skipped test is a failure" -setup {
    suite {skip} none
} -body {
    run_all {^FAILED }
} -result {1 {0 passed, 1 failed} {{FAILED fix-skip (skip.test): skipped: nothere}}}

test runner-empty "a file that runs no test is a failure" -setup {
    suite {empty} none
} -body {
    run_all {^FAILED }
} -result {1 {0 passed, 1 failed} {{FAILED empty.test (empty.test): it ran no test}}}

test runner-no-files "a folder without test files is a failure" -setup {
    suite {} none
} -body {
    run_all
} -result {1 {0 passed, 1 failed}}

file delete -force -- $scratch
cleanupTests
