lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require tcltest
namespace import ::tcltest::*

package require unagate

set scratch [file join $una::root build tests kit-[pid]]
file mkdir $scratch
set corners {tt ss_hot ff_cold ff_hot sf fs}

# Limits file with one line changed, in the scratch folder
proc limits_copy {tag from to} {
    set text [una::util::contents [una::util::path signoff/tgth_$tag.limits.toml]]
    set index [string first $from $text]
    if {$index < 0} {
        error "\"$from\" is not in the limits file of $tag"
    }
    set text [string replace $text $index [expr {$index + [string length $from] - 1}] $to]
    return [una::util::write [file join $::scratch tgth_$tag.limits.toml] $text]
}

# loading
test kit-sky130 "sky130 loads with its six corners" -body {
    list [una::kit sky130] [una::kit::corners] [una::kit::get tag]
} -result [list sky130 $corners sky130]

test kit-sg13g2 "ihp-sg13g2 loads with its six corners" -body {
    list [una::kit ihp-sg13g2] [una::kit::corners] [una::kit::get tag]
} -result [list ihp-sg13g2 $corners sg13g2]

test kit-sky130-corner "ss_hot of sky130 is slow, 1.62 V, 125 C, high passives" -body {
    una::kit sky130
    una::kit::corner ss_hot
} -result {name ss_hot process ss vdd 1.62 temp 125.0 res high cap high}

test kit-sky130-range "the input range at ff_cold sits 0.1 V inside each rail" -body {
    una::kit sky130
    una::kit::range ff_cold
} -result {0.1 1.88}

test kit-sg13g2-range "the input range at ss_hot sits 0.2 V inside each rail" -body {
    una::kit ihp-sg13g2
    una::kit::range ss_hot
} -result {0.2 0.88}

# refusals
test kit-nokit "an unknown kit is refused and the current kit stays" -body {
    una::kit sky130
    list [catch {una::kit nokit} message] $message [una::kit]
} -result {1 {unknown kit "nokit": known kits are sky130 and ihp-sg13g2} sky130}

test kit-no-pdk-root "a missing PDK_ROOT is refused" -setup {
    set saved $env(PDK_ROOT)
    unset env(PDK_ROOT)
} -body {
    una::kit sky130
} -cleanup {
    set env(PDK_ROOT) $saved
} -returnCodes error -match glob -result {PDK_ROOT is not set*}

test kit-empty-pdk-root "a PDK_ROOT without the kit's model file is refused" -setup {
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) $scratch
} -body {
    una::kit ihp-sg13g2
} -cleanup {
    set env(PDK_ROOT) $saved
} -returnCodes error -match glob -result {kit ihp-sg13g2: model file "*cornerMOSlv.lib" does not exist*}

test kit-unknown-corner "an unknown corner is refused" -body {
    una::kit sky130
    una::kit::corner ss_cold
} -returnCodes error -match glob -result {unknown corner "ss_cold" for kit sky130*}

# limits file
test kit-limits-copy "an unchanged copy of the limits gives the same corners" -body {
    una::kit sky130
    dict keys [una::kit::read_corners sky130 [limits_copy sky130 {vdd = 1.8} {vdd = 1.8}] [una::kit::get sections]]
} -result $corners

test kit-limits-nan "a limits file with vdd = nan is refused" -body {
    una::kit sky130
    una::kit::read_corners sky130 [limits_copy sky130 {vdd = 1.8} {vdd = nan}] [una::kit::get sections]
} -returnCodes error -match glob -result {*corner tt vdd: "nan" is not a finite number}

test kit-limits-text "a limits file with a vdd that is not a number is refused" -body {
    una::kit ihp-sg13g2
    una::kit::read_corners ihp-sg13g2 [limits_copy sg13g2 {vdd = 1.08} {vdd = "1.08 V"}] [una::kit::get sections]
} -returnCodes error -match glob -result {*corner ss_hot vdd: "1.08 V" is not a finite number}

test kit-limits-process "a corner with an unknown process is refused" -body {
    una::kit sky130
    una::kit::read_corners sky130 [limits_copy sky130 {process = "sf"} {process = "sx"}] [una::kit::get sections]
} -returnCodes error -match glob -result {*corner sf has unknown process "sx"}

test kit-limits-other-kit "the limits file of the other kit is refused" -body {
    una::kit sky130
    una::kit::read_corners sky130 [una::util::path signoff/tgth_sg13g2.limits.toml] [una::kit::get sections]
} -returnCodes error -match glob -result {*is not the limits file of kit sky130}

test kit-limits-garbled "a garbled limits file is refused" -body {
    una::kit sky130
    una::kit::read_corners sky130 [limits_copy sky130 {[[corner]]} {[[corner}] [una::kit::get sections]
} -returnCodes error -match glob -result {cannot read TOML file*}

# passives, hold capacitor and testbench entries
test kit-passives-corners "every corner's resistor and capacitor corner has its model lines" -body {
    una::kit ihp-sg13g2
    set missing {}
    foreach corner [una::kit::corners] {
        foreach kind {res cap} {
            set name [dict get [una::kit::corner $corner] $kind]
            if {[llength [dict get [una::kit::get passives] $kind $name]] != 3} {
                lappend missing $corner $kind
            }
        }
    }
    set missing
} -result {}

test kit-passives-missing-file "a passive corner whose file is not under PDK_ROOT is refused" -body {
    una::kit::passives sky130 $env(PDK_ROOT) {res {nominal {}} cap {nominal {} high {include sky130A/nofile.spice}}}
} -returnCodes error -match glob -result {kit sky130 passives cap high: file "*/sky130A/nofile.spice" does not exist*}

test kit-passives-garbled "a passive corner that is neither include nor lib is refused" -body {
    una::kit::passives sky130 $env(PDK_ROOT) {res {nominal {}} cap {nominal {source a b c}}}
} -returnCodes error -result {kit sky130 passives cap nominal: "source a b c" is neither include FILE nor lib FILE SECTION}

test kit-passives-unknown-corner "a corner whose capacitor corner the passives lack is refused" -setup {
    file copy -force [una::util::path kits] [file join $scratch kits]
    file mkdir [file join $scratch signoff]
    limits_copy sky130 {cap = "high"} {cap = "hot"}
    file rename -force [file join $scratch tgth_sky130.limits.toml] [file join $scratch signoff tgth_sky130.limits.toml]
    set saved $una::root
    set una::root $scratch
} -body {
    una::kit sky130
} -cleanup {
    set una::root $saved
    una::kit sky130
} -returnCodes error -result {kit sky130: corner ss_hot has cap "hot", which the kit's passives do not give}

test kit-mim-area "a hold capacitor device without area is refused" -body {
    una::kit::mim sky130 {model cap area 0 growth 0 sidewall 0 active 4 ring 1}
} -returnCodes error -result {kit sky130 mim area: 0 is out of range}

test kit-mim-active "a hold capacitor array with no active unit is refused" -body {
    una::kit::mim sky130 {model cap area 2 growth 0 sidewall 0 active 0 ring 1}
} -returnCodes error -result {kit sky130 mim active: "0" is not a whole number of 1 or more}

test kit-mim-ring "a hold capacitor array without its dummy ring is refused" -body {
    una::kit::mim sky130 {model cap area 2 growth 0 sidewall 0 active 4}
} -returnCodes error -result {kit sky130 mim has no ring}

test kit-testbench-edge "a clock edge longer than half the period is refused" -body {
    una::kit::testbench sky130 {source 50 clock 10e6 edge 60e-9}
} -returnCodes error -result {kit sky130 testbench edge: 6e-08 s does not fit in half a clock period}

file delete -force -- $scratch
cleanupTests
