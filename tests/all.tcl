set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set options [dict create -dir $here -pending [file join $root signoff pending]]
if {[llength $argv] % 2 != 0} {
    puts stderr "usage: tclsh tests/all.tcl ?-dir DIR? ?-pending FILE?"
    exit 1
}
foreach {option value} $argv {
    if {![dict exists $options $option]} {
        puts stderr "all.tcl: unknown option \"$option\": known options are -dir and -pending"
        exit 1
    }
    dict set options $option [file normalize $value]
}
set folder [dict get $options -dir]
set pendingFile [dict get $options -pending]

# Listed misses: rows "unagate:case:TEST reason" in signoff/pending
proc read_pending {path} {
    set listed {}
    set problems {}
    if {![file exists $path]} {
        return [list $listed $problems]
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        set line [string trim $line]
        if {![string match unagate:case:* $line]} {
            continue
        }
        if {![regexp {^unagate:case:(\S+)\s+(\S.*)$} $line -> name reason]} {
            lappend problems "row \"$line\" in [file tail $path] gives no reason"
            continue
        }
        if {[dict exists $listed $name]} {
            lappend problems "unagate:case:$name is listed twice in [file tail $path]"
            continue
        }
        dict set listed $name $reason
    }
    return [list $listed $problems]
}

# One test file in its own tclsh. Returns a list of {name status detail}, where
# status is PASSED, FAILED or SKIPPED, and the file's own output.
proc run_file {file scratch} {
    set tail [file tail $file]
    file mkdir $scratch
    set command [list [info nameofexecutable] $file -verbose pbse -tmpdir $scratch]
    set channel [open |[list {*}$command 2>@1] r]
    set output [read $channel]
    set exit 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set exit "exit status [lindex $code 2]"
        } else {
            set exit [string trim $message]
        }
    }
    file delete -force -- $scratch

    # Verbose tcltest output
    set results {}
    set seen {}
    set summary {}
    set problems {}
    foreach line [split $output \n] {
        set name {}
        if {[regexp {^\+\+\+\+ (\S+) PASSED$} $line -> name]} {
            set status PASSED
            set detail {}
        } elseif {[regexp {^==== (\S+) FAILED$} $line -> name]} {
            set status FAILED
            set detail {}
        } elseif {[regexp {^\+\+\+\+ (\S+) SKIPPED: (.*)$} $line -> name detail]} {
            set status SKIPPED
            set detail "skipped: $detail"
        } elseif {[regexp {^\S+:\tTotal\t(\d+)\tPassed\t(\d+)\tSkipped\t(\d+)\tFailed\t(\d+)$} $line -> total passed skipped failed]} {
            lappend summary [list $total $passed $skipped $failed]
        }
        if {$name ne ""} {
            if {$name in $seen} {
                lappend problems "test $name is reported twice"
            }
            lappend seen $name
            lappend results [list $name $status $detail]
        }
    }

    # A file is only trusted when its counts agree with what it printed.
    if {$exit ne "0"} {
        lappend problems "the file ended with $exit"
    }
    if {[llength $summary] != 1} {
        lappend problems "tcltest printed [llength $summary] summary lines instead of one"
    } else {
        lassign [lindex $summary 0] total passed skipped failed
        set counts [dict create PASSED 0 FAILED 0 SKIPPED 0]
        foreach result $results {
            dict incr counts [lindex $result 1]
        }
        if {$total != [llength $results] || $passed != [dict get $counts PASSED]
                || $skipped != [dict get $counts SKIPPED] || $failed != [dict get $counts FAILED]} {
            lappend problems "its summary (total $total, passed $passed, skipped $skipped, failed $failed) does not match the tests it reported"
        }
        if {$total == 0} {
            lappend problems "it ran no test"
        }
    }
    if {[llength $problems] > 0} {
        lappend results [list $tail FAILED [join $problems {; }]]
    }
    return [list $results $output]
}

lassign [read_pending $pendingFile] listed errors
set files [lsort [glob -nocomplain -directory $folder *.test]]
if {[llength $files] == 0} {
    lappend errors "no test file in $folder"
}

set passed 0
set failed 0
set misses {}
set seen {}
foreach file $files {
    set tail [file tail $file]
    if {[catch {run_file $file [file join $root build tests $tail.[pid]]} outcome]} {
        set outcome [list [list [list $tail FAILED "cannot run it: $outcome"]] {}]
    }
    lassign $outcome results output
    set filePassed 0
    set fileFailed 0
    set shown 0
    foreach result $results {
        lassign $result name status detail
        lappend seen $name
        set listedHere [dict exists $listed $name]
        if {$status eq "PASSED"} {
            if {$listedHere} {
                lappend errors "unagate:case:$name is listed in [file tail $pendingFile] but passes: remove the row"
            } else {
                incr filePassed
            }
            continue
        }
        if {$listedHere} {
            lappend misses "unagate:case:$name  [dict get $listed $name]"
            continue
        }
        incr fileFailed
        if {!$shown} {
            puts "---- output of $tail"
            puts [string trimright $output]
            puts "----"
            set shown 1
        }
        puts "FAILED $name ($tail)[expr {$detail eq "" ? "" : ": $detail"}]"
    }
    puts "$tail: $filePassed passed, $fileFailed failed"
    incr passed $filePassed
    incr failed $fileFailed
}

dict for {name reason} $listed {
    if {$name ni $seen} {
        lappend errors "unagate:case:$name is listed in [file tail $pendingFile] but no such test ran: remove the row"
    }
}
foreach miss $misses {
    puts "listed miss: $miss"
}
foreach message $errors {
    puts "error: $message"
    incr failed
}
puts "[llength $misses] listed misses"
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
