lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require tcltest
namespace import ::tcltest::*

package require unagate
una::kit sky130

set folder [file join $una::root tests cases sky130 review]
set ::env(RUNS) [file join $una::root build tests review-[pid]]
file mkdir $::env(RUNS)

# Figures of one review deck as a dict, through the deck folder's runner
proc review {deck process temp args} {
    set output [exec [file join $::folder run] [file join $::folder $deck] $process $temp {*}$args]
    set figures {}
    foreach line [split [string trim $output] \n] {
        if {![regexp {^([A-Za-z0-9_.]+) = (\S+)$} $line -> name value]} {
            error "$deck: unparsed line \"$line\""
        }
        dict set figures $name [una::util::number $value "$deck $name"]
    }
    return $figures
}

proc relative {value reference} {
    return [expr {abs($value - $reference) / abs($reference)}]
}

test review-runner "the review decks' runner passes its own checks" -body {
    exec sh [file join $folder tests run_tests.sh]
} -match regexp -result {(^|\n)0 failed$}

# Each figure the second review reports is held to a second simulation.

test review-ron-second-run "review Ron at ss 125 C against the ron bench at ss_hot" -body {
    set deck [dict get [review c2_ron.sp ss 125] ron_peak_ohm_rails]
    set bench [dict get [una::run::deck [file join $una::root tests cases sky130 ron.sp] \
        -corner ss_hot -name review_ron] ron_peak_ohm]
    expr {[relative $deck $bench] < 0.01 ? "match" : "review $deck, bench $bench"}
} -result match

test review-pedestal-second-run "fingered pedestal against single wide devices at ff, -40 C" -body {
    set fingered [dict get [review c3_pedestal.sp ff -40] pedestal_mv_plain_at_1.7]
    set single [dict get [review c3_pedestal_single.sp ff -40] pedestal_mv_single]
    expr {[relative $fingered $single] < 0.05 ? "match" : "fingered $fingered, single $single"}
} -result match

test review-droop-second-run "transient droop against the operating-point leakage at ff, 125 C" -body {
    set transient [dict get [review c3_droop.sp ff 125] droop_mv_hold_0.1_far_1.88]
    set leakage [dict get [review c3_leak.sp ff 125] leak_droop_mv]
    expr {[relative $transient $leakage] < 0.2 ? "match" : "transient $transient, leakage $leakage"}
} -result match

test review-junction-second-run "track-edge junction current against a DC run at the same bias" -body {
    set edge [review c1_bulk_track_edge.sp tt 27]
    set bias [dict get $edge forward_n_out_v_up_r200]
    set current [dict get $edge junction_n_out_ma_up_r200]
    set static [dict get [review c1_junction_dc.sp tt 27 bias=$bias] junction_n_out_ma_dc]
    expr {[relative $current $static] < 0.3 ? "match" : "edge $current mA at $bias V, DC $static mA"}
} -result match

file delete -force $::env(RUNS)
cleanupTests
