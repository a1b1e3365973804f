lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require tcltest
namespace import ::tcltest::*

package require unagate
una::kit sky130

set folder [file join $una::root tests cases sky130 review]
set known [file join $una::root tests cases known]
set slowCold {process ss vdd 1.62 temp -40}
set starting [file join $una::root tests cases sky130 starting tgth.spice]

# Figures of one review deck, each deck and corner run once
proc review {deck corner args} {
    set key [list $deck $corner $args]
    if {![info exists ::runs($key)]} {
        set ::runs($key) [una::run::deck [file join $::folder $deck] -corner $corner \
            -name review_[file rootname $deck] {*}$args]
    }
    return $::runs($key)
}

proc relative {value reference} {
    return [expr {abs($value - $reference) / abs($reference)}]
}

# Each figure that differs from the design review's text at the digits it gives
proc misses {figures args} {
    set missed {}
    foreach {name printed digits} $args {
        set value [dict get $figures $name]
        if {[format %.${digits}f $value] ne $printed} {
            lappend missed $name $value
        }
    }
    return $missed
}

# The runs that do not hang on another run's figure go together onto the
# machine's cores before the tests read them. The junction deck waits for
# the bias that the track-edge run gives.
proc prefetch {} {
    set keys {}
    set jobs {}
    foreach {deck corner} [list c1_bulk_track_edge.sp tt c2_body_return.sp $::slowCold \
            c2_ron.sp $::slowCold c2_ron.sp ss_hot c3_droop.sp ff_hot c3_leak.sp ff_hot \
            c3_pedestal.sp ff_cold c3_pedestal_single.sp ff_cold c4_droop_order.sp ff_hot] {
        lappend keys [list $deck $corner {}]
        lappend jobs [list [file join $::folder $deck] -corner $corner -name review_[file rootname $deck]]
    }
    lappend keys [list ron.sp ss_hot]
    lappend jobs [list [file join $una::root tests cases sky130 ron.sp] -corner ss_hot \
        -name review_ron -cells $::starting]
    foreach key $keys run [una::run::batch $jobs] {
        set ::runs($key) [dict get $run figures]
    }
}
prefetch

# Each kind of figure in the design review is held to a second simulation.

proc bench_ron {corner} {
    set key [list ron.sp $corner]
    if {![info exists ::runs($key)]} {
        set ::runs($key) [una::run::deck [file join $una::root tests cases sky130 ron.sp] \
            -corner $corner -name review_ron -cells $::starting]
    }
    return $::runs($key)
}

test review-ron-second-run "review Ron at ss_hot against the ron bench" -body {
    set deck [dict get [review c2_ron.sp ss_hot] ron_peak_ohm_rails]
    set bench [dict get [bench_ron ss_hot] ron_peak_ohm]
    expr {[relative $deck $bench] < 0.01 ? "match" : "review $deck, bench $bench"}
} -result match

test review-pedestal-second-run "fingered pedestal against single wide devices at ff_cold" -body {
    set fingered [dict get [review c3_pedestal.sp ff_cold] pedestal_mv_plain_at_1.7]
    set single [dict get [review c3_pedestal_single.sp ff_cold] pedestal_mv_single]
    expr {[relative $fingered $single] < 0.05 ? "match" : "fingered $fingered, single $single"}
} -result match

test review-droop-second-run "transient droop against the operating-point leakage at ff_hot" -body {
    set transient [dict get [review c3_droop.sp ff_hot] droop_mv_hold_0.1_far_1.88]
    set leakage [dict get [review c3_leak.sp ff_hot] leak_droop_mv]
    expr {[relative $transient $leakage] < 0.2 ? "match" : "transient $transient, leakage $leakage"}
} -result match

test review-junction-second-run "track-edge junction current against a DC run at the same bias" -body {
    set edge [review c1_bulk_track_edge.sp tt]
    set bias [dict get $edge forward_n_out_v_up_r200]
    set current [dict get $edge junction_n_out_ma_up_r200]
    set static [dict get [review c1_junction_dc.sp tt -params [list bias $bias]] junction_n_out_ma_dc]
    expr {[relative $current $static] < 0.3 ? "match" : "edge $current mA at $bias V, DC $static mA"}
} -result match

# The figures that the design review quotes, as the runs give them now

test review-second-runs "the second simulations' figures" -body {
    set edge [review c1_bulk_track_edge.sp tt]
    set bias [dict get $edge forward_n_out_v_up_r200]
    set static [review c1_junction_dc.sp tt -params [list bias $bias]]
    set microamps [dict create edge [expr {1000 * [dict get $edge junction_n_out_ma_up_r200]}] \
        static [expr {1000 * [dict get $static junction_n_out_ma_dc]}]]
    concat [misses [review c2_ron.sp ss_hot] ron_peak_ohm_rails 484.98 2] \
        [misses [bench_ron ss_hot] ron_peak_ohm 484.45 2] \
        [misses [review c3_pedestal_single.sp ff_cold] pedestal_mv_single 49.8 1] \
        [misses [review c3_leak.sp ff_hot] leak_droop_mv 2.89 2] \
        [misses $edge forward_n_out_v_up_r200 0.719 3] \
        [misses $microamps edge 51 0 static 62 0]
} -result {}

test review-case-1 "case 1: body junction bias at the track edge, tt" -body {
    misses [review c1_bulk_track_edge.sp tt] \
        forward_n_out_v_up_r200 0.72 2 forward_n_out_v_up_r600 0.41 2 \
        forward_p_out_v_down_r200 0.61 2 forward_p_out_v_down_r600 0.31 2
} -result {}

test review-case-2 "case 2: Ron and body return at slow and cold" -body {
    set kilohm [dict map {name value} [review c2_ron.sp $slowCold] {expr {$value / 1000}}]
    concat [misses $kilohm ron_peak_ohm_rails 34.1 1 ron_peak_ohm_bulk 1.20 2] \
        [misses [review c2_body_return.sp $slowCold] \
            error_after_1ns_mv 9.4 1 error_after_50ns_mv 2.7 1 recovery_tau_ns 39 0]
} -result {}

test review-case-3 "case 3: pedestal at ff_cold and droop at ff_hot, at 1.7 V and at the top of the range" -body {
    concat [misses [review c3_pedestal.sp ff_cold] \
            pedestal_mv_plain_at_1.7 50.0 1 pedestal_mv_plain_at_1.88 65.1 1 \
            pedestal_mv_dummies_at_1.7 11.1 1 pedestal_mv_dummies_at_1.88 13.8 1] \
        [misses [review c3_droop.sp ff_hot] droop_mv_hold_0.1_far_1.7 0.055 3 droop_mv_hold_0.1_far_1.88 2.60 2]
} -result {}

test review-case-4 "case 4: droop when the input moves before and after the gates open, ff_hot" -body {
    set figures [review c4_droop_order.sp ff_hot]
    concat [misses $figures droop_mv_a 0.004 3 droop_mv_b 2.60 2] \
        [misses [dict create held_error_v_a [expr {[dict get $figures held_error_mv_a] / 1000}]] held_error_v_a 1.78 2]
} -result {}

# Peak finder of the review decks, on known curves

foreach {fixture at} {peak_low 0.1 peak_high 1.7 peak_middle 0.88} {
    test review-$fixture "the peak finder puts the peak of $fixture at $at V" -body {
        set figures [una::run::deck [file join $known $fixture.sp] -name known_$fixture]
        expr {abs([dict get $figures peak_at_v] - $at) < 1e-6 ? "match" : $figures}
    } -result match
}

cleanupTests
