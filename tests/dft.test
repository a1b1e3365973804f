lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require tcltest
namespace import ::tcltest::*

package require unagate
source [file join $una::root lib unagate dft.tcl]

# "ok", or what went wrong, so that a miss shows the value
proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value is not within $tolerance of $expected"
}

# Tone around a mid-rail level, as the THD bench holds it
proc held {count bin harmonics {offset 0.9}} {
    lmap value [una::dft::tone $count $bin 0.8 $harmonics] {expr {$value + $offset}}
}

proc figures {samples bin} {
    return [una::dft::analyse $samples $bin]
}

# Hand value of THD with one harmonic at -60 dBc and one at -70 dBc
set pair [expr {10.0 * log10(1e-6 + 1e-7)}]

# THD, HD2 and HD3
test dft-hd2-above-hd3 "second at -60 dBc, third at -70 dBc" -body {
    set result [figures [held 64 7 {2 -60 0.3 3 -70 1.1}] 7]
    list [near $pair -59.586 0.001] \
        [near [dict get $result thd_dbc] -59.586 0.05] \
        [near [dict get $result hd2_dbc] -60 0.05] \
        [near [dict get $result hd3_dbc] -70 0.05]
} -result {ok ok ok ok}

test dft-hd3-above-hd2 "second at -70 dBc, third at -60 dBc: HD2 and HD3 swap" -body {
    set result [figures [held 64 7 {2 -70 0.3 3 -60 1.1}] 7]
    list [near [dict get $result thd_dbc] -59.586 0.05] \
        [near [dict get $result hd2_dbc] -70 0.05] \
        [near [dict get $result hd3_dbc] -60 0.05]
} -result {ok ok ok}

test dft-harmonic-table "the harmonic table lists order, bin and level" -body {
    set result [figures [held 64 7 {2 -60 0 3 -70 0}] 7]
    lassign [dict get $result harmonics] second third
    list [lrange $second 0 1] [near [lindex $second 2] -60 0.05] \
        [lrange $third 0 1] [near [lindex $third 2] -70 0.05] [llength [dict get $result harmonics]]
} -result {{2 14} ok {3 21} ok 8}

test dft-folded-fifth "the fifth of bin 7 in 64 samples is found folded at bin 29" -body {
    set result [figures [held 64 7 {5 -50 0.7}] 7]
    set fifth [lsearch -inline -index 0 [dict get $result harmonics] 5]
    list [near [dict get $result thd_dbc] -50 0.05] [lindex $fifth 1] [near [lindex $fifth 2] -50 0.05]
} -result {ok 29 ok}

test dft-bins-7-of-64 "harmonics 2 to 9 of bin 7 in 64 samples land in bins of their own" -body {
    set bins [una::dft::bins 64 7]
    set places [lmap pair $bins {lindex $pair 1}]
    list $bins [llength [lsort -unique -integer [list 0 7 {*}$places]]]
} -result {{{2 14} {3 21} {4 28} {5 29} {6 22} {7 15} {8 8} {9 1}} 10}

test dft-bins-fold-together "two harmonics that fold onto one bin are refused" -body {
    una::dft::bins 16 3
} -returnCodes error -result {una::dft: harmonic 9 of bin 3 in 16 samples folds onto bin 5, which already holds harmonic 7}

test dft-bins-fold-on-fundamental "a harmonic that folds onto the fundamental is refused" -body {
    una::dft::bins 3 1
} -returnCodes error -result {una::dft: harmonic 2 of bin 1 in 3 samples folds onto bin 1, which already holds the fundamental}

# SNDR
test dft-sndr-one-harmonic "SNDR of a tone with one -60 dBc harmonic is 60 dB" -body {
    set result [figures [held 64 7 {2 -60 0}] 7]
    near [dict get $result sndr_db] 60 0.05
} -result ok

test dft-sndr-spur "a spur off the harmonics counts in SNDR but not in THD" -body {
    set spur [una::dft::tone 64 11 0.0008]
    set samples [lmap value [held 64 7 {}] extra $spur {expr {$value + $extra}}]
    set result [figures $samples 7]
    list [near [dict get $result sndr_db] 60 0.05] [expr {[dict get $result thd_dbc] < -200}]
} -result {ok 1}

test dft-sndr-nyquist "a spur at bin N/2 counts once" -body {
    set index 0
    set samples {}
    foreach value [held 64 7 {}] {
        lappend samples [expr {$value + 0.0008 * ($index % 2 ? -1 : 1)}]
        incr index
    }
    near [dict get [figures $samples 7] sndr_db] [expr {10.0 * log10(0.5e6)}] 0.05
} -result ok

# Fundamental, DC and record length
test dft-fundamental "the fundamental's amplitude and the sample count are returned" -body {
    set result [figures [held 64 7 {2 -60 0}] 7]
    list [near [dict get $result fundamental_v] 0.8 1e-9] [dict get $result samples]
} -result {ok 64}

test dft-mean-left-out "the mean changes no figure" -body {
    set centred [figures [held 64 7 {2 -60 0 3 -70 1}] 7]
    set raised [figures [held 64 7 {2 -60 0 3 -70 1} 1.5] 7]
    lmap key {thd_dbc hd2_dbc hd3_dbc sndr_db fundamental_v} {
        near [dict get $raised $key] [dict get $centred $key] 1e-6
    }
} -result {ok ok ok ok ok}

test dft-not-power-of-two "a record of 96 samples gives the same figures" -body {
    set result [figures [held 96 7 {2 -60 0.3 3 -70 1.1}] 7]
    list [near [dict get $result thd_dbc] -59.586 0.05] [near [dict get $result hd3_dbc] -70 0.05] \
        [dict get $result samples]
} -result {ok ok 96}

test dft-bin-edges "bins 1 and 31 of 64 samples are accepted" -body {
    lmap bin {1 31} {
        near [dict get [figures [held 64 $bin {3 -60 0}] $bin] hd3_dbc] -60 0.05
    }
} -result {ok ok}

test dft-weak-fundamental "a fundamental at 1e-8 of the largest sample is still a tone" -body {
    set spur [una::dft::tone 64 11 1.0]
    set samples [lmap value [una::dft::tone 64 7 1e-8] extra $spur {expr {$value + $extra}}]
    near [dict get [figures $samples 7] fundamental_v] 1e-8 1e-12
} -result ok

# Refusals
test dft-63-samples "63 samples are refused" -body {
    figures [lrange [held 64 7 {}] 0 62] 7
} -returnCodes error -result {una::dft::analyse: 63 samples, at least 64 are needed}

test dft-no-samples "an empty record is refused" -body {
    figures {} 7
} -returnCodes error -result {una::dft::analyse: 0 samples, at least 64 are needed}

foreach {name index value} {
    nan 5 nan
    inf 40 inf
    minus-inf 63 -Inf
    word 3 volt
    hex 0 0x10
    empty 12 {}
    pair 20 {0.1 0.2}
} {
    test dft-sample-$name "a sample \"$value\" is refused with its index" -body {
        figures [lreplace [held 64 7 {}] $index $index $value] 7
    } -returnCodes error -result "una::dft::analyse: sample $index: \"$value\" is not a finite number"
}

foreach {name bin reason} {
    8 8 {it shares the factor 8 with the record length}
    0 0 {it must lie above 0 and below 32}
    32 32 {it must lie above 0 and below 32}
    negative -7 {it must lie above 0 and below 32}
    2.5 2.5 {it must be a whole number}
    word seven {it is not a finite number}
    nan nan {it is not a finite number}
    empty {} {it is not a finite number}
} {
    test dft-bin-$name "bin \"$bin\" of 64 samples is refused" -body {
        figures [held 64 7 {}] $bin
    } -returnCodes error -result "una::dft: fundamental bin \"$bin\" is not a coherent bin for 64 samples: $reason"
}

test dft-zero-signal "a record of zeros has no fundamental" -body {
    figures [lrepeat 64 0.0] 7
} -returnCodes error -result {una::dft::analyse: no fundamental at bin 7 (amplitude 0 V)}

test dft-dc-only "a constant record has no fundamental" -body {
    figures [lrepeat 64 0.9] 7
} -returnCodes error -match glob -result {una::dft::analyse: no fundamental at bin 7 (amplitude * V)}

test dft-fundamental-missing "a tone at another bin has no fundamental at bin 7" -body {
    figures [una::dft::tone 64 11 0.8] 7
} -returnCodes error -match glob -result {una::dft::analyse: no fundamental at bin 7 (amplitude * V)}

test dft-fundamental-at-floor "a fundamental at 1e-10 of the largest sample is refused" -body {
    set spur [una::dft::tone 64 11 1.0]
    figures [lmap value [una::dft::tone 64 7 1e-10] extra $spur {expr {$value + $extra}}] 7
} -returnCodes error -match glob -result {una::dft::analyse: no fundamental at bin 7 (amplitude 1e-10 V)}

# Tone
test dft-tone-length "a tone has the samples asked for" -body {
    llength [una::dft::tone 100 7 1.0]
} -result 100

test dft-tone-garbled "harmonics that are not triples are refused" -body {
    una::dft::tone 64 7 0.8 {2 -60}
} -returnCodes error -result {una::dft::tone: harmonics "2 -60" are not triples of order, dBc and phase}

test dft-tone-nan "a tone amplitude of nan is refused" -body {
    una::dft::tone 64 7 nan
} -returnCodes error -result {una::dft::tone: amplitude: "nan" is not a finite number}

cleanupTests
