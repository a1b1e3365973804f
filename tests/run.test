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

# The error of a run that must fail, once no run folder of it is left
proc refused {name args} {
    set before [folders $name]
    if {![catch {fixture $name {*}$args} message]} {
        return "ran, with $message"
    }
    set left [lmap folder [folders $name] {
        if {$folder in $before} continue
        set folder
    }]
    if {[llength $left] > 0} {
        return "left [join $left { and }] after: $message"
    }
    return $message
}

proc folders {name} {
    lsort [glob -nocomplain -tails -directory [file join $una::root build runs] -- run_$name-* .run_$name.*]
}

# header and figures, SKY130
una::kit sky130

test run-sky130-figures "supply, parameter and temperature reach the deck at ss_hot" -body {
    misses [fixture figures -corner ss_hot -params {load 2e-3}] \
        supply_v 1.62 1e-9 \
        load_v 2 1e-9 \
        temp_v [expr {1 + 0.01 * (125 - 27)}] 1e-9
} -result {}

test run-sky130-header "the header follows the title line, and the deck's own .param is edited in place" -body {
    lines figures.sp 7
} -result [list \
    {run fixture: the supply, a parameter, the temperature and the cells show in the figures} \
    .param\ vdd=1.62 .temp\ 125 \
    ".lib \"$env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice\" ss" \
    ".include \"$cells\"" \
    .param\ load=0.002 \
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

test run-largest "the largest double is a figure" -body {
    fixture largest
} -result {largest 1e+308}

test run-measures "measures give the value before the time or window they print after it" -body {
    misses [fixture measures] peak 2 1e-9 charge 1e-9 1e-12 delay 0.5e-9 1e-12
} -result {}

test run-params "the corner's supply and the caller's values replace the deck's own, on a continued .param too" -body {
    misses [fixture params -params {first 3}] supply_v 1.2 1e-9 third_v 5 1e-9 include_v 0.25 1e-9 inner_v 0.5 1e-9
} -result {}

test run-corner-values "a corner given as process, supply and temperature" -body {
    misses [fixture figures -corner {process ss vdd 1.3 temp -40}] \
        supply_v 1.3 1e-9 load_v 1 1e-9 temp_v [expr {1 + 0.01 * (-40 - 27)}] 1e-9
} -result {}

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

# runs that must fail, leaving no run folder
test run-nonfinite "a figure of nan is refused with the deck and the line" -body {
    refused nonfinite
} -result {tests/cases/run/nonfinite.sp: gain: "nan" is not a finite number in line "gain = nan"}

test run-overflow "a figure just past the largest double is refused" -body {
    refused overflow
} -result {tests/cases/run/overflow.sp: overflow: "1e309" is not a finite number in line "overflow = 1e309"}

test run-empty "a figure printed without a value is refused, though another one is fine" -body {
    refused empty
} -result {tests/cases/run/empty.sp printed a line that is not a figure: "value ="}

test run-twice "a figure printed twice is refused" -body {
    refused twice
} -result {tests/cases/run/twice.sp prints gain twice}

test run-error "an unknown cell makes ngspice fail, and the error names the deck" -body {
    refused error
} -match glob -result {ngspice failed on tests/cases/run/error.sp: *no_such_cell*}

test run-divide "a figure that ngspice cannot evaluate fails on ngspice's error" -body {
    refused divide
} -match glob -result {ngspice failed on tests/cases/run/divide.sp: Error: argument out of range for divide*}

test run-failed-measure "a failed measure fails the run, though another figure is fine" -body {
    refused failedmeas
} -match glob -result {ngspice failed on tests/cases/run/failedmeas.sp: Error: measure  late *}

test run-failed-quiet-measure "a failed measure sent to /dev/null still fails the run" -body {
    refused failedquiet
} -match glob -result {ngspice failed on tests/cases/run/failedquiet.sp: Error: measure  late *}

test run-vector "a print of a missing vector fails" -body {
    refused vector
} -match glob -result {ngspice failed on tests/cases/run/vector.sp: *nothere is not available*}

test run-silent "a run that prints no figure fails" -body {
    refused silent
} -result {tests/cases/run/silent.sp printed no figure}

test run-status "a non-zero exit fails even with a clean log, and shows the log's end" -body {
    refused status
} -match glob -result "ngspice exited with status 3 on tests/cases/run/status.sp, ending:\n*gain = 1\nngspice-45 done"

test run-missing-figure "a required figure that was not printed fails" -body {
    refused figures -params {load 1e-3} -require {supply_v missing_v}
} -result {tests/cases/run/figures.sp did not print missing_v}

test run-missing-parameter "a parameter the deck uses but never sets fails" -body {
    refused undefined
} -match glob -result {ngspice failed on tests/cases/run/undefined.sp: Undefined parameter \[load\]*}

test run-unknown-parameter "a parameter that no .param line of the deck sets is refused" -body {
    refused params -params {fourth 1}
} -result {deck "tests/cases/run/params.sp" has no parameter "fourth" in its top-level .param lines}

test run-subcircuit-parameter "a parameter set only inside a subcircuit is refused" -body {
    refused params -params {inner 1}
} -result {deck "tests/cases/run/params.sp" has no parameter "inner" in its top-level .param lines}

test run-parameter-no-value "a parameter without a value is refused" -body {
    refused params -params {first {}}
} -result {parameter first: "" is not a finite number}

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

test run-corner-unknown-key "a corner with a key other than process, vdd and temp is refused" -body {
    fixture figures -corner {process ss vdd 1.3 temp -40 res high}
} -returnCodes error -result {corner "process ss vdd 1.3 temp -40 res high": unknown key "res": a corner has process, vdd and temp}

test run-corner-no-temp "a corner without a temperature is refused" -body {
    fixture figures -corner {process ss vdd 1.3}
} -returnCodes error -result {corner "process ss vdd 1.3" has no temp}

test run-corner-process "a corner of an unknown process is refused" -body {
    fixture figures -corner {process xx vdd 1.3 temp 27}
} -returnCodes error -match glob -result {unknown process "xx" for kit ihp-sg13g2*}

test run-corner-nan "a corner supply of nan is refused" -body {
    fixture figures -corner {process tt vdd nan temp 27}
} -returnCodes error -result {corner vdd: "nan" is not a finite number}

test run-corner-zero "a corner supply of zero is refused" -body {
    fixture figures -corner {process tt vdd 0 temp 27}
} -returnCodes error -result {corner "process tt vdd 0 temp 27": vdd must be above 0}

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
