lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require tcltest
namespace import ::tcltest::*

package require unagate

set realRoot $una::root
set cases [file join $realRoot tests cases run]
set cells [file join $cases cells.spice]
set scratch [file join $realRoot build tests run-[pid]]
file mkdir $scratch

proc fixture {name args} {
    una::run::deck [file join $::cases $name.sp] -cells $::cells -name run_$name {*}$args
}

proc lines {file count} {
    lrange [split [una::util::contents [file join $una::run::last $file]] \n] 0 [expr {$count - 1}]
}

# Returns each figure that misses with its value
proc misses {figures args} {
    set missed {}
    foreach {name expected tolerance} $args {
        set value [dict get $figures $name]
        if {!(abs($value - $expected) <= $tolerance)} {
            lappend missed $name $value
        }
    }
    return $missed
}

# header and figures, SKY130
una::kit sky130

test run-sky130-figures "supply, parameter and temperature reach the deck at ss_hot" -body {
    misses [fixture figures -corner ss_hot -params {load 2e-3}] \
        supply_v 1.62 1e-9 \
        load_v 2 1e-9 \
        temp_v [expr {1 + 0.01 * (125 - 27)}] 1e-9
} -result {}

test run-sky130-header "the header follows the title line" -body {
    lines figures.sp 7
} -result [list \
    {run fixture: the supply, a parameter, the temperature and the cells show in the figures} \
    .param\ vdd=1.62 .param\ load=0.002 .temp\ 125 \
    ".lib \"$env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice\" ss" \
    ".include \"$cells\"" \
    {vsupply vdd 0 {vdd}}]

test run-sky130-spiceinit "the run folder has one thread and a fixed seed" -body {
    una::util::contents [file join $una::run::last .spiceinit]
} -result "set num_threads=1\nset rndseed=1\n"

# SG13G2
una::kit ihp-sg13g2

test run-sg13g2-spiceinit "SG13G2 adds the kit's own .spiceinit lines" -body {
    fixture figures -params {load 1e-3}
    set lines [split [una::util::contents [file join $una::run::last .spiceinit]] \n]
    list [lrange $lines 0 1] [llength [lsearch -all -glob $lines osdi*psp103.osdi*]]
} -result {{{set num_threads=1} {set rndseed=1}} 1}

test run-sg13g2-device "an SG13G2 device runs, so the OSDI modules and PDK were found" -body {
    set current [dict get [fixture device -corner ff_cold] on_current_ua]
    expr {$current > 1 && $current < 10000}
} -result 1

test run-vdd-override "a vdd parameter takes the place of the corner's" -body {
    misses [fixture figures -corner tt -params {vdd 1.5 load 1e-3}] supply_v 1.5 1e-9 load_v 1 1e-9
} -result {}

test run-require "required figures that were printed pass" -body {
    dict keys [fixture figures -params {load 1e-3} -require {supply_v temp_v}]
} -result {supply_v load_v temp_v}

test run-folders "each run gets its own numbered folder" -setup {
    set una::root $scratch
} -body {
    set folders {}
    foreach count {1 2 3} {
        una::run::deck [file join $cases figures.sp] -cells $cells -params {load 1e-3} -name counting
        lappend folders [file tail $una::run::last]
    }
    list $folders [lsort [glob -directory [file join $scratch build runs] -tails *]]
} -cleanup {
    set una::root $realRoot
} -result {{counting-1 counting-2 counting-3} {counting-1 counting-2 counting-3}}

# runs that must fail
test run-nonfinite "a figure of nan is refused with the deck and the line" -body {
    fixture nonfinite
} -returnCodes error -match glob -result {tests/cases/run/nonfinite.sp: gain: "nan" is not a finite number in line "gain = nan" (log build/runs/run_nonfinite-*/ngspice.log)}

test run-twice "a figure printed twice is refused" -body {
    fixture twice
} -returnCodes error -match glob -result {tests/cases/run/twice.sp prints gain twice*}

test run-error "an unknown cell makes ngspice fail, and the error names the deck" -body {
    fixture error
} -returnCodes error -match glob -result {ngspice failed on tests/cases/run/error.sp: *no_such_cell*}

test run-vector "a print of a missing vector fails" -body {
    fixture vector
} -returnCodes error -match glob -result {ngspice failed on tests/cases/run/vector.sp: *nothere is not available*}

test run-silent "a run that prints no figure fails" -body {
    fixture silent
} -returnCodes error -match glob -result {tests/cases/run/silent.sp printed no figure*}

test run-status "a non-zero exit fails even with a clean log" -body {
    fixture status
} -returnCodes error -match glob -result {ngspice exited with status 3 on tests/cases/run/status.sp*}

test run-missing-figure "a required figure that was not printed fails" -body {
    fixture figures -params {load 1e-3} -require {supply_v missing_v}
} -returnCodes error -match glob -result {tests/cases/run/figures.sp did not print missing_v*}

test run-missing-parameter "a parameter the deck needs but nobody gives fails" -body {
    fixture figures
} -returnCodes error -match glob -result {ngspice failed on tests/cases/run/figures.sp: *}

# input refused before ngspice starts
test run-no-deck "a missing deck is refused" -body {
    una::run::deck [file join $cases nothere.sp] -cells $cells
} -returnCodes error -result {deck "tests/cases/run/nothere.sp" does not exist}

test run-no-cells "a missing cells file is refused" -body {
    una::run::deck [file join $cases figures.sp] -cells [file join $cases nothere.spice]
} -returnCodes error -result {cells file "tests/cases/run/nothere.spice" does not exist}

test run-unknown-corner "an unknown corner is refused" -body {
    fixture figures -corner ss_cold
} -returnCodes error -match glob -result {unknown corner "ss_cold" for kit ihp-sg13g2*}

test run-no-value "an option without a value is refused" -body {
    fixture figures -params {load 1e-3} -corner
} -returnCodes error -result {una::run::deck: option -corner has no value}

test run-parameter-nan "a parameter of nan is refused" -body {
    fixture figures -params {load nan}
} -returnCodes error -result {parameter load: "nan" is not a finite number}

test run-parameter-pairs "parameters come in pairs" -body {
    fixture figures -params {load}
} -returnCodes error -result {una::run::deck: -params needs name and value pairs, got "load"}

test run-bad-name "a run name with a slash is refused" -body {
    una::run::deck [file join $cases figures.sp] -cells $cells -params {load 1e-3} -name ../escape
} -returnCodes error -result {run name "../escape" may hold only letters, digits and _ . + -}

# command line
test run-command-line "una run prints the figures as name = value" -body {
    exec [info nameofexecutable] [file join $realRoot bin una] run [file join $cases figures.sp] \
        -kit ihp-sg13g2 -cells $cells -params {load 1e-3} -name run_command_line
} -result "supply_v = 1.2\nload_v = 1\ntemp_v = 1"

test run-command-line-error "una run reports an error on stderr and exits 1" -body {
    set status [catch {exec [info nameofexecutable] [file join $realRoot bin una] run \
        [file join $cases nonfinite.sp] -kit ihp-sg13g2 -cells $cells} message options]
    set code [dict get $options -errorcode]
    list $status [lindex $code 0] [lindex $code 2] [string match {una: tests/cases/run/nonfinite.sp: gain: *} $message]
} -result {1 CHILDSTATUS 1 1}

file delete -force -- $scratch
cleanupTests
