lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require tcltest
namespace import ::tcltest::*

package require unagate

set scratch [file join $una::root build tests size-[pid]]
file mkdir $scratch
set char [una::util::path char]
set problem {-vdd 1.8 -ch 1p -fclk 10meg -range {0.1 1.7} -thd -60}
set starting {kit sky130 topology plain style standard ln 0.17 lp 0.17 wn 50 wp 100 finger 5 kdn 0.45 kdp 0.45 driver 8 edge 100}

# Figures of six corners where only KEY varies, with VALUES in corner order
proc corners {key values} {
    set figures {}
    foreach corner {tt ss_hot ff_cold ff_hot sf fs} value $values {
        dict set figures $corner [dict create ron_peak_ohm 100.0 settle_ns 1.0 \
            pedestal [dict create worst_mv 0.1] thd_dbc -80.0 droop_mv 0.01 \
            feedthrough_db -90.0 skew_ps 1.0]
        if {$key eq "pedestal"} {
            dict set figures $corner pedestal worst_mv $value
        } else {
            dict set figures $corner $key $value
        }
    }
    return $figures
}

# The locked limits, read once, since each read goes through the TOML reader
proc limits {} {
    una::kit sky130
    if {![info exists ::limitsRead]} {
        set ::limitsRead [una::size::limits [una::size::problem [dict create -vdd 1.8 -ch 1p -fclk 10meg \
            -range {0.1 1.7} -thd -60]]]
    }
    return $::limitsRead
}

# bad input
test size-missing-option "a missing option is refused" -body {
    una::kit sky130
    una::size tg -vdd 1.8 -ch 1p -fclk 10meg -thd -60
} -returnCodes error -result {una::size: option -range is missing}

test size-no-value "an option without a value is refused" -body {
    una::kit sky130
    una::size tg -vdd 1.8 -ch 1p -fclk 10meg -range {0.1 1.7} -thd
} -returnCodes error -result {una::size: option -thd has no value}

test size-range-outside "a range past the supply is refused" -body {
    una::kit sky130
    una::size tg -vdd 1.8 -ch 1p -fclk 10meg -range {0.1 1.9} -thd -60
} -returnCodes error -match glob -result {una::size -range: 0.1 to 1.9 V is not a range inside the supply*}

test size-range-other "a range other than the specification's is refused" -body {
    una::kit sky130
    una::size tg -vdd 1.8 -ch 1p -fclk 10meg -range {0.2 1.6} -thd -60
} -returnCodes error -result {una::size -range: the specification's range of kit sky130 is 0.1 to 1.7 V}

test size-zero-capacitance "a hold capacitance of zero is refused" -body {
    una::kit sky130
    una::size tg -vdd 1.8 -ch 0 -fclk 10meg -range {0.1 1.7} -thd -60
} -returnCodes error -result {una::size -ch: the hold capacitance must be above 0, not 0 F}

test size-capacitance-nan "a hold capacitance of nan is refused" -body {
    una::kit sky130
    una::size tg -vdd 1.8 -ch nan -fclk 10meg -range {0.1 1.7} -thd -60
} -returnCodes error -result {una::size -ch: "nan" is not a finite number}

test size-supply "a supply other than the kit's is refused" -body {
    una::kit ihp-sg13g2
    una::size tg -vdd 1.8 -ch 1p -fclk 10meg -range {0.2 1.0} -thd -60
} -returnCodes error -result {una::size -vdd: 1.8 V is not the nominal supply of kit ihp-sg13g2, 1.2 V}

test size-thd-looser "a THD goal looser than the locked limit is refused" -body {
    una::kit sky130
    una::size tg -vdd 1.8 -ch 1p -fclk 10meg -range {0.1 1.7} -thd -59.9
} -returnCodes error -result {una::size -thd: -59.9 dBc is looser than the specification's -60 dBc}

test size-no-characterisation "a kit with no characterisation names the missing table" -body {
    una::kit sky130
    una::size tg {*}$problem -root $scratch/none
} -returnCodes error -match glob -result "una::size: kit sky130 has no characterisation build/tests/size-[pid]/none/sky130/nfet_01v8/tt/0.15_1.tsv: run make char KIT=sky130"

test size-one-table-missing "removing one table of the grid gives its name" -setup {
    set copy $scratch/copy
    file delete -force $copy
    file mkdir $copy
    file copy [file join $char sky130] $copy
    file delete [file join $copy sky130 pfet_01v8 ff_hot 0.25_2.fit.tcl]
} -body {
    una::kit sky130
    una::size tg {*}$problem -root $copy
} -returnCodes error -match glob -result "*sky130/pfet_01v8/ff_hot/0.25_2.fit.tcl: run make char KIT=sky130"

test size-unknown-topology "an unknown topology is refused" -body {
    una::kit sky130
    una::size tg {*}$problem -topology star
} -returnCodes error -result {una::size: unknown topology "star": known topologies are plain, bulk, tswitch, well}

test size-unknown-style "an unknown finger style is refused" -body {
    una::kit sky130
    una::size tg {*}$problem -style wavy
} -returnCodes error -result {una::size: unknown finger style "wavy": known styles are standard, staggered}

test size-unknown-block "an unknown block is refused" -body {
    una::kit sky130
    una::size sa {*}$problem
} -returnCodes error -result {una::size: unknown block "sa": the only block is tg}

test size-no-kit "una::size needs a kit" -setup {
    set saved $una::kit::state
    set una::kit::state {}
} -body {
    una::size tg {*}$problem
} -cleanup {
    set una::kit::state $saved
} -returnCodes error -match glob -result {no kit selected*}

test predict-unknown-topology "una::predict refuses an unknown topology" -body {
    una::kit sky130
    una::predict -sizing [dict replace $starting topology star]
} -returnCodes error -match glob -result {una::predict: unknown topology "star"*}

test predict-length-off-grid "una::predict refuses an L off the characterised grid" -body {
    una::kit sky130
    una::predict -sizing [dict replace $starting ln 0.16]
} -returnCodes error -match glob -result {una::predict: ln 0.16 is not in the kit's grid of L*}

# worst corner
foreach {name values corner} {
    first {900 500 400 300 200 100} tt
    last {100 200 300 400 500 900} fs
} {
    test size-worst-$name "the worst peak Ron is found when it sits in the $name corner ($corner)" -body {
        set limits [limits]
        set scores [una::size::scores [corners ron_peak_ohm $values] $limits]
        format %.4f [dict get $scores ron_peak]
    } -result [format %.4f [expr {900 * 1.25 / 600.0}]]
}

foreach {name values} {
    first {-4.0 1.0 -2.0 0.5 2.5 -1.5}
    last {1.0 -2.0 0.5 2.5 -1.5 -4.0}
} {
    test size-worst-pedestal-$name "the largest pedestal magnitude is found in the $name corner, whatever its sign" -body {
        set scores [una::size::scores [corners pedestal $values] [limits]]
        format %.4f [dict get $scores pedestal]
    } -result [format %.4f [expr {4.0 * 1.25 / 3.0}]]
}

foreach {name values} {
    first {-20 -30 -40 -35 -45 -48}
    last {-48 -45 -35 -40 -30 -20}
} {
    test size-worst-feedthrough-$name "the highest feedthrough is found in the $name corner" -body {
        set scores [una::size::scores [corners feedthrough_db $values] [limits]]
        format %.4f [dict get $scores feedthrough]
    } -result [format %.4f [expr {10.0 ** ((-20 + 6 + 50) / 20.0)}]]
}

# Ron limit just past the best reachable, on a grid cut down to keep the test
# short: L 0.17 um, 5 and 10 um fingers, standard fingers, three widths, the
# first edge and the bound only, and no neighbours for the front
proc reach {} {
    set saved [list $una::kit::state $una::size::factors $una::size::ratio $una::size::spread]
    dict set una::kit::state lengths {0.17}
    dict set una::kit::state fingers {5.0 10.0}
    set una::size::factors {1.0 2.0 4.0}
    set una::size::ratio 10.0
    set una::size::spread {}
    return $saved
}

proc unreach {saved} {
    lassign $saved una::kit::state una::size::factors una::size::ratio una::size::spread
}

# Limits that only Ron can miss
proc ron_only {ron} {
    set limits [limits]
    dict for {name limit} $limits {
        if {[dict get $limit kind] eq "ratio"} {
            dict set limits $name max 1e9
        } else {
            dict set limits $name max 1e3
        }
    }
    dict set limits ron_peak max $ron
    return $limits
}

test size-reach "the best reachable peak Ron of the cut grid" -setup {
    una::kit sky130
    set saved [reach]
} -body {
    set best {}
    foreach candidate [una::size::cheap $char plain standard [ron_only 1e9]] {
        set sizing [lindex $candidate 2]
        set worst 0.0
        foreach corner [una::kit::corners] {
            set peak [lindex [una::predict::ron $sizing $char [una::predict::corner $corner]] 0]
            set worst [expr {max($worst, $peak)}]
        }
        if {$best eq "" || $worst < $best} {
            set best $worst
        }
    }
    set ::reachable $best
    expr {$best > 0}
} -cleanup {
    unreach $saved
} -result 1

test size-ron-just-under "a Ron bound just under the best reachable gives no sizing" -setup {
    una::kit sky130
    set saved [reach]
} -body {
    set limits [ron_only [expr {$::reachable * 1.25 * 0.999}]]
    set candidates [una::size::cheap $char plain standard $limits]
    dict get [una::size::pick $char $candidates $limits {100}] found
} -cleanup {
    unreach $saved
} -result 0

test size-ron-just-over "a Ron bound just over the best reachable gives a sizing that meets it" -setup {
    una::kit sky130
    set saved [reach]
} -body {
    set bound [expr {$::reachable * 1.25 * 1.001}]
    set limits [ron_only $bound]
    set candidates [una::size::cheap $char plain standard $limits]
    set result [una::size::pick $char $candidates $limits {100}]
    set worst 0.0
    dict for {corner figures} [lindex [dict get $result evaluated] 0 3] {
        set worst [expr {max($worst, [dict get $figures ron_peak_ohm])}]
    }
    list [dict get $result found] [expr {$worst * 1.25 <= $bound}]
} -cleanup {
    unreach $saved
} -result {1 1}

test size-infeasible "with nothing meeting every row, una::size fails and writes nothing" -setup {
    una::kit sky130
    set saved [reach]
} -body {
    set folder [file join $scratch infeasible]
    list [catch {una::size tg {*}$problem -topology plain -style standard -into $folder} message] \
        [string match "una::size: no sizing of kit sky130 meets every row*rows that bind: *front of *" $message] \
        [glob -nocomplain -directory $folder */*]
} -cleanup {
    unreach $saved
} -result {1 1 {}}

# The switch cell's rule of what it can draw, which una::size applies: two
# fingers a device and fingers of at least 1.42 um. In 2 um fingers a main
# device of 4.26 um has three fingers of 1.42 um, and its dummy at 0.6667 of
# it two fingers of 1.42 um.
proc drawn {wn wp kdn kdp {topology plain}} {
    una::kit sky130
    una::size::undrawable [dict create kit sky130 topology $topology style staggered ln 0.17 lp 0.25 \
        wn $wn wp $wp finger 2 kdn $kdn kdp $kdp driver 8]
}

test size-drawable-at-limit "fingers of 1.42 um on every device can be drawn" -body {
    drawn 4.26 4.26 0.6667 0.6667
} -result {}

test size-drawable-main-n "nMOS fingers of 1.41 um, just under the cell's limit, are refused" -body {
    drawn 4.23 4.26 0.6667 0.6667
} -result {tgth_switch draws main_n in 1.41 um fingers, and its split buses need at least 1.42 um}

test size-drawable-main-p "pMOS fingers of 1.41 um, just under the cell's limit, are refused" -body {
    drawn 4.26 4.23 0.6667 0.6667
} -result {tgth_switch draws main_p in 1.41 um fingers, and its split buses need at least 1.42 um}

test size-drawable-dummy "an nMOS dummy in fingers of 1.41 um is refused" -body {
    drawn 4.26 4.26 0.662 0.6667
} -result {tgth_switch draws dummy_n in 1.41 um fingers, and its split buses need at least 1.42 um}

test size-drawable-one-finger "a device of one finger is refused" -body {
    drawn 2 4.26 0.6667 0.6667
} -result {tgth_switch draws main_n with 1 fingers, and it needs at least 2 for its two gate straps}

test size-drawable-tswitch "a T-switch, which the cell does not draw, is not held to its rule" -body {
    drawn 2 2 0.5 0.5 tswitch
} -result {}

test size-drawable-garbled "a sizing without its finger width is refused" -body {
    una::kit sky130
    una::size::undrawable {kit sky130 topology plain style staggered ln 0.17 lp 0.25 wn 2.84 wp 2.84 kdn 1 kdp 1 driver 8}
} -returnCodes error -match glob -result {*finger*}

test size-best "with -best, una::size writes the best compromise and says so" -setup {
    una::kit sky130
    set saved [reach]
} -body {
    set folder [file join $scratch best]
    set written [una::size tg {*}$problem -topology plain -style standard -best -into $folder]
    set text [una::util::contents [lindex $written 0]]
    set lines [split $text \n]
    set child [interp create -safe]
    interp eval $child $text
    set sizing [interp eval $child {set sizing}]
    interp delete $child
    list [lmap file $written {file tail $file}] [string match "# generated by una::size (una::size tg *-best)" [lindex $lines 0]] \
        [string match "# No sizing met every row*" [lindex $lines 1]] \
        [dict get [una::predict::check $sizing] topology]
} -cleanup {
    unreach $saved
} -result {{tgth.size.tcl tgth.predict.md} 1 1 plain}

# The second simulations below run together on the machine's cores: the
# feasibility probe's plain gate, the ron bench on the starting sizing and
# the review's droop deck
proc second {index} {
    if {![info exists ::secondRuns]} {
        una::kit sky130
        set cells [una::util::write [file join $::scratch empty.spice] "* no cells\n"]
        set ::secondRuns [una::run::batch [list \
            [list tests/cases/sky130/pedestal_plain.sp -corner tt -cells $cells] \
            [list tests/cases/sky130/ron.sp -corner ss_hot -cells tests/cases/sky130/starting/tgth.spice] \
            [list tests/cases/sky130/review/c3_droop.sp -corner ff_hot]]]
    }
    return [dict get [lindex $::secondRuns $index] figures]
}

# second simulation: the plain gate without dummies at 0.1 V, W 30/30 um at
# L 0.15 um, against the feasibility probe rerun with the 50 ohm source
test size-pedestal-plain "the plain gate's predicted pedestal at 0.1 V has the sign and, within 35 %, the size of a simulation" -body {
    una::kit sky130
    set simulated [dict get [second 0] pedestal_mv]
    set sizing [una::predict::check {kit sky130 topology plain style standard ln 0.15 lp 0.15
        wn 30 wp 30 finger 10 kdn 0 kdp 0 driver 2 edge 100}]
    set predicted [dict get [una::predict::at_corner $sizing $char [una::predict::corner tt]] pedestal low_mv]
    set ratio [expr {$predicted / $simulated}]
    if {$ratio < 0.65 || $ratio > 1.35} {
        error "predicted $predicted mV, simulated $simulated mV"
    }
    list [expr {$predicted < 0}] [expr {$simulated < 0}]
} -result {1 1}

# second simulations of the starting sizing: the ron bench on the schematic,
# held to the proof's 10 %, and the review's droop deck at ff_hot with the
# input at the top of the range, held to the proof's factor of 1.5
test size-ron-bench "the predicted peak Ron of the starting sizing at ss_hot is within 10 % of the ron bench" -body {
    una::kit sky130
    set bench [dict get [second 1] ron_peak_ohm]
    set predicted [dict get [una::predict::at_corner [una::predict::check $starting] $char \
        [una::predict::corner ss_hot]] ron_peak_ohm]
    if {abs($predicted / $bench - 1.0) > 0.1} {
        error "predicted $predicted ohm, bench $bench ohm"
    }
    expr {$predicted > 0}
} -result 1

test size-droop-review "the predicted droop of the starting sizing at ff_hot is within a factor of 1.5 of the review's droop deck" -body {
    una::kit sky130
    set simulated [dict get [second 2] droop_mv_hold_0.1_far_1.88]
    set predicted [dict get [una::predict::at_corner [una::predict::check $starting] $char \
        [una::predict::corner ff_hot]] droop_up_mv]
    set ratio [expr {$predicted / $simulated}]
    if {$ratio < 1.0 / 1.5 || $ratio > 1.5} {
        error "predicted $predicted mV, simulated $simulated mV"
    }
    list [expr {$predicted > 0}] [expr {$simulated > 0}]
} -result {1 1}

# what-if prediction of the starting sizing
test predict-starting "una::predict gives every figure at every corner" -body {
    una::kit sky130
    set figures [una::predict::figures [una::predict::check $starting] $char]
    list [dict keys $figures] [lsort [dict keys [dict get $figures tt]]]
} -result {{tt ss_hot ff_cold ff_hot sf fs} {coff_ff droop_down_mv droop_mv droop_up_mv edge_s feedthrough_at_v feedthrough_db hd2_dbc hd3_dbc hold_f pedestal ron_coff_ps ron_min_ohm ron_peak_at_v ron_peak_ohm ron_ratio settle_ns skew_ps terms thd_dbc thd_track_dbc}}

# -verify, with the benches stood in for by made-up figures: each
# candidate's figures by its nMOS width, and pedestal curves linear in the
# dummy ratios (+1 mV without dummies, -2 mV per unit kdn, +0.5 mV per unit
# kdp at every level)
set benched {}
proc benched {wn row value} {
    dict set ::benched $wn $row $value
}
proc bench_stand_in {jobs folder} {
    set result {}
    foreach {key sizing bench corner} $jobs {
        set wn [una::util::decimal [dict get $sizing wn]]
        set figures [dict get $::benched $wn]
        switch -- $bench {
            pedestal {
                set curve {}
                foreach level [una::predict::pedestal_grid {*}[una::kit::range $corner]] {
                    lappend curve $level [expr {1.0 - 2.0 * [dict get $sizing kdn] + 0.5 * [dict get $sizing kdp]}]
                }
                set worst [expr {abs([lindex $curve 1])}]
                dict set result $key [dict create pedestal $worst curve $curve]
            }
            ron {dict set result $key [dict create ron_peak [dict get $figures ron_peak]]}
            settle {dict set result $key [dict create settling 5.0]}
            thd {dict set result $key [dict create thd [dict get $figures thd]]}
            droop {dict set result $key [dict create droop [dict get $figures droop]]}
            feedthrough {dict set result $key [dict create feedthrough -70.0]}
            skew {dict set result $key [dict create edge_skew 5.0 edge_fall_ps 60.0 edge_rise_ps 60.0]}
        }
    }
    return $result
}

proc entry {wn} {
    set sizing [dict merge [una::predict::check $::starting] [dict create wn $wn]]
    list [expr {$wn * 0.17}] {} $sizing {}
}

proc verify_with_stand_in {entries count} {
    rename una::size::verify::simulate una::size::verify::simulated
    rename bench_stand_in una::size::verify::simulate
    try {
        return [una::size::verify $::char $entries [limits] $count [file join $::scratch verify]]
    } finally {
        rename una::size::verify::simulate bench_stand_in
        rename una::size::verify::simulated una::size::verify::simulate
    }
}

# 50 um meets every row on its benches and 40 um misses THD by 0.1 dB
# with the margin
benched 50 ron_peak 300.0
benched 50 thd -66.1
benched 50 droop 0.1
benched 40 ron_peak 300.0
benched 40 thd -65.9
benched 40 droop 0.1

test size-verify-drops-failing "a candidate that misses THD on its benches is dropped for the next, which meets every row" -body {
    una::kit sky130
    set result [verify_with_stand_in [list [entry 40] [entry 50]] 2]
    list [dict get $result found] [dict get $result chosen sizing wn] [llength [dict get $result verified]] \
        [format %.3f [dict get [lindex [dict get $result verified] 0] scores thd]]
} -result [list 1 50 2 [format %.3f [expr {10.0 ** (0.1 / 20.0)}]]]

test size-verify-first-meets "a first candidate that meets every row on its benches is kept without the second" -body {
    una::kit sky130
    set result [verify_with_stand_in [list [entry 50] [entry 40]] 2]
    list [dict get $result found] [dict get $result chosen sizing wn] [llength [dict get $result verified]]
} -result {1 50 1}

test size-verify-count "with a count of one, the second candidate is never simulated" -body {
    una::kit sky130
    set result [verify_with_stand_in [list [entry 40] [entry 50]] 1]
    list [dict get $result found] [dict get $result chosen sizing wn] [llength [dict get $result verified]]
} -result {0 40 1}

test size-verify-trimmed "the trim on the stand-in's curves brings the pedestal to zero" -body {
    una::kit sky130
    set sizing [dict get [verify_with_stand_in [list [entry 50]] 1] chosen sizing]
    format %.2f [expr {1.0 - 2.0 * [dict get $sizing kdn] + 0.5 * [dict get $sizing kdp]}]
} -result 0.00

# a candidate that misses by prediction, such as the committed SKY130
# compromise, is still kept when its benches meet every row
test size-verify-predicted-miss "a candidate that misses by prediction and meets its benches is kept" -body {
    una::kit sky130
    set sizing [una::predict::check [dict merge $starting {wn 60 ln 0.15}]]
    set scores [una::size::scores [una::predict::figures $sizing $char] [limits]]
    benched 60 ron_peak 300.0
    benched 60 thd -70.0
    benched 60 droop 0.1
    set result [verify_with_stand_in [list [list 1.0 $scores $sizing {}]] 1]
    list [expr {[una::size::badness [dict values $scores]] > 0}] [dict get $result found]
} -result {1 1}

# 30 misses Ron by 3 % with the margin and THD by 0.6 dB, and 35 meets Ron
# but misses THD by 7 dB: the least excess over every row is 30's
benched 30 ron_peak 495.0
benched 30 thd -65.4
benched 30 droop 0.1
benched 35 ron_peak 400.0
benched 35 thd -59.0
benched 35 droop 0.1

foreach {name order} {first {30 35} last {35 30}} {
    test size-verify-compromise-$name "the candidate that misses least over every row is kept, given $name" -body {
        una::kit sky130
        set result [verify_with_stand_in [lmap wn $order {entry $wn}] 2]
        list [dict get $result found] [dict get $result chosen sizing wn]
    } -result {0 30}
}

test size-verify-refused-droop "a droop run refused for its first reading fails the row" -body {
    una::kit sky130
    benched 45 ron_peak 300.0
    benched 45 thd -70.0
    benched 45 droop refused
    set result [verify_with_stand_in [list [entry 45]] 1]
    list [dict get $result found] [dict get $result chosen scores droop]
} -result {0 Inf}

# the trim
proc flat {value} {
    set curve {}
    foreach level {0.1 0.5 0.9} {
        lappend curve $level $value
    }
    return [dict create tt $curve]
}

test size-trim-known "curves of +1 mV falling 2 mV per unit kdn trim kdn to 0.5 with kdp at zero" -body {
    una::size::verify::trim [flat 1.0] [flat 0.8] [flat 1.0000001] 0.0 0.0 0.1 0.1
} -result {0.5 0.0}

test size-trim-zero-slope "a trim whose kdn slope is zero is refused" -body {
    una::size::verify::trim [flat 1.0] [flat 1.0] [flat 1.1] 0.5 0.5 0.1 0.1
} -returnCodes error -result {the trim refuses the n-side slope 0 mV at 0.1 V at tt}

test size-trim-not-finite "a trim whose kdp slope is not finite is refused" -body {
    una::size::verify::trim [flat 1.0] [flat 0.8] [flat Inf] 0.5 0.5 0.1 0.1
} -returnCodes error -match glob -result {the trim refuses the p-side slope *}

test size-trim-missing-point "a trim whose n-side curve lacks a level of the base curve is refused" -body {
    una::size::verify::trim [flat 1.0] [dict create tt {0.1 0.8 0.5 0.8}] [flat 1.1] 0.5 0.5 0.1 0.1
} -returnCodes error -result {the trim has no n-side point at 0.9 V at tt}

# worst simulated corner in both orders
foreach {name values} {first {-60 -70} last {-70 -60}} {
    test size-verify-worst-$name "the worst simulated THD is taken in the $name corner" -body {
        una::kit sky130
        set simulated {}
        foreach corner {tt ss_hot} value $values {
            dict set simulated $corner thd $value
        }
        foreach row {ron_peak settling pedestal droop feedthrough edge_skew} {
            dict set simulated tt $row 0.0
        }
        set scores [una::size::verify::scores [corners thd_dbc {-80 -80 -80 -80 -80 -80}] $simulated [limits]]
        format %.4f [dict get $scores thd]
    } -result [format %.4f [expr {10.0 ** ((-60 + 6 + 60) / 20.0)}]]
}

test size-verify-no-figure "a row with no simulated figure is an error" -body {
    una::kit sky130
    una::size::verify::scores [corners thd_dbc {-80 -80 -80 -80 -80 -80}] {tt {ron_peak 100.0}} [limits]
} -returnCodes error -result {una::size -verify: no simulated figure for row settling}

# bad input
test size-verify-zero "-verify 0 is refused" -body {
    una::kit sky130
    una::size tg {*}$problem -verify 0
} -returnCodes error -result {una::size -verify: "0" is not a count of candidates of 1 or more}

test size-verify-word "-verify with a word is refused" -body {
    una::kit sky130
    una::size tg {*}$problem -verify five
} -returnCodes error -result {una::size -verify: "five" is not a count of candidates of 1 or more}

# -retrim and its driver
test size-retrim-count "-retrim with -verify 2 is refused" -body {
    una::kit sky130
    una::size tg {*}$problem -retrim -verify 2
} -returnCodes error -result {una::size: -retrim trims the committed sizing alone on its benches, so it takes -verify 1 and no -requote}

test size-retrim-no-verify "-retrim without -verify is refused" -body {
    una::kit sky130
    una::size tg {*}$problem -retrim
} -returnCodes error -result {una::size: -retrim trims the committed sizing alone on its benches, so it takes -verify 1 and no -requote}

test size-driver-no-retrim "-driver without -retrim is refused" -body {
    una::kit sky130
    una::size tg {*}$problem -driver 8
} -returnCodes error -result {una::size: -driver sets the clock driver of -retrim, and the search sizes its own}

test size-driver-zero "-driver 0 is refused" -body {
    una::kit sky130
    una::size tg {*}$problem -retrim -verify 1 -driver 0
} -returnCodes error -result {una::size -driver: 0 um is not above zero}

test size-driver-garbled "-driver with a word is refused" -body {
    una::kit sky130
    una::size tg {*}$problem -retrim -verify 1 -driver wide
} -returnCodes error -match glob -result {*una::size -driver*wide*}

# The skew bench stood in for by a gap of 100 ps over the driver in um at
# every corner, and edges of skewFall and skewRise ps
set skewFall 60.0
set skewRise 70.0
proc skew_stand_in {jobs folder} {
    set result {}
    foreach {key sizing bench corner} $jobs {
        set gap [expr {100.0 / [dict get $sizing driver]}]
        dict set result $key [dict create edge_skew $gap edge_fall_ps $::skewFall edge_rise_ps $::skewRise]
    }
    return $result
}

proc clocked_with_stand_in {args} {
    rename una::size::verify::simulate una::size::verify::simulated
    rename skew_stand_in una::size::verify::simulate
    try {
        return [una::size::verify::clocked $::char [una::predict::check $::starting] [limits] \
            [file join $::scratch clocked] {*}$args]
    } finally {
        rename una::size::verify::simulate skew_stand_in
        rename una::size::verify::simulated una::size::verify::simulate
    }
}

# 16 ps is the row's 20 ps over its margin: 6 um gives 16.7 ps, just past
# it, and 8 um 12.5 ps.
test size-retrim-driver-just-past "the driver is the first whose skew meets the row with its margin, past one just outside it" -body {
    una::kit sky130
    set sizing [clocked_with_stand_in]
    list [dict get $sizing driver] [dict get $sizing edge]
} -result {8 70}

test size-retrim-edge-fall "the sizing's edge is the slower of the two, here phi's fall" -body {
    una::kit sky130
    set ::skewFall 80.0
    dict get [clocked_with_stand_in] edge
} -cleanup {
    set ::skewFall 60.0
} -result 80

test size-retrim-driver-given "a given driver is kept whatever its skew" -body {
    una::kit sky130
    dict get [clocked_with_stand_in 3] driver
} -result 3

test size-verify-requote-count "-requote with -verify 2 is refused, since it holds the committed sizing alone" -body {
    una::kit sky130
    una::size tg {*}$problem -requote -verify 2
} -returnCodes error -result {una::size: -requote holds the committed sizing alone to its benches, so it takes -verify 1, not -verify 2}

test size-verify-no-benches "-verify with no benches generated names the first deck missing" -setup {
    una::kit sky130
    set saved $una::root
    set una::root [file join $scratch nobenches]
} -body {
    una::size::verify::decks
} -cleanup {
    set una::root $saved
} -returnCodes error -result {una::size -verify: there is no generated bench tests/cases/sky130/droop.sp: run tclsh bin/una bench sky130}

test size-edge-default "a sizing written before the edge was searched takes the testbench's 100 ps" -body {
    una::kit sky130
    una::util::decimal [dict get [una::predict::check [dict remove [una::predict::check $starting] edge]] edge]
} -result 100

# the edge's bounds from their formulas: THD 2 x 1.8 V x 10^(-66/20) / (0.8 V x 2 pi x
# 1.09375 MHz) = 328 ps; skew 2 x 20 ps / 1.25 over the 20.0 % that the
# driver's strength ratio moves at sf (tt 4.461, sf 5.353, from the tables
# at L 0.15 um and 1 um)
test size-edges-sky130 "the SKY130 edge bounds and the edges searched" -body {
    una::kit sky130
    set edges [una::size::edges $char [limits]]
    list [format %.0f [dict get $edges thd_ps]] [format %.0f [dict get $edges skew_ps]] [dict get $edges edges]
} -output {*} -match glob -result {328 160 {100 141 160}}

file delete -force -- $scratch
cleanupTests
