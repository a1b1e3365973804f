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
        -cells [clocked $fixture] -name known_${tag}_${fixture}_$corner]
}

# A fixture's cells file with the stand-in clock generator of
# tests/cases/known/clkgen_ideal.spice, unless it stands in for the clock
# generator itself
proc clocked {fixture} {
    set text [una::util::contents [file join $::known $fixture.spice]]
    if {[regexp -nocase -line {^\s*\.subckt\s+tgth_clkgen\s} $text]} {
        return [file join $::known $fixture.spice]
    }
    set path [file join $::scratch clocked $fixture.spice]
    if {![file isfile $path]} {
        una::util::write $path "$text\n[una::util::contents [file join $::known clkgen_ideal.spice]]"
    }
    return $path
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
    feedthrough feedthrough_top tt skew skew_phi_first tt skew skew_phib_first tt
    skew skew_worst_bottom tt skew skew_worst_top tt}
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

# Skew, around stand-in clock generators of ideal ramps. The deck's clk
# crosses 50 % at 50 ns on the hold edge and at 100 ns on the track edge,
# and each fixture places its ramps' midpoints against those times. phi
# falls over 200 ps and phib rises over 300 ps at the hold edge, so their
# 10 to 90 % times are 160 and 240 ps. The levels are 0.2, 0.6 and 1.0 V.
test bench-skew-phi-first "phi 15 ps ahead of phib at the hold edge reads as +15 ps on the hold edge" -body {
    misses [known skew skew_phi_first] \
        edge_skew_ps 15 0.5 \
        edge_skew_signed_ps 15 0.5 \
        edge_skew_edge 1 0
} -result {}

test bench-skew-phib-first "phib 15 ps ahead of phi at the track edge reads as -15 ps on the track edge" -body {
    misses [known skew skew_phib_first] \
        edge_skew_ps 15 0.5 \
        edge_skew_signed_ps -15 0.5 \
        edge_skew_edge 2 0
} -result {}

test bench-skew-worst-bottom "a hold gap of 25, 15 and 5 ps over the levels is worst at the bottom, the first level" -body {
    misses [known skew skew_worst_bottom] \
        edge_skew_ps 25 0.5 \
        edge_skew_signed_ps 25 0.5 \
        edge_skew_at_v $bottom 1e-6 \
        edge_skew_edge 1 0
} -result {}

test bench-skew-worst-top "a hold gap of -5, -15 and -25 ps over the levels is worst at the top, the last level" -body {
    misses [known skew skew_worst_top] \
        edge_skew_ps 25 0.5 \
        edge_skew_signed_ps -25 0.5 \
        edge_skew_at_v $top 1e-6 \
        edge_skew_edge 1 0
} -result {}

test bench-skew-edge-times "the hold edge's 10 to 90 % times are the ramps' own 160 and 240 ps" -body {
    lmap fixture {skew_phi_first skew_phib_first skew_worst_bottom skew_worst_top} {
        misses [known skew $fixture] phi_fall_ps 160 1 phib_rise_ps 240 1
    }
} -result {{} {} {} {}}

# The skew row's 20 ps with its margin of 1.25 puts the bound at 16 ps
set skewLimit [dict get [una::size::limits [una::size::problem \
    {-vdd 1.2 -ch 1p -fclk 10meg -range {0.2 1.0} -thd -60}]] edge_skew]

proc skew_score {value} {
    una::size::score $::skewLimit $value
}

test bench-skew-row "a skew read at 25 ps misses the 20 ps row and one read at 15 ps meets it" -body {
    list [dict get $skewLimit max] [dict get $skewLimit margin] \
        [expr {[skew_score [dict get [known skew skew_worst_bottom] edge_skew_ps]] > 1.0}] \
        [expr {[skew_score [dict get [known skew skew_phi_first] edge_skew_ps]] <= 1.0}]
} -result {20.0 1.25 1 1}

test bench-skew-row-edge "a skew of exactly 16 ps meets the row" -body {
    expr {[skew_score 16] <= 1.0}
} -result 1

test bench-skew-phi-stuck "a phi that never falls fails the run on its measure and gives no figure" -body {
    known skew skew_phi_stuck
} -returnCodes error -match glob -result {ngspice failed on tests/cases/sg13g2/skew.sp: Error: measure  phi_hold *}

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
        if {$name in $una::bench::welled} {
            continue
        }
        lappend titles [lindex [split [una::util::contents [file join $::cases sky130 $name.sp]] \n] 0]
    }
    llength [lsearch -all -glob $titles "*generated by una::bench tg (tclsh bin/una bench sky130) from benches/tg/*.sp"]
} -result 10

test bench-thd-amplitude "the thd deck's sine spans the range at the nominal supply, 0.8 V on SKY130 and 0.4 V on SG13G2" -body {
    lmap tag {sky130 sg13g2} {
        regexp -line {^\.param .*amplitude=(\S+)} [una::util::contents [file join $::cases $tag thd.sp]] -> amplitude
        set amplitude
    }
} -result {0.8 0.4}

test bench-unknown-bench "an unknown bench name is refused and no deck is written" -body {
    set folder [file join $scratch unknown]
    list [catch {una::bench tg -into $folder -benches {settle nosuch}} message] $message [decks $folder]
} -result {1 {una::bench: unknown bench "nosuch": known benches are ron, settle, pedestal, droop, feedthrough, thd, noise, ktc, capacitance, skew, bias} {}}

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
} -result {1 {una::bench: the input range 0.81 to 0.81 V lies outside the ss_hot supply of 1.62 V} 10}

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

# The decks drive clk into the clock generator, which makes the switch's
# edges, so clk keeps the testbench's edge whatever the sizing asks for.
test bench-edge-sizing "the decks take the testbench's 100 ps edge on clk, not the committed sizing's 141 ps" -body {
    set project [scratch_project edgesized {} {}]
    file mkdir [file join $project design sky130]
    una::util::write [file join $project design sky130 tgth.size.tcl] \
        "set sizing {kit sky130 topology plain style staggered ln 0.15 lp 0.25 wn 140 wp 200 finger 10 kdn 0.57 kdp 0.55 driver 8 edge 141}\n"
    edge_in_deck $project
} -result 100p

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
    set project [scratch_project placeholder {} {} {droop.sp "wait=8n" "wait=@delay@"}]
    in_project $project {
        una::kit sky130
        set folder [file join $project out]
        list [catch {una::bench tg -into $folder} message] $message [file exists $folder]
    }
} -result {1 {una::bench: template "benches/tg/droop.sp" holds the unknown placeholder @delay@} 0}

test bench-template-missing "a missing template is refused and no deck is written" -body {
    set project [scratch_project notemplate {} {}]
    file delete [file join $project benches tg feedthrough.sp]
    in_project $project {
        una::kit sky130
        set folder [file join $project out]
        list [catch {una::bench tg -into $folder} message] $message [file exists $folder]
    }
} -result {1 {una::bench: template "benches/tg/feedthrough.sp" does not exist} 0}

# Well blocks of the templates, kept only for a sizing whose topology is well
set plainSizing {kit sky130 topology plain style staggered ln 0.15 lp 0.25 wn 100 wp 200 finger 10 kdn 0.57 kdp 0.54 driver 8 edge 141}
set wellSizing [dict merge $plainSizing {topology well wwell 2 wait 5}]

# Line number of the COUNTth line MARKER of a scratch project's template
proc marker_line {project file marker count} {
    set lines [split [una::util::contents [file join $project benches tg $file]] \n]
    expr {[lindex [lsearch -all -exact $lines $marker] [expr {$count - 1}]] + 1}
}

proc refused_decks {project} {
    in_project $project {
        una::kit sky130
        set folder [file join $project out]
        list [catch {una::bench tg -into $folder} message] $message [file exists $folder]
    }
}

test bench-block-unclosed "a template whose well block is never closed is refused and no deck is written" -body {
    refused_decks [scratch_project unclosed {} {} [list droop.sp "*@end\n" ""]]
} -result {1 {una::bench: template "benches/tg/droop.sp" leaves a well block open at its end} 0}

set strayProject [scratch_project stray {} {} [list ron.sp "vground vss 0 0\n" "vground vss 0 0\n*@end\n"]]
test bench-block-stray "a template that closes a well block it did not open is refused and no deck is written" -body {
    refused_decks $strayProject
} -result [list 1 "una::bench: template \"benches/tg/ron.sp\" closes a well block at line [marker_line $strayProject ron.sp *@end 1] that it did not open" 0]

# The second *@well goes in before the wait of the settle deck's own block
set nestedProject [scratch_project nested {} {} [list settle.sp ".param wdelay=@wait@\n" "*@well\n.param wdelay=@wait@\n"]]
test bench-block-nested "a template that opens a well block inside another is refused and no deck is written" -body {
    refused_decks $nestedProject
} -result [list 1 "una::bench: template \"benches/tg/settle.sp\" opens a well block at line [marker_line $nestedProject settle.sp *@well 2] inside another" 0]

# Names of the decks that una::bench wrote, and each distinct port line,
# count of well window sources and count of block markers among them. The
# capacitance deck holds tgth_cap alone, so it is left out.
proc deck_summary {written} {
    set names {}
    set summaries {}
    foreach path $written {
        set name [file rootname [file tail $path]]
        lappend names $name
        if {$name eq "capacitance"} {
            continue
        }
        set text [una::util::contents $path]
        lappend summaries [list [join [regexp -all -line -inline {^xdut .*$} $text] |] \
            [regexp -all -line {^v(wi|wib|wrb) } $text] [regexp -all -line {^\*@} $text]]
    }
    list $names [lsort -unique $summaries]
}

test bench-plain-decks "a plain sizing's decks drive the six ports and no well window" -body {
    deck_summary [una::bench tg -into [file join $scratch plainsized] -sizing $plainSizing]
} -result {{ron settle pedestal droop feedthrough thd noise ktc capacitance skew} {{{xdut in out phi phib vdd vss tgth_switch} 0 0}}}

test bench-well-decks "a well sizing's decks drive the nine ports, wi, wib and wrb, with the sizing's wait" -body {
    set written [una::bench tg -into [file join $scratch wellsized] -sizing $wellSizing]
    set waits {}
    foreach path $written {
        foreach {-> wait} [regexp -all -inline {wdelay=(\S+)} [una::util::contents $path]] {
            lappend waits $wait
        }
    }
    list {*}[deck_summary $written] [lsort -unique $waits]
} -result {{ron settle pedestal droop feedthrough thd noise ktc capacitance skew bias} {{{xdut in out phi phib wi wib wrb vdd vss tgth_switch} 3 0}} 5n}

# The skew deck loads the clocks with the whole switch, so a well sizing's
# windows must be driven there as in the other decks.
test bench-skew-well-windows "the skew deck of a well sizing drives wi, wib and wrb" -body {
    set written [una::bench tg -into [file join $scratch skewwell] -sizing $wellSizing -benches skew]
    regexp -all -line {^v(wi|wib|wrb) } [una::util::contents [lindex $written 0]]
} -result 3

foreach {name topology sizing} [list committed plain {} tswitch tswitch [dict merge $plainSizing {topology tswitch}]] {
    test bench-bias-$name "the bias bench of the $name sizing, $topology, is refused and no deck is written" -body {
        set folder [file join $scratch bias_$name]
        set options [list -into $folder -benches bias]
        if {$sizing ne ""} {
            lappend options -sizing $sizing
        }
        list [catch {una::bench tg {*}$options} message] $message [file exists $folder]
    } -result [list 1 "una::bench: bench bias is for the gate with a switched well, and the sizing's topology is $topology" 0]
}

test bench-bias-well "the bias bench of a well sizing is typed alone when it is asked for" -body {
    set written [una::bench tg -into [file join $scratch biasonly] -sizing $wellSizing -benches bias]
    list [file tail $written] [lindex [split [una::util::contents $written] \n] 0]
} -result {bias.sp {bias: forward bias of the switched well's junctions and overlap of its windows over full-range steps through the track edge, generated by una::bench tg (tclsh bin/una bench sky130) from benches/tg/bias.sp}}

test bench-benches-empty "an empty -benches is refused and no deck is written" -body {
    set folder [file join $scratch nobench]
    list [catch {una::bench tg -into $folder -benches {}} message] $message [file exists $folder]
} -result {1 {una::bench: -benches names no bench: known benches are ron, settle, pedestal, droop, feedthrough, thd, noise, ktc, capacitance, skew, bias} 0}

foreach {name about sizing pattern} [list \
        no-wait "a well sizing without wait" [dict remove $wellSizing wait] {una::bench -sizing has no "wait"*} \
        garbled-wait "a wait of \"soon\"" [dict merge $wellSizing {wait soon}] {una::bench -sizing wait: "soon" is not a finite number} \
        other-kit "a sizing for SG13G2" [dict merge $wellSizing {kit ihp-sg13g2}] {una::bench -sizing is for kit "ihp-sg13g2"*} \
        not-a-dict "an odd list" {kit sky130 topology} {una::bench -sizing is not a dict*}] {
    test bench-sizing-$name "-sizing with $about is refused and no deck is written" -body {
        set folder [file join $scratch sizing_$name]
        list [catch {una::bench tg -into $folder -sizing $sizing} message] $message [file exists $folder]
    } -match glob -result [list 1 $pattern 0]
}

proc bytes {path} {
    set channel [open $path rb]
    try {
        return [read $channel]
    } finally {
        close $channel
    }
}

test bench-committed-unchanged "the decks typed for both kits' committed sizings are the committed ones, byte for byte" -body {
    set counts {}
    set changed {}
    foreach kit {sky130 ihp-sg13g2} {
        una::kit $kit
        set written [una::bench tg -into [file join $scratch committed]]
        lappend counts [llength $written]
        foreach path $written {
            set committed [file join $cases [una::kit::get tag] [file tail $path]]
            if {![file exists $committed] || [bytes $path] ne [bytes $committed]} {
                lappend changed [una::kit::get tag]/[file tail $path]
            }
        }
    }
    list $counts $changed
} -cleanup {
    una::kit sky130
} -result {{10 10} {}}

# The bias bench, typed for a well sizing of SG13G2, around stand-ins whose
# well node is a source. At tt the range is 0.2 to 1.0 V and vdd is 1.2 V.
una::kit ihp-sg13g2
set biasSizing {kit ihp-sg13g2 topology well style staggered ln 0.25 lp 0.13 wn 6 wp 12 finger 2 kdn 0.54 kdp 0.52 driver 2 edge 100 wwell 2 wait 5}
set biasDeck [lindex [una::bench tg -into [file join $scratch welled] -sizing $biasSizing -benches bias] 0]
set wellRows [una::size::verify::rows $biasSizing {}]

# A copy of the bias deck with FROM replaced by TO
proc bias_copy {name from to} {
    set text [una::util::contents $::biasDeck]
    if {[string first $from $text] < 0} {
        error "the bias deck holds no \"$from\""
    }
    una::util::write [file join $::scratch bias_$name.sp] [string map [list $from $to] $text]
}

# The return window made SHIFT earlier
proc bias_shifted {name shift} {
    set from "vwrb wrb 0 pulse(\{vdd\} 0 \{period/2+edge/2\}"
    bias_copy $name $from "vwrb wrb 0 pulse(\{vdd\} 0 \{period/2+edge/2-$shift\}"
}

proc bias_job {deck fixture args} {
    list $deck -corner tt -cells [clocked $fixture] \
        -name known_sg13g2_[file rootname [file tail $deck]]_$fixture {*}$args
}

set biasRuns {}
set biasJobs [list \
    out [bias_job $biasDeck bias_out_worst] \
    vdd [bias_job $biasDeck bias_vdd_worst] \
    early [bias_job [bias_shifted early 500e-12] bias_out_worst] \
    clear [bias_job [bias_shifted clear 15e-12] bias_out_worst] \
    touching [bias_job [bias_shifted touching 25e-12] bias_out_worst]]
foreach key [dict keys $biasJobs] run [una::run::batch [dict values $biasJobs]] {
    dict set biasRuns $key [dict get $run figures]
}

# Largest forward bias, both orders: the out side first and worst, then the
# well over vdd, third in the deck's order, worst
test bench-bias-out-worst "the out-side junction's 0.31 V is the largest forward bias over the well's 0.29 V above vdd" -body {
    misses [dict get $biasRuns out] \
        forward_bias_v 0.31 0.001 \
        forward_bias_junction 1 0 \
        bias_out_well_v 0.31 0.001 \
        bias_in_well_v 0.2 0.001 \
        bias_well_vdd_v 0.29 0.001 \
        bias_vss_well_v -0.29 0.001 \
        bias_vss_in_v -0.2 0.001
} -result {}

test bench-bias-vdd-worst "the well's 0.29 V above vdd is the largest forward bias over the out side's 0.27 V" -body {
    misses [dict get $biasRuns vdd] \
        forward_bias_v 0.29 0.001 \
        forward_bias_junction 3 0 \
        bias_out_well_v 0.27 0.001 \
        bias_in_well_v 0.2 0.001 \
        bias_well_vdd_v 0.29 0.001 \
        bias_vss_well_v -0.33 0.001 \
        bias_vss_in_v -0.2 0.001
} -result {}

# Forward bias row
proc bias_score {value} {
    una::size::score [dict get $::wellRows forward_bias] $value
}

test bench-bias-row-past "a forward bias read at 0.31 V misses the 0.3 V row and one read at 0.29 V meets it" -body {
    list [expr {[bias_score [dict get $biasRuns out forward_bias_v]] > 1.0}] \
        [expr {[bias_score [dict get $biasRuns vdd forward_bias_v]] <= 1.0}]
} -result {1 1}

test bench-bias-row-edge "a forward bias of exactly 0.3 V meets the row" -body {
    expr {[bias_score 0.3] <= 1.0}
} -result 1

# The bench cannot read below about 0 V, since the well sits on vdd in hold,
# but the row is one-sided.
test bench-bias-row-reverse "a peak 0.4 V reverse, every junction off, meets the row" -body {
    expr {[bias_score -0.4] <= 1.0}
} -result 1

# Window overlap: the largest at any one of the run's two hold edges and two
# track edges, from the crossings. With the sizing's 100 ps edge and 5 ns
# wait, a window is on once it is 10 ps into an edge, a tenth of the swing.
# The in window's hold edge runs from 49.95 to 50.05 ns, so it is off from
# 50.04 ns, and the return window's from 50.05 to 50.15 ns, so it is on
# from 50.06 ns: 20 ps apart. Made 500 ps earlier, the return window is on
# from 49.56 ns, 480 ps before the in window is off, and the same at 150 ns.
# At the track edges the in window waits 5 ns and stays clear. Made 15 ps
# earlier it still misses by 5 ps, and 25 ps earlier it overlaps by 5 ps at
# 50 and 150 ns. The crossings lie on the sources' straight edges, so they
# are read to well under a picosecond.
test bench-bias-overlap-own "the bench's own windows never overlap, and stay 20 ps apart at the hold edges" -body {
    list [dict get $biasRuns out window_overlap_ns] [dict get $biasRuns vdd window_overlap_ns] \
        [una::size::score [dict get $wellRows window_overlap] [dict get $biasRuns out window_overlap_ns]] \
        [misses [dict get $biasRuns out] window_gap_ns 0.02 0.001]
} -result {0.0 0.0 0.0 {}}

test bench-bias-overlap-early "a return window 500 ps early overlaps the in window by 0.48 ns and misses the row" -body {
    set overlap [dict get $biasRuns early window_overlap_ns]
    list [misses [dict get $biasRuns early] window_overlap_ns 0.48 0.001 window_gap_ns -0.48 0.001] \
        [una::size::score [dict get $wellRows window_overlap] $overlap]
} -result {{} Inf}

test bench-bias-overlap-clear "a return window 15 ps early still misses the in window, by 5 ps" -body {
    list [dict get $biasRuns clear window_overlap_ns] [misses [dict get $biasRuns clear] window_gap_ns 0.005 0.001]
} -result {0.0 {}}

test bench-bias-overlap-touching "a return window 25 ps early overlaps the in window by 5 ps and misses the row" -body {
    list [misses [dict get $biasRuns touching] window_overlap_ns 0.005 0.001] \
        [expr {[una::size::score [dict get $wellRows window_overlap] [dict get $biasRuns touching window_overlap_ns]] > 1.0}]
} -result {{} 1}

# Worst over the corners, both orders
test bench-bias-worst-corner "the worst corner sets each well row whichever corner comes first" -body {
    lmap simulated {
        {tt {forward_bias 0.29 window_overlap 1.4} ss_hot {forward_bias 0.31 window_overlap 0.0}}
        {tt {forward_bias 0.31 window_overlap 0.0} ss_hot {forward_bias 0.29 window_overlap 1.4}}
    } {
        set scores [una::size::verify::scores {} $simulated $wellRows]
        list [format %.4f [dict get $scores forward_bias]] [dict get $scores window_overlap]
    }
} -result {{1.0333 Inf} {1.0333 Inf}}

test bench-bias-rows "the well rows are added for a well sizing only" -body {
    set limits {ron_peak {key ron_peak_ohm kind ratio margin 1.0 max 800}}
    list [dict keys [una::size::verify::rows [dict merge $biasSizing {topology plain}] $limits]] \
        [dict keys [una::size::verify::rows $biasSizing $limits]]
} -result {ron_peak {ron_peak forward_bias window_overlap}}

# Runs that must fail
test bench-bias-no-well "a switch without a well node fails the bias bench" -body {
    una::run::deck {*}[bias_job $biasDeck bias_no_well]
} -returnCodes error -match glob -result {ngspice failed on *xdut.well*}

test bench-bias-six-ports "a switch with the plain gate's six ports fails the bias bench" -body {
    una::run::deck {*}[bias_job $biasDeck ron_500]
} -returnCodes error -match glob -result {ngspice failed on *}

test bench-bias-unprinted "a bias run that does not print forward_bias_v fails on the figures that -verify requires" -body {
    set deck [bias_copy unprinted "echo \"forward_bias_v = \$&forward_bias_v\"\n" ""]
    una::run::deck {*}[bias_job $deck bias_out_worst -require [dict get $una::size::verify::required bias]]
} -returnCodes error -match glob -result {*bias_unprinted.sp did not print forward_bias_v}

file delete -force -- $scratch
cleanupTests
