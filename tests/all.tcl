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

# Test files run side by side, each in its own tclsh, as many at once as the
# ngspice runner would use
proc workers {} {
    lappend ::auto_path [file join $::root lib]
    package require unagate
    return [una::run::workers]
}

proc start_file {file scratch} {
    file mkdir $scratch
    set command [list [info nameofexecutable] $file -verbose pbse -tmpdir $scratch]
    set channel [open |[list {*}$command 2>@1] r]
    fconfigure $channel -blocking 0
    set ::outputs($file) {}
    fileevent $channel readable [list collect $file $channel]
    return $channel
}

proc collect {file channel} {
    append ::outputs($file) [read $channel]
    if {[eof $channel]} {
        fileevent $channel readable {}
        lappend ::ended $file
    }
}

# Results of one finished file: a list of {name status detail}, where status
# is PASSED, FAILED or SKIPPED, and the file's own output.
proc finish_file {file channel scratch} {
    set tail [file tail $file]
    set output $::outputs($file)
    fconfigure $channel -blocking 1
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

set outcomes {}
set running {}
set ended {}
set waiting $files
set limit [workers]
while {[llength $waiting] > 0 || [dict size $running] > 0} {
    while {[llength $waiting] > 0 && [dict size $running] < $limit} {
        set waiting [lassign $waiting file]
        set scratch [file join $root build tests [file tail $file].[pid]]
        if {[catch {start_file $file $scratch} channel]} {
            dict set outcomes $file [list [list [list [file tail $file] FAILED "cannot run it: $channel"]] {}]
        } else {
            dict set running $file [list $channel $scratch]
        }
    }
    if {[dict size $running] == 0} {
        continue
    }
    if {[llength $ended] == 0} {
        vwait ended
    }
    set finished $ended
    set ended {}
    foreach file $finished {
        lassign [dict get $running $file] channel scratch
        dict unset running $file
        if {[catch {finish_file $file $channel $scratch} outcome]} {
            set outcome [list [list [list [file tail $file] FAILED "cannot run it: $outcome"]] {}]
        }
        dict set outcomes $file $outcome
    }
}

set passed 0
set failed 0
set misses {}
set seen {}
foreach file $files {
    set tail [file tail $file]
    lassign [dict get $outcomes $file] results output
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
