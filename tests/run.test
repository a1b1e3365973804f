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

proc job {name args} {
    list [file join $::cases $name.sp] -cells $::cells {*}$args
}

# UNA_JOBS as the file found it, put back after each test that sets it
set callerJobs [expr {[info exists env(UNA_JOBS)] ? [list $env(UNA_JOBS)] : {}}]

proc restorejobs {} {
    if {[llength $::callerJobs] == 0} {
        unset -nocomplain ::env(UNA_JOBS)
    } else {
        set ::env(UNA_JOBS) [lindex $::callerJobs 0]
    }
}

# A batch under a root of its own, so that every run folder it leaves can be
# listed. Returns the batch's return code, its result and the folders left.
# The pool gets exactly WORKERS whatever the machine's processor count, so
# that a batch of three runs the same on two cores as on eight.
proc pooled {workers jobs} {
    set una::root [file join $::scratch pool[incr ::pools]]
    set ::env(UNA_JOBS) $workers
    rename una::run::processors ::machine_processors
    proc una::run::processors {} {return 64}
    try {
        set code [catch {una::run::batch $jobs} result]
        set left [lmap folder [glob -nocomplain -tails -directory [file join $una::root build runs] * .*] {
            if {$folder in {. ..}} continue
            set folder
        }]
        return [list $code $result [lsort $left]]
    } finally {
        rename una::run::processors {}
        rename ::machine_processors una::run::processors
        set una::root $::realRoot
        restorejobs
    }
}
set pools 0

# header and figures, SKY130
una::kit sky130

test run-sky130-figures "supply, parameter and temperature reach the deck at ss_hot" -body {
    misses [fixture figures -corner ss_hot -params {load 2e-3}] \
        supply_v 1.62 1e-9 \
        load_v 2 1e-9 \
        temp_v [expr {1 + 0.01 * (125 - 27)}] 1e-9
} -result {}

test run-sky130-header "the header follows the title line, and the deck's own .param is edited in place" -body {
    lines figures.sp 9
} -result [list \
    {run fixture: the supply, a parameter, the temperature and the cells show in the figures} \
    .param\ vdd=1.62 .temp\ 125 \
    ".lib \"$env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice\" ss" \
    ".include \"$env(PDK_ROOT)/sky130A/libs.tech/combined/continuous/parameters_res_high.spice\"" \
    ".include \"$env(PDK_ROOT)/sky130A/libs.tech/combined/continuous/parameters_cap_high.spice\"" \
    ".include \"$cells\"" \
    .param\ load=0.002 \
    {vsupply vdd 0 {vdd}}]

test run-sky130-header-nominal "a corner with nominal passives adds no parameter file" -body {
    fixture figures -corner sf -params {load 2e-3}
    lsearch -all -inline -glob [lines figures.sp 8] *parameters_*
} -result {}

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

# Clock generator in the header. With clk held high, phi is high and phib
# low through the committed sizing's generator, while the cells file's own
# generator holds them at 0.3 and 0.9 V.
set clkgenDeck [file join $scratch clkgen.sp]
una::util::write $clkgenDeck {run fixture: clk held high through tgth_clkgen
xclk clk phi phib vdd vss tgth_clkgen
vsupply vdd 0 {vdd}
vground vss 0 0
vclk clk 0 {vdd}

.control
op
let phi_v = v(phi)
let phib_v = v(phib)
echo "phi_v = $&phi_v"
echo "phib_v = $&phib_v"
.endc

.end
}
set clkgenCells [file join $scratch clkgen.spice]
una::util::write $clkgenCells {* run fixture cells: a clock generator of two sources
.subckt tgth_clkgen clk phi phib vdd vss
vphi phi vss 0.3
vphib phib vss 0.9
.ends tgth_clkgen
}

proc clkgen_subcircuits {text} {
    regexp -all -line -nocase {^\s*\.subckt\s+tgth_clkgen\s} $text
}

test run-clkgen-committed "a deck clocked through tgth_clkgen on cells without it gets the committed sizing's generator in its header" -body {
    set figures [una::run::deck $clkgenDeck -cells $cells -name run_clkgen_committed]
    set text [una::util::contents [file join $una::run::last clkgen.sp]]
    set at [string first [una::netlist::clkgen [una::netlist::sizing]] $text]
    list [clkgen_subcircuits $text] [expr {$at > 0 && $at < [string first "\nxclk " $text]}] \
        [misses $figures phi_v 1.2 0.01 phib_v 0 0.01]
} -result {1 1 {}}

test run-clkgen-own "a deck whose cells file holds its own tgth_clkgen gets no second one" -body {
    set figures [una::run::deck $clkgenDeck -cells $clkgenCells -name run_clkgen_own]
    set text [una::util::contents [file join $una::run::last clkgen.sp]]
    list [clkgen_subcircuits $text] [regexp -all -line {^XC} $text] [misses $figures phi_v 0.3 1e-9 phib_v 0.9 1e-9]
} -result {0 0 {}}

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

test run-killed "an ngspice killed by a signal fails the run" -body {
    refused killed
} -match glob -result {ngspice was killed by SIGKILL on tests/cases/run/killed.sp*}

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

test run-corner-unknown-key "a corner with a key other than process, vdd, temp, res and cap is refused" -body {
    fixture figures -corner {process ss vdd 1.3 temp -40 seed 3}
} -returnCodes error -result {corner "process ss vdd 1.3 temp -40 seed 3": unknown key "seed": a corner has process, vdd and temp, and may have res and cap}

test run-corner-unknown-passive "a capacitor corner that the kit does not have is refused" -body {
    fixture figures -corner {process ss vdd 1.3 temp -40 cap high}
} -returnCodes error -result {corner "process ss vdd 1.3 temp -40 cap high": kit ihp-sg13g2 has no cap corner "high": known are nominal, wcs, bcs}

test run-corner-passives "a crossing of slow devices and high capacitance loads the kit's wcs capacitor section" -body {
    fixture figures -corner {process ss vdd 1.08 temp -40 cap wcs} -params {load 1e-3}
    lsearch -all -inline -glob [lines figures.sp 8] *corner*.lib*
} -result [list \
    ".lib \"$env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib\" mos_ss" \
    ".lib \"$env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib\" res_typ" \
    ".lib \"$env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib\" cap_wcs"]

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

# worker pool
test run-workers-unset "without UNA_JOBS every processor is a worker" -setup {
    unset -nocomplain env(UNA_JOBS)
} -body {
    expr {[una::run::workers] == [exec nproc]}
} -cleanup restorejobs -result 1

test run-workers-one "UNA_JOBS=1 gives one worker" -setup {
    set env(UNA_JOBS) 1
} -body {
    una::run::workers
} -cleanup restorejobs -result 1

test run-workers-cap "UNA_JOBS above the processor count gives the processor count" -setup {
    set env(UNA_JOBS) [expr {[exec nproc] + 100}]
} -body {
    expr {[una::run::workers] == [exec nproc]}
} -cleanup restorejobs -result 1

test run-workers-zeros "leading zeros are read as decimal" -setup {
    set env(UNA_JOBS) 08
} -body {
    expr {[una::run::workers] == min(8, [exec nproc])}
} -cleanup restorejobs -result 1

test run-workers-refused "UNA_JOBS that is not a whole number of 1 or more is refused" -body {
    lmap value {0 -1 1.5 abc {} nan 000 { 2}} {
        set env(UNA_JOBS) $value
        catch una::run::workers message
        set message
    }
} -cleanup restorejobs -result [list \
    {UNA_JOBS must be a whole number of 1 or more, not "0"} \
    {UNA_JOBS must be a whole number of 1 or more, not "-1"} \
    {UNA_JOBS must be a whole number of 1 or more, not "1.5"} \
    {UNA_JOBS must be a whole number of 1 or more, not "abc"} \
    {UNA_JOBS must be a whole number of 1 or more, not ""} \
    {UNA_JOBS must be a whole number of 1 or more, not "nan"} \
    {UNA_JOBS must be a whole number of 1 or more, not "000"} \
    {UNA_JOBS must be a whole number of 1 or more, not " 2"}]

test run-workers-cpuinfo "without nproc the processors are counted in /proc/cpuinfo" -setup {
    unset -nocomplain env(UNA_JOBS)
    set expected [exec grep -c ^processor /proc/cpuinfo]
    set path $env(PATH)
    file mkdir [file join $scratch nothing]
    set env(PATH) [file join $scratch nothing]
    unset -nocomplain auto_execs(nproc)
} -body {
    expr {[una::run::workers] == $expected}
} -cleanup {
    set env(PATH) $path
    unset -nocomplain auto_execs(nproc)
    restorejobs
} -result 1

test run-workers-batch "a bad UNA_JOBS stops a batch before any run folder is made" -body {
    pooled abc [list [job figures -params {load 1e-3} -name batch_first]]
} -result {1 {UNA_JOBS must be a whole number of 1 or more, not "abc"} {}}

# The first job runs about a second and the others a few tens of
# milliseconds, so with two workers the others finish first.
test run-batch-order "a batch on two workers returns each job's figures in job order" -setup {
    set env(UNA_JOBS) 2
} -body {
    set runs [una::run::batch [list \
        [job slow -name batch_slow] \
        [job figures -params {load 2e-3} -name batch_figures] \
        [job measures -name batch_measures] \
        [job largest -name batch_largest]]]
    lassign [lmap run $runs {dict get $run figures}] slow figures measures largest
    list [misses $slow settled 0.0068 2e-4] \
        [misses $figures supply_v 1.2 1e-9 load_v 2 1e-9 temp_v 1 1e-9] \
        [misses $measures peak 2 1e-9 charge 1e-9 1e-12 delay 0.5e-9 1e-12] \
        $largest
} -cleanup restorejobs -result {{} {} {} {largest 1e+308}}

test run-batch-folders "each job runs in its own folder, numbered in job order, and leaves una::run::last alone" -setup {
    set una::root [file join $scratch pool[incr pools]]
    set env(UNA_JOBS) 2
    set before $una::run::last
} -body {
    set runs [una::run::batch [list \
        [job figures -params {load 1e-3} -name batch_same] \
        [job measures -name batch_same] \
        [job largest -name batch_same]]]
    set folders [lmap run $runs {dict get $run folder}]
    list [lmap folder $folders {file tail $folder}] \
        [lmap folder $folders {lsort [glob -tails -directory $folder *]}] \
        [expr {$una::run::last eq $before}]
} -cleanup {
    set una::root $realRoot
    restorejobs
} -result {{batch_same-1 batch_same-2 batch_same-3} {{figures.sp ngspice.log} {measures.sp ngspice.log} {largest.sp ngspice.log}} 1}

test run-batch-empty "an empty batch returns an empty list" -body {
    una::run::batch {}
} -result {}

test run-batch-caller "the caller's folder and environment are back after a batch that passes and one that fails" -setup {
    set here [pwd]
    set pdk [expr {[info exists env(PDK)] ? [list $env(PDK)] : {}}]
    set env(PDK) caller
    cd $scratch
} -body {
    set runs [una::run::batch [list [job device -corner ff_cold -name batch_caller]]]
    set current [dict get [lindex $runs 0] figures on_current_ua]
    set after [list [pwd] $env(PDK)]
    unset env(PDK)
    catch {una::run::batch [list [job nonfinite -name batch_caller] [job largest -name batch_caller]]}
    list [expr {$current > 1 && $current < 10000}] $after [pwd] [info exists env(PDK)]
} -cleanup {
    cd $here
    if {[llength $pdk] == 0} {
        unset -nocomplain env(PDK)
    } else {
        set env(PDK) [lindex $pdk 0]
    }
} -result [list 1 [list $scratch caller] $scratch 0]

# A failed run leaves no folder. The jobs that passed keep theirs, as a single
# run that passes does.
test run-batch-failure "when the second of three fails, the error names it and the other two keep their folders" -body {
    pooled 3 [list \
        [job figures -params {load 1e-3} -name batch_first] \
        [job nonfinite -name batch_second] \
        [job measures -name batch_third]]
} -result [list 1 "[file join $cases nonfinite.sp]: gain: \"nan\" is not a finite number in line \"gain = nan\"\n(other jobs: 0 failed, 0 not started)" {batch_first-1 batch_third-1}]

test run-batch-failure-serial "on one worker, the job after a failure is not started" -body {
    pooled 1 [list \
        [job figures -params {load 1e-3} -name batch_first] \
        [job nonfinite -name batch_second] \
        [job measures -name batch_third]]
} -result [list 1 "[file join $cases nonfinite.sp]: gain: \"nan\" is not a finite number in line \"gain = nan\"\n(other jobs: 0 failed, 1 not started)" {batch_first-1}]

test run-batch-failures "of two failures, the first in job order is reported" -body {
    pooled 3 [list \
        [job figures -params {load 1e-3} -name batch_first] \
        [job twice -name batch_second] \
        [job nonfinite -name batch_third]]
} -result [list 1 "[file join $cases twice.sp] prints gain twice\n(other jobs: 1 failed, 0 not started)" {batch_first-1}]

test run-batch-killed "a job killed by a signal fails the batch" -body {
    pooled 2 [list [job largest -name batch_first] [job killed -name batch_second]]
} -match glob -result [list 1 "ngspice was killed by SIGKILL on [file join $cases killed.sp]*(other jobs: 0 failed, 0 not started)" batch_first-1]

# bad jobs, refused before any run folder is made
test run-batch-option "a job with an unknown option starts nothing" -body {
    pooled 2 [list \
        [job figures -params {load 1e-3} -name batch_first] \
        [job figures -cornr tt -name batch_second] \
        [job measures -name batch_third]]
} -result {1 {job 2 of 3: una::run::deck: unknown option "-cornr": known options are -corner, -cells, -params, -name, -require, -header} {}}

test run-batch-no-deck "a job with a missing deck starts nothing" -body {
    pooled 2 [list \
        [job figures -params {load 1e-3} -name batch_first] \
        [job measures -name batch_second] \
        [job nothere -name batch_third]]
} -result [list 1 "job 3 of 3: deck \"[file join $cases nothere.sp]\" does not exist" {}]

test run-batch-parameter "a job with a bad parameter starts nothing" -body {
    pooled 2 [list [job figures -params {load 1e-3} -name batch_first] [job figures -params {load nan} -name batch_second]]
} -result {1 {job 2 of 2: parameter load: "nan" is not a finite number} {}}

test run-batch-name "a job with a bad run name starts nothing" -body {
    pooled 2 [list [job figures -params {load 1e-3} -name batch_first] [job largest -name ../escape]]
} -result {1 {job 2 of 2: run name "../escape" may hold only letters, digits and _ . + -} {}}

test run-batch-blank "a job without a deck starts nothing" -body {
    pooled 2 [list [job largest -name batch_first] {}]
} -result {1 {job 2 of 2: a job needs at least a deck} {}}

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
