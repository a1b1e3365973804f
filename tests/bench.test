lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require tcltest
namespace import ::tcltest::*

package require unagate
una::kit sky130

set root [file dirname [file dirname [file normalize [info script]]]]
set ron_deck [file join $root tests cases sky130 ron.sp]
set known [file join $root tests cases known]
set supply {tt 1.8 ss_hot 1.62 ff_cold 1.98}

proc ron {fixture corner} {
    una::run::deck $::ron_deck -corner $corner \
        -cells [file join $::known $fixture.spice] -name known_ron_${fixture}_$corner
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

cleanupTests
