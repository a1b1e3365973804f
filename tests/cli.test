lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require tcltest
namespace import ::tcltest::*

package require unagate

set una [file join $una::root bin una]

# Exit status, stdout and stderr of bin/una
proc una {args} {
    set scratch [file join $una::root build tests cli-[pid]]
    file mkdir $scratch
    set err [file join $scratch err]
    try {
        set status 0
        set out [exec [info nameofexecutable] $::una {*}$args 2> $err]
    } trap CHILDSTATUS {message options} {
        set status [lindex [dict get $options -errorcode] 2]
        set out [string map {"child process exited abnormally" ""} $message]
    }
    set result [list $status [string trim $out] [string trim [una::util::contents $err]]]
    file delete -force -- $scratch
    return $result
}

test cli-executable "bin/una is an executable tclsh script" -body {
    list [file executable $una] [lindex [split [una::util::contents $una] \n] 0]
} -result {1 {#!/usr/bin/env tclsh}}

test cli-help "una help prints the usage and exits 0" -body {
    lassign [una help] status out err
    list $status [string match "usage:*una netlist KIT*una layout KIT*una signoff KIT*una run DECK*" $out] $err
} -result {0 1 {}}

test cli-no-command "una without a command exits 1" -body {
    una
} -result {1 {} {una: no command given; try "una help"}}

test cli-unknown-command "an unknown command exits 1" -body {
    una draw sky130
} -result {1 {} {una: unknown command "draw"; try "una help"}}

test cli-netlist-no-kit "una netlist without a kit exits 1" -body {
    una netlist
} -result {1 {} {una: usage: una netlist KIT ?SIZING NETLIST?}}

test cli-netlist-nokit "una netlist with an unknown kit exits 1" -body {
    una netlist nokit
} -result {1 {} {una: unknown kit "nokit": known kits are sky130 and ihp-sg13g2}}

test cli-run-no-kit "una run of a deck outside tests/cases/TAG needs -kit" -body {
    lindex [una run [file join $una::root tests cases run figures.sp]] 2
} -result {una: cannot tell the kit of tests/cases/run/figures.sp from its folder: give -kit sky130 or -kit ihp-sg13g2}

test cli-run-odd-options "una run with an option but no value exits 1" -body {
    una run [file join $una::root tests cases sky130 ron.sp] -corner
} -result {1 {} {una: usage: una run DECK ?-kit KIT? ?-corner CORNER? ...}}

test cli-run-sky130 "una run takes the kit from the deck's folder and cells relative to the current folder" -body {
    set here [pwd]
    cd [file join $una::root tests cases]
    try {
        lassign [una run sky130/ron.sp -cells known/ron_500.spice -name cli_ron_500] status out err
    } finally {
        cd $here
    }
    list $status [lrange [split $out \n] 0 2] [llength [split $out \n]] $err
} -result {0 {{ron_peak_ohm = 500} {ron_min_ohm = 500} {ron_ratio = 1}} 5 {}}

test cli-run-review "una run takes the kit from a deeper folder under tests/cases/TAG and a corner as a list" -body {
    lassign [una run [file join $una::root tests cases sky130 review c1_junction_dc.sp] \
        -corner "process tt vdd 1.8 temp 27" -name cli_review] status out err
    list $status [regexp {^junction_n_out_ma_dc = [0-9.e+-]+$} $out] $err
} -result {0 1 {}}

test cli-run-unknown-parameter "una run refuses a parameter that the deck does not set" -body {
    una run [file join $una::root tests cases sky130 review c1_junction_dc.sp] -params "nothere 1"
} -result {1 {} {una: deck "tests/cases/sky130/review/c1_junction_dc.sp" has no parameter "nothere" in its top-level .param lines}}

cleanupTests
