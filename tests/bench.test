lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require tcltest
namespace import ::tcltest::*

package require unagate
una::kit sky130

set root [file dirname [file dirname [file normalize [info script]]]]
set realRoot $una::root
set cases [file join $root tests cases]
set known [file join $root tests cases known]
set supply {tt 1.8 ss_hot 1.62 ff_cold 1.98}
set scratch [file join $root build tests bench-[pid]]
file mkdir $scratch

# A committed bench deck of the current kit around a known-answer circuit in
# place of the switch
proc known_job {bench fixture corner} {
    set tag [una::kit::get tag]
    return [list [file join $::cases $tag $bench.sp] -corner $corner \
        -cells [file join $::known $fixture.spice] -name known_${tag}_${fixture}_$corner]
}

proc known {bench fixture {corner tt}} {
    set key [list [una::kit::get tag] $bench $fixture $corner]
    if {[info exists ::knownRuns($key)]} {
        return $::knownRuns($key)
    }
    una::run::deck {*}[known_job $bench $fixture $corner]
}

# The runs that must pass go together onto the machine's cores first. The
# ones that must fail still run alone, in their tests.
proc prefetch {runs} {
    set keys {}
    set jobs {}
    foreach {bench fixture corner} $runs {
        lappend keys [list [una::kit::get tag] $bench $fixture $corner]
        lappend jobs [known_job $bench $fixture $corner]
    }
    foreach key $keys run [una::run::batch $jobs] {
        set ::knownRuns($key) [dict get $run figures]
    }
}

set runs {}
foreach corner {tt ss_hot ff_cold} {
    lappend runs ron ron_500 $corner ron ron_rise_top $corner ron ron_rise_bottom $corner
}
lappend runs ron ron_peak_mid tt pedestal pedestal_bump_up tt pedestal pedestal_bump_down tt
prefetch $runs

proc ron {fixture corner} {
    known ron $fixture $corner
}

# Returns each figure that misses with its value, so a failure shows what moved.
# The negated test counts a NaN as a miss.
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

# flat 500 ohm
foreach corner {tt ss_hot ff_cold} {
    test bench-ron-500-$corner "ron of a plain 500 ohm at $corner" -body {
        misses [ron ron_500 $corner] \
            ron_peak_ohm 500 0.5 \
            ron_min_ohm 500 0.5 \
            ron_ratio 1 0.001 \
            ron_span_gap_mv 0 1
    } -result {}
}

# rising toward one end, 500 ohm at the other
foreach corner {tt ss_hot ff_cold} {
    set vdd [dict get $supply $corner]
    set peak [expr {500 + 2000 * ($vdd - 0.2)}]

    test bench-ron-rise-top-$corner "ron peaking at the top of the range at $corner" -body {
        misses [ron ron_rise_top $corner] \
            ron_peak_ohm $peak [expr {0.005 * $peak}] \
            ron_peak_at_v [expr {$vdd - 0.1}] 0.001 \
            ron_min_ohm 500 2.5 \
            ron_span_gap_mv 0 1
    } -result {}

    test bench-ron-rise-bottom-$corner "ron peaking at the bottom of the range at $corner" -body {
        misses [ron ron_rise_bottom $corner] \
            ron_peak_ohm $peak [expr {0.005 * $peak}] \
            ron_peak_at_v 0.1 0.001 \
            ron_min_ohm 500 2.5 \
            ron_span_gap_mv 0 1
    } -result {}
}

# peak inside the range
test bench-ron-peak-mid-tt "ron peaking at 0.9 V, inside the range" -body {
    misses [ron ron_peak_mid tt] \
        ron_peak_ohm 2000 10 \
        ron_peak_at_v 0.9 0.001 \
        ron_span_gap_mv 0 1
} -result {}

# runs that must fail
test bench-ron-bad-model "a switch with an undefined model raises an error" -body {
    ron ron_bad_model tt
} -returnCodes error -match glob -result *

test bench-ron-open "an open switch gives no finite Ron and raises an error" -body {
    ron ron_open tt
} -returnCodes error -match glob -result *

# Pedestal, on the SKY130 deck, whose 17 points replaced the five of design
# review R4: a kick of 0.5 V times exp(-((vin - 0.63)/0.2)^2) through 10 fF.
# Its peak at 0.63 V lies between the grid points 0.6 and 0.7 V, and the five
# points 0.1, 0.5, ... 1.7 V would read two thirds of it at 0.5 V. The hold
# capacitor is the kit's MIM at its nominal 1 pF.
proc bump_mv {sign vin} {
    expr {$sign * 0.5 * exp(-pow(($vin - 0.63) / 0.2, 2)) * 10e-15 / (10e-15 + 1e-12) * 1e3}
}

foreach {sign name} {1 up -1 down} {
    test bench-pedestal-bump-$name "a pedestal bump of sign $sign peaking between grid points is read at 0.6 V" -body {
        set peak [bump_mv $sign 0.6]
        misses [known pedestal pedestal_bump_$name] \
            pedestal_mv [expr {abs($peak)}] [expr {0.005 * abs($peak)}] \
            pedestal_worst_mv $peak [expr {0.005 * abs($peak)}] \
            pedestal_at_v 0.6 1e-6 \
            pedestal_lo_mv [bump_mv $sign 0.1] 0.0005 \
            pedestal_hi_mv [bump_mv $sign 1.7] 0.0005 \
            pedestal_points 17 0
    } -result {}
}

# The other known answers run on the SG13G2 decks, whose models load in a
# tenth of the time of SKY130's, from the same templates. The range is 0.2 to
# 1.0 V at tt, the hold capacitor is the kit's MIM at its nominal 1 pF, and
# the source is 50 ohm.
una::kit ihp-sg13g2
prefetch {settle settle_up_slow tt settle settle_down_slow tt droop droop_current tt
    droop droop_to_vss tt droop droop_to_vdd tt feedthrough feedthrough_bottom tt
    feedthrough feedthrough_top tt}
set hold 1e-12
set source 50.0
set bottom 0.2
set top 1.0

proc settle_ns {ohm} {
    expr {($::source + $ohm) * $::hold * log(1000.0) * 1e9}
}

# The later of the two steps sets the figure, whichever comes first.
test bench-settle-up-slow "settling is the up step's 2 kohm RC when the up step is slower" -body {
    misses [known settle settle_up_slow] \
        settle_ns [settle_ns 2000] [expr {0.01 * [settle_ns 2000]}] \
        settle_up_ns [settle_ns 2000] [expr {0.01 * [settle_ns 2000]}] \
        settle_down_ns [settle_ns 1000] [expr {0.01 * [settle_ns 1000]}]
} -result {}

test bench-settle-down-slow "settling is the down step's 2 kohm RC when the down step is slower" -body {
    misses [known settle settle_down_slow] \
        settle_ns [settle_ns 2000] [expr {0.01 * [settle_ns 2000]}] \
        settle_up_ns [settle_ns 1000] [expr {0.01 * [settle_ns 1000]}] \
        settle_down_ns [settle_ns 2000] [expr {0.01 * [settle_ns 2000]}]
} -result {}

# Droop over the 50 ns window: I t / C, with I from the held level through
# 425 Mohm where the fixture has a resistor
proc droop_mv {amps} {
    expr {$amps * 50e-9 / $::hold * 1e3}
}

test bench-droop-current "a 4 nA sink droops -0.2 mV both ways" -body {
    misses [known droop droop_current] \
        droop_mv [droop_mv 4e-9] 0.002 \
        droop_up_mv [expr {-[droop_mv 4e-9]}] 0.002 \
        droop_down_mv [expr {-[droop_mv 4e-9]}] 0.002
} -result {}

test bench-droop-to-vss "a leak to vss droops most when the top is held, the second direction" -body {
    misses [known droop droop_to_vss] \
        droop_mv [droop_mv [expr {$top / 425e6}]] 0.001 \
        droop_up_mv [expr {-[droop_mv [expr {$bottom / 425e6}]]}] 0.0003 \
        droop_down_mv [expr {-[droop_mv [expr {$top / 425e6}]]}] 0.001
} -result {}

test bench-droop-to-vdd "a leak to vdd droops most when the bottom is held, the first direction" -body {
    misses [known droop droop_to_vdd] \
        droop_mv [droop_mv [expr {(1.2 - $bottom) / 425e6}]] 0.001 \
        droop_up_mv [droop_mv [expr {(1.2 - $bottom) / 425e6}]] 0.001 \
        droop_down_mv [droop_mv [expr {(1.2 - $top) / 425e6}]] 0.0003
} -result {}

test bench-droop-early "a switch still on when the input moves fails the run" -body {
    known droop droop_early
} -returnCodes error -match glob -result {*droop: a first reading lies more than 20 mV from the tracked level*}

# 10 fF from in to out, or 30 fF at one end of the range, into the 1 pF
proc coupling_db {femto} {
    expr {20 * log10($femto / ($femto + $::hold * 1e15))}
}

test bench-feedthrough-bottom "the worst feedthrough is the bottom level, the first of three" -body {
    misses [known feedthrough feedthrough_bottom] \
        feedthrough_db [coupling_db 30] 0.05 \
        feedthrough_at_v $bottom 1e-6
} -result {}

test bench-feedthrough-top "the worst feedthrough is the top level, the last of three" -body {
    misses [known feedthrough feedthrough_top] \
        feedthrough_db [coupling_db 30] 0.05 \
        feedthrough_at_v $top 1e-6
} -result {}

# The hold capacitor of the decks, as a second simulation: the capacitance
# deck's AC current into the schematic of tgth_cap, which the runner adds to
# a cells file without it, at each capacitor corner, against 1 pF times the
# kit table's factor that the predictions use. A kit's three corners run
# together.
proc capacitance {kit corner} {
    if {![info exists ::capacitances($kit)]} {
        una::kit $kit
        set deck [file join $::cases [una::kit::get tag] capacitance.sp]
        set corners {tt ss_hot ff_cold}
        set runs [una::run::batch [lmap name $corners {
            list $deck -corner $name -cells [file join $::known ron_500.spice] \
                -name capacitance_[una::kit::get tag]_$name
        }]]
        foreach name $corners run $runs {
            set factor [dict get [una::kit::get capacitor] [dict get [una::kit::corner $name] cap]]
            dict set ::capacitances($kit) $name [list [dict get $run figures hold_pf] $factor]
        }
    }
    lassign [dict get $::capacitances($kit) $corner] picofarads factor
    return [list [format %.4f $picofarads] [expr {abs($picofarads / $factor - 1) < 0.01}]]
}

# 16 units of 2 fF/um2 x (5.44 + 0.15 um)^2 on SKY130, and of
# 1.5 fF/um2 x 6.4^2 + 0.04 fF/um x 4 x 6.4 um on SG13G2
test bench-mim-sky130-nominal "the SKY130 hold capacitor is 16 x 62.50 fF at tt" -body {
    lindex [capacitance sky130 tt] 0
} -result 0.9999

test bench-mim-sg13g2-nominal "the SG13G2 hold capacitor is 16 x 62.46 fF at tt" -body {
    lindex [capacitance ihp-sg13g2 tt] 0
} -result 0.9994

foreach {kit corner} {sky130 ss_hot sky130 ff_cold ihp-sg13g2 ss_hot ihp-sg13g2 ff_cold} {
    test bench-mim-$kit-$corner "the $kit hold capacitor at $corner lies within 1 % of the kit table's factor" -body {
        lindex [capacitance $kit $corner] 1
    } -result 1
}
# The transient benches run under KLU. The architecture's section on CI and
# its budget allows that where both solvers print the same figures at one
# corner: within 0.03 mV for the pedestal and 1 % for any other figure. These
# runs hold the committed SG13G2 decks to that on the schematic of the
# committed switch at tt. The same comparison on the extracted SKY130 switch,
# where KLU saves the time, is a recorded run and not a test (the CI budget
# document, Solvers on the extracted switch).
una::kit ihp-sg13g2
set solverBenches {pedestal settle droop}
set solverJobs {}
foreach name $solverBenches {
    set deck [file join $cases sg13g2 $name.sp]
    set default [file join $scratch ${name}_default.sp]
    una::util::write $default [regsub -line {^(\.options.*) klu$} [una::util::contents $deck] {\1}]
    set cells [file join $realRoot design sg13g2 tgth.spice]
    lappend solverJobs [list $deck -corner tt -cells $cells -name solver_${name}_klu] \
        [list $default -corner tt -cells $cells -name solver_${name}_default]
}
set solverRuns [una::run::batch $solverJobs]

# Each figure of the KLU run that the default solver's run does not match
proc solver_misses {klu default} {
    set missed {}
    dict for {name value} $klu {
        set other [dict get $default $name]
        if {[string match pedestal_*_mv $name] || $name eq "pedestal_mv"} {
            set tolerance 0.03
        } else {
            set tolerance [expr {0.01 * abs($other)}]
        }
        if {!(abs($value - $other) <= $tolerance)} {
            lappend missed $name $value $other
        }
    }
    return $missed
}

foreach name $solverBenches {klu default} $solverRuns {
    test bench-solver-$name "the SG13G2 $name deck prints the same figures under KLU and the default solver at tt" -body {
        list [regexp -line {^\.options.* klu$} [una::util::contents [file join $cases sg13g2 $name.sp]]] \
            [solver_misses [dict get $klu figures] [dict get $default figures]]
    } -result {1 {}}
}

una::kit sky130

# una::bench: the committed decks' titles, and input it refuses
proc decks {folder} {
    lsort [glob -nocomplain -tails -directory $folder -types f * .*]
}

test bench-title "each deck's title names una::bench, its command and its template" -body {
    set titles {}
    foreach name $una::bench::benches {
        lappend titles [lindex [split [una::util::contents [file join $::cases sky130 $name.sp]] \n] 0]
    }
    llength [lsearch -all -glob $titles "*generated by una::bench tg (tclsh bin/una bench sky130) from benches/tg/*.sp"]
} -result 9

test bench-thd-amplitude "the thd deck's sine spans the range at the nominal supply, 0.8 V on SKY130 and 0.4 V on SG13G2" -body {
    lmap tag {sky130 sg13g2} {
        regexp -line {^\.param .*amplitude=(\S+)} [una::util::contents [file join $::cases $tag thd.sp]] -> amplitude
        set amplitude
    }
} -result {0.8 0.4}

test bench-unknown-bench "an unknown bench name is refused and no deck is written" -body {
    set folder [file join $scratch unknown]
    list [catch {una::bench tg -into $folder -benches {settle nosuch}} message] $message [decks $folder]
} -result {1 {una::bench: unknown bench "nosuch": known benches are ron, settle, pedestal, droop, feedthrough, thd, noise, ktc, capacitance} {}}

test bench-unknown-block "an unknown block is refused" -body {
    una::bench sh -into [file join $scratch block]
} -returnCodes error -result {una::bench: unknown block "sh": known blocks are tg}

test bench-range-outside "a range that leaves the supply at ss_hot is refused and no deck is written" -setup {
    set saved $una::kit::state
    dict set una::kit::state margin 0.85
} -body {
    set folder [file join $scratch range]
    list [catch {una::bench tg -into $folder} message] $message [file exists $folder]
} -cleanup {
    set una::kit::state $saved
} -result {1 {una::bench: the input range 0.85 to 0.77 V lies outside the ss_hot supply of 1.62 V} 0}

test bench-range-edge "a range of zero width at ss_hot is refused, and one of 20 mV is typed out" -setup {
    set saved $una::kit::state
} -body {
    dict set una::kit::state margin 0.81
    set refused [catch {una::bench tg -into [file join $scratch zero]} message]
    dict set una::kit::state margin 0.8
    set written [llength [una::bench tg -into [file join $scratch narrow]]]
    list $refused $message $written
} -cleanup {
    set una::kit::state $saved
} -result {1 {una::bench: the input range 0.81 to 0.81 V lies outside the ss_hot supply of 1.62 V} 9}

test bench-spice-suffixes "values are typed with SPICE's scale suffixes" -body {
    lmap value {1e-7 1e-10 50 5e6 0.5 2.5e-14} {una::bench::spice $value}
} -result {100n 100p 50 5meg 500m 25f}

test bench-range-negative "a negative margin puts the range outside the supply" -setup {
    set saved $una::kit::state
    dict set una::kit::state margin -0.1
} -body {
    una::bench tg -into [file join $scratch negative]
} -cleanup {
    set una::kit::state $saved
} -returnCodes error -result {una::bench: the input range -0.1 to 1.9 V lies outside the tt supply of 1.8 V}

# A scratch project with the kit table or a template changed
proc scratch_project {name from to {template {}}} {
    set project [file join $::scratch $name]
    file delete -force -- $project
    foreach folder {kits signoff benches/tg} {
        file mkdir [file join $project $folder]
    }
    foreach file [glob -directory [file join $::realRoot signoff] *.limits.toml] {
        file copy $file [file join $project signoff]
    }
    foreach file [glob -directory [file join $::realRoot benches tg] *.sp] {
        file copy $file [file join $project benches tg]
    }
    file copy [file join $::realRoot kits layout.tcl] [file join $project kits]
    set text [una::util::contents [file join $::realRoot kits sky130.tcl]]
    if {$from ne ""} {
        if {[string first $from $text] < 0} {
            error "\"$from\" is not in kits/sky130.tcl"
        }
        set text [string map [list $from $to] $text]
    }
    una::util::write [file join $project kits sky130.tcl] $text
    if {$template ne ""} {
        lassign $template file old new
        set path [file join $project benches tg $file]
        una::util::write $path [string map [list $old $new] [una::util::contents $path]]
    }
    return $project
}

proc in_project {project script} {
    set una::root $project
    try {
        uplevel 1 $script
    } finally {
        set una::root $::realRoot
        una::kit sky130
    }
}

test bench-kit-no-testbench "a kit table without its testbench entry is refused" -body {
    set project [scratch_project notestbench "testbench {source 50 clock 10e6 edge 100e-12}" ""]
    in_project $project {
        list [catch {una::kit sky130} message] $message
    }
} -result {1 {kit table "kits/sky130.tcl" has no "testbench"}}

test bench-kit-no-edge "a testbench entry without the clock edge is refused" -body {
    set project [scratch_project noedge "clock 10e6 edge 100e-12" "clock 10e6"]
    in_project $project {
        list [catch {una::kit sky130} message] $message
    }
} -result {1 {kit sky130 testbench has no edge}}

# The decks drive the clocks with the committed sizing's edge, and with the
# testbench's in a project that has no sizing
proc edge_in_deck {project} {
    in_project $project {
        una::kit sky130
        set deck [lindex [una::bench tg -into [file join $project out] -benches pedestal] 0]
        regexp {edge=(\S+)} [una::util::contents $deck] -> edge
        return $edge
    }
}

test bench-edge-sizing "the decks take the 141 ps edge of the committed sizing" -body {
    set project [scratch_project edgesized {} {}]
    file mkdir [file join $project design sky130]
    una::util::write [file join $project design sky130 tgth.size.tcl] \
        "set sizing {kit sky130 topology plain style staggered ln 0.15 lp 0.25 wn 140 wp 200 finger 10 kdn 0.57 kdp 0.55 driver 8 edge 141}\n"
    edge_in_deck $project
} -result 141p

test bench-edge-testbench "with no sizing, the decks take the testbench's 100 ps edge" -body {
    edge_in_deck [scratch_project edgebare {} {}]
} -result 100p

test bench-edge-garbled "a sizing whose edge is not a number is refused" -body {
    set project [scratch_project edgegarbled {} {}]
    file mkdir [file join $project design sky130]
    una::util::write [file join $project design sky130 tgth.size.tcl] \
        "set sizing {kit sky130 topology plain style staggered ln 0.15 lp 0.25 wn 140 wp 200 finger 10 kdn 0.57 kdp 0.55 driver 8 edge fast}\n"
    edge_in_deck $project
} -returnCodes error -match glob -result {*edge*fast*}

test bench-template-placeholder "a template with an unknown placeholder is refused and no deck is written" -body {
    set project [scratch_project placeholder {} {} {droop.sp "wait=8n" "wait=@wait@"}]
    in_project $project {
        una::kit sky130
        set folder [file join $project out]
        list [catch {una::bench tg -into $folder} message] $message [file exists $folder]
    }
} -result {1 {una::bench: template "benches/tg/droop.sp" holds the unknown placeholder @wait@} 0}

test bench-template-missing "a missing template is refused and no deck is written" -body {
    set project [scratch_project notemplate {} {}]
    file delete [file join $project benches tg feedthrough.sp]
    in_project $project {
        una::kit sky130
        set folder [file join $project out]
        list [catch {una::bench tg -into $folder} message] $message [file exists $folder]
    }
} -result {1 {una::bench: template "benches/tg/feedthrough.sp" does not exist} 0}

file delete -force -- $scratch
cleanupTests
