lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require tcltest
namespace import ::tcltest::*

package require unagate

# The gate whose pMOS well is switched: its predictions against a second
# simulation of its schematic, and the sizing of its well switches

set scratch [file join $una::root build tests well-[pid]]
file mkdir $scratch
set char [una::util::path char]

# The SG13G2 candidate that -verify held to its benches first in the fourth
# attempt (design review, Sizing on the benches), with its trimmed dummies
set sizing {kit ihp-sg13g2 topology well style staggered ln 0.25 lp 0.13 wn 8 wp 12 finger 2
    kdn 0.38 kdp 0.52 driver 2 edge 100 wwell 5 wait 2.5}

# The candidate's schematic as -verify writes it, and its decks
proc schematic {sizing folder} {
    una::kit ihp-sg13g2
    file mkdir $folder
    set cells [file join $folder cells.spice]
    una::util::write $cells "* schematic of a well candidate for tests/well.test\n[una::size::verify::cells $sizing]"
    una::bench tg -sizing [una::size::verify::netlisted $sizing] -into $folder -benches {ron pedestal}
    return $cells
}

test well-ron-body-at-source "peak Ron with the pMOS body at its source is predicted within 10 % of the ron bench at tt and ss_hot" -body {
    set folder [file join $scratch ron]
    set cells [schematic $sizing $folder]
    set jobs {}
    foreach corner {tt ss_hot} {
        lappend jobs [list [file join $folder sg13g2 ron.sp] -corner $corner -cells $cells -name well_ron_$corner]
    }
    set result {}
    foreach corner {tt ss_hot} run [una::run::batch $jobs] {
        set simulated [dict get $run figures ron_peak_ohm]
        set predicted [lindex [una::predict::ron $sizing $char [una::predict::corner $corner]] 0]
        lappend result $corner [expr {abs($predicted / $simulated - 1.0) <= 0.10}]
    }
    set result
} -result {tt 1 ss_hot 1}

# The return's term: the pedestal curve with the return switch closing on
# the hold edge less the curve of the same deck whose in switch never opens
# and whose return switch never closes, so that the well stays at in. A
# deck that only kept the return switch open would leave the well floating,
# and the hold edge's coupling into it would take part of the term. The
# model's term is the junction's charge from 0 to vdd - vin over the hold
# node.
test well-return-term "the well's return term is predicted with its sign and within 35 % at the bottom and top of the range at tt" -body {
    set folder [file join $scratch return]
    set cells [schematic $sizing $folder]
    set deck [file join $folder sg13g2 pedestal.sp]
    set text [una::util::contents $deck]
    set count 0
    foreach {name level} {vwi {vdd} vwib 0 vwrb {vdd}} {
        incr count [regsub -line "^$name (\\S+) 0 .*\$" $text "$name \\1 0 $level" text]
    }
    if {$count != 3} {
        error "the pedestal deck holds $count of its three window lines"
    }
    set kept $text
    set still [file join $folder still.sp]
    una::util::write $still $kept
    set runs [una::run::batch [list \
        [list $deck -corner tt -cells $cells -name well_return] \
        [list $still -corner tt -cells $cells -name well_still]]]
    lassign [lmap run $runs {una::proof::curve [dict get $run folder] pedestal_mv}] returned held
    set corner [una::predict::corner tt]
    set context [una::predict::context $sizing $char $corner [una::wiring::scaled $sizing]]
    set result {}
    foreach level {0.2 1.0} {
        set simulated [expr {[dict get $returned $level] - [dict get $held $level]}]
        set node [una::predict::held_capacitance $context $level {n p dn dp}]
        set predicted [expr {1e3 * [una::predict::return_charge $context $level] / $node}]
        lappend result $level [expr {$simulated > 0 && $predicted > 0
            && abs($predicted / $simulated - 1.0) <= 0.35}]
    }
    set result
} -result {0.2 1 1.0 1}

test well-return-grows-with-bias "the return's charge falls as the input rises toward vdd" -body {
    una::kit ihp-sg13g2
    set context [una::predict::context $sizing $char [una::predict::corner tt] [una::wiring::scaled $sizing]]
    expr {[una::predict::return_charge $context 0.2] > [una::predict::return_charge $context 0.6]
        && [una::predict::return_charge $context 0.6] > [una::predict::return_charge $context 1.0]}
} -result 1

# The well switches: the narrowest finger of the grid whose return switch
# brings the well back within the gate edge at every corner
proc slowest {sizing width} {
    dict set sizing wwell $width
    set slowest 0.0
    foreach name [una::kit::corners] {
        set slowest [expr {max($slowest, [dict get [una::predict::wells $sizing $::char [una::predict::corner $name]] return_s])}]
    }
    return $slowest
}

test well-switch-just-fast "an edge just longer than the narrowest switch's return keeps the narrowest" -body {
    una::kit ihp-sg13g2
    set first [lindex [lsort -real [una::kit::get fingers]] 0]
    set edge [expr {[slowest $sizing $first] * 1.01e12}]
    dict get [una::size::wells $char [dict replace $sizing edge $edge]] wwell
} -result 1

test well-switch-just-slow "an edge just shorter than the narrowest switch's return takes the next width" -body {
    una::kit ihp-sg13g2
    set first [lindex [lsort -real [una::kit::get fingers]] 0]
    set edge [expr {[slowest $sizing $first] * 0.99e12}]
    set chosen [dict get [una::size::wells $char [dict replace $sizing edge $edge]] wwell]
    list $chosen [expr {[slowest $sizing $chosen] <= $edge * 1e-12}]
} -result {2 1}

test well-switch-none-fast "an edge that no width meets takes the widest" -body {
    una::kit ihp-sg13g2
    dict get [una::size::wells $char [dict replace $sizing edge 1]] wwell
} -result 10

test well-wait-half-ns "the wait is the prediction rounded up to 0.5 ns" -body {
    una::kit ihp-sg13g2
    set wait [dict get [una::size::wells $char $sizing] wait]
    set raw [expr {1e9 * [una::predict::wait $sizing $char]}]
    list [expr {$wait >= $raw && $wait - $raw < 0.5}] [expr {fmod($wait * 2.0, 1.0) == 0.0}]
} -result {1 1}

# The sizing's keys
test well-predict-no-wait "a well sizing without its wait is refused" -body {
    una::kit ihp-sg13g2
    una::predict::check [dict remove $sizing wait]
} -returnCodes error -result {una::predict: sizing has no wait}

test well-predict-plain-wwell "a plain sizing with a well switch width is refused" -body {
    una::kit ihp-sg13g2
    una::predict::check [dict replace $sizing topology plain]
} -returnCodes error -match glob -result {una::predict: sizing has unknown key "wwell"*}

test well-predict-zero-wwell "a well switch width of zero is refused" -body {
    una::kit ihp-sg13g2
    una::predict::check [dict replace $sizing wwell 0]
} -returnCodes error -result {una::predict: wwell 0 must be above 0}

test well-rows "-verify adds the well's rows to a well candidate only" -body {
    una::kit ihp-sg13g2
    list [lsort [dict keys [una::size::verify::rows $sizing {thd {}}]]] \
        [dict keys [una::size::verify::rows [dict replace $sizing topology plain] {thd {}}]]
} -result {{forward_bias thd window_overlap} thd}

file delete -force $scratch
cleanupTests
