lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require tcltest
namespace import ::tcltest::*

package require unagate

# No ngspice here: the proof's own runs happen in sign-off.
set root $una::root
set scratch [file join $root build tests proof-[pid]]
file mkdir $scratch
una::kit sky130

proc verdict {entry} {
    return [dict get $entry verdict]/[dict get $entry kind]
}

# A run folder holding a curve file with TEXT
proc folder {name text} {
    set path [file join $::scratch $name]
    file mkdir $path
    una::util::write [file join $path curve.txt] $text
    return $path
}

# Bounds just met and just missed

test proof-ron-just-met {Ron 10 % from the simulated figure is met} -body {
    verdict [una::proof::relative gate "peak Ron" 329.9 300.0 0.10]
} -result met/figure

test proof-ron-just-missed {Ron just past 10 % is missed, high or low} -body {
    list [verdict [una::proof::relative gate "peak Ron" 330.1 300.0 0.10]] \
        [verdict [una::proof::relative gate "peak Ron" 269.9 300.0 0.10]]
} -result {missed/figure missed/figure}

test proof-thd-bound {THD 4 dB off is met, 4.1 dB is missed, either way} -body {
    list [verdict [una::proof::decibels gate THD -56.0 -60.0 4.0]] \
        [verdict [una::proof::decibels gate THD -55.9 -60.0 4.0]] \
        [verdict [una::proof::decibels gate THD -64.1 -60.0 4.0]]
} -result {met/figure missed/figure missed/figure}

test proof-droop-factor {droop within 1.5 times either way is met, past it or of the other sign is missed} -body {
    list [verdict [una::proof::factor committed droop 0.15 0.1 1.5 0.01]] \
        [verdict [una::proof::factor committed droop 0.1 0.15 1.5 0.01]] \
        [verdict [una::proof::factor committed droop 0.1501 0.1 1.5 0.01]] \
        [verdict [una::proof::factor committed droop 0.1 0.1501 1.5 0.01]] \
        [verdict [una::proof::factor committed droop -0.1 0.1 1.5 0.01]]
} -result {met/figure met/figure missed/figure missed/figure missed/figure}

test proof-droop-resolution {droops both under the bench's resolution are not compared, one above it is} -body {
    list [verdict [una::proof::factor committed droop 0.001 0.009 1.5 0.01]] \
        [verdict [una::proof::factor committed droop 0.001 0.011 1.5 0.01]]
} -result {met/figure missed/figure}

test proof-committed-pedestal-floor {the committed pedestal is held at every point to the absolute floor} -body {
    set entries [una::proof::pedestal committed {0.1 -2.0 0.2 1.0 0.3 4.0} {0.1 -2.5 0.2 1.59 0.3 3.39} 0.6]
    lmap entry $entries {verdict $entry}
} -result {met/figure met/figure missed/figure}

test proof-worst-both-orders {the worst point is the largest magnitude, whichever comes first} -body {
    list [una::proof::worst {0.1 -3.0 0.2 5.0}] [una::proof::worst {0.1 5.0 0.2 -3.0}] \
        [una::proof::worst {0.1 -5.0 0.2 3.0}]
} -result {{0.2 5.0} {0.1 5.0} {0.1 -5.0}}

test proof-gate-sign {a pedestal of the other sign at an end is a sign miss, and its size a figure miss} -body {
    set entries [una::proof::pedestal gate {0.1 -50.0 0.9 1.0 1.7 200.0} {0.1 46.0 0.9 0.5 1.7 210.0} 1.0]
    lmap entry $entries {verdict $entry}
} -result {missed/sign missed/figure met/sign met/figure met/sign met/figure met/figure}

test proof-gate-worst-place {the worst point one grid step away is met, two steps missed} -body {
    set near [una::proof::pedestal gate {0.1 -50.0 0.2 10.0 0.3 200.0} {0.1 -50.0 0.2 190.0 0.3 100.0} 1.0]
    set far [una::proof::pedestal gate {0.1 -50.0 0.2 10.0 0.3 200.0} {0.1 -250.0 0.2 10.0 0.3 200.0} 1.0]
    list [verdict [lindex $near end]] [verdict [lindex $far end]]
} -result {met/figure missed/figure}

test proof-dummies-ends {the dummies alone are held at both ends only} -body {
    set entries [una::proof::pedestal dummies {0.1 72.0 0.9 0.0 1.7 -190.0} {0.1 54.0 0.9 9.0 1.7 -146.0} 1.0]
    list [llength $entries] [lmap entry $entries {verdict $entry}]
} -result {4 {met/sign met/figure met/sign met/figure}}

test proof-pedestal-grids {a curve predicted at other levels than the bench ran fails} -body {
    una::proof::pedestal gate {0.1 1.0 0.2 2.0} {0.1 1.0 0.3 2.0} 1.0
} -returnCodes error -match glob -result {*simulated at 0.10, 0.30 V and predicted at 0.10, 0.20 V}

# Each device alone on its own side of the crossover

set levels {0.1 0.5 0.9 1.3 1.7}
proc curves {nmos pmos} {
    set result {}
    foreach case {nmos pmos} values [list $nmos $pmos] {
        set curve {}
        foreach level $::levels value $values {
            lappend curve $level $value
        }
        dict set result $case ron_curve $curve
    }
    return $result
}

test proof-sides-crossover {each device is held up to or from the first level where the nMOS is the weaker} -body {
    set simulated [curves {10 20 400 1e6 1e9} {1e9 1e6 300 30 15}]
    set predicted [curves {10.5 21 430 1e3 1e12} {1e12 1e3 310 31 16}]
    lmap entry [una::proof::sides $predicted $simulated] {
        list [dict get $entry quantity] [dict get $entry predicted] [dict get $entry simulated] [dict get $entry verdict]
    }
} -result {{{peak Ron up to 0.90 V (ohm)} 430.0 400.0 met} {{peak Ron from 0.90 V (ohm)} 310.0 300.0 met}}

test proof-sides-other-order {with the curves the other way round the crossover moves} -body {
    set simulated [curves {10 20 200 1e6 1e9} {1e9 1e6 300 30 15}]
    set predicted [curves {10 20 200 1e6 1e9} {1e9 1e6 400 30 15}]
    lmap entry [una::proof::sides $predicted $simulated] {
        list [dict get $entry quantity] [dict get $entry verdict]
    }
} -result {{{peak Ron up to 1.30 V (ohm)} met} {{peak Ron from 1.30 V (ohm)} met}}

test proof-sides-missing {a missing Ron curve of one device fails} -body {
    set simulated [curves {10 20 400 1e6 1e9} {1e9 1e6 300 30 15}]
    dict unset simulated pmos
    dict set simulated pmos pedestal {0.1 1.0}
    una::proof::sides [curves {10 20 400 1e6 1e9} {1e9 1e6 300 30 15}] $simulated
} -returnCodes error -result {una::proof: there is no simulated Ron curve of the pmos alone}

# Figures, missing and garbled inputs

test proof-figures-corners {a miss counts in the first corner and in the last} -body {
    set first [list [dict create kind sign verdict missed corner tt] [dict create kind figure verdict met corner ss_hot]]
    set last [list [dict create kind sign verdict met corner tt] [dict create kind sign verdict missed corner ss_hot] \
        [dict create kind wiring verdict missed corner ss_hot]]
    list [una::proof::figures $first] [una::proof::figures $last]
} -result {{proof_sign_misses 1 proof_misses 0 proof_wiring_misses 0} {proof_sign_misses 1 proof_misses 0 proof_wiring_misses 1}}

test proof-figures-unknown-kind {a comparison of an unknown kind fails} -body {
    una::proof::figures [list [dict create kind guess verdict met]]
} -returnCodes error -result {una::proof: a comparison of unknown kind "guess"}

test proof-garbled-prediction {a prediction that is not a number fails} -body {
    una::proof::comparisons tt [dict create gate {ron_peak_ohm 3o0}] [dict create gate {ron_peak_ohm 300}] 1.0
} -returnCodes error -match glob -result {una::proof: predicted peak Ron (ohm) of gate: "3o0" is not a finite number}

test proof-missing-prediction {a simulated figure with no prediction fails} -body {
    una::proof::comparisons tt [dict create gate {thd_dbc -40}] [dict create gate {ron_peak_ohm 300}] 1.0
} -returnCodes error -result {una::proof: case gate has no predicted ron_peak_ohm}

test proof-missing-curve {a pedestal run that left no curve file fails} -body {
    set empty [file join $scratch empty]
    file mkdir $empty
    una::proof::measured [dict create gate [dict create pedestal [dict create figures {pedestal_points 17} folder $empty]]] tt
} -returnCodes error -match glob -result {una::proof: the run left no curve file *empty/curve.txt}

test proof-garbled-curve {a curve line that is not a level and a number fails} -body {
    una::proof::curve [folder garbled "level_v pedestal_mv\n0.1 -3.7\n0.2 nan\n"] pedestal_mv
} -returnCodes error -match glob -result {*line 3 value: "nan" is not a finite number}

test proof-curve-header {a curve of another figure fails} -body {
    una::proof::curve [folder header "level_v ron_ohm\n0.1 8.4\n"] pedestal_mv
} -returnCodes error -match glob -result {*does not begin with the line "level_v pedestal_mv"}

test proof-curve-points {a pedestal curve short of its grid fails} -body {
    set run [dict create figures {pedestal_points 2} folder [folder short "level_v pedestal_mv\n0.1 -3.7\n0.2 -2.6\n"]]
    una::proof::measured [dict create gate [dict create pedestal $run]] tt
} -returnCodes error -result {una::proof: the pedestal run of gate at tt gave 2 points, not the 17 of its grid}

test proof-corner {a corner where the proof compares nothing fails} -body {
    una::proof sky130 -corner sf -netlist nothing.spice
} -returnCodes error -result {una::proof: no comparison of the proof runs at sf: it runs at tt, ss_hot, ff_hot}

test proof-netlist-option {the proof without the extracted switch fails} -body {
    una::proof sky130 -corner tt
} -returnCodes error -match glob -result {una::proof: option -netlist is missing*}

# Wiring read from an extracted netlist

proc extracted {name lines} {
    set path [file join $::scratch $name.spice]
    una::util::write $path "* extracted\n.subckt tgth_switch in out phi phib vdd vss\n[join $lines \n]\n.ends\n"
    return $path
}

test proof-wiring-sums {the coupling of every piece of a port counts for the port, against the sum of its capacitors} -body {
    set path [extracted sums {
        {C0 in__label0xn1 out__label1xn2 1.5f}
        {C1 out__label1xn3 in 2.25e-15}
        {C2 out phi__label2xn4 3f}
        {C3 phib__x out__y 4e-15}
        {C4 in vss 5f}
        {C5 out__z vdd 6f}
        {R0 in in__label0xn1 1.2}
    }]
    set sums [una::wiring::coupling $path]
    lmap key {in_out out_phi out_phib} {format %.3f [dict get $sums $key]}
} -result {3.750 3.000 4.000}

test proof-wiring-missing-file {a missing extracted netlist fails} -body {
    una::wiring::coupling [file join $scratch none.spice]
} -returnCodes error -match glob -result {una::wiring: there is no extracted netlist *none.spice}

test proof-wiring-no-cell {a netlist without tgth_switch fails} -body {
    set path [file join $scratch other.spice]
    una::util::write $path ".subckt other a b\nC0 a b 1f\n.ends\n"
    una::wiring::coupling $path
} -returnCodes error -match glob -result {*holds no subcircuit tgth_switch}

test proof-wiring-garbled {a capacitor line with a bad value fails} -body {
    una::wiring::coupling [extracted garbled {{C0 in out 1.5x}}]
} -returnCodes error -match glob -result {*line 3: "1.5x" is not a finite number}

test proof-wiring-schematic {a netlist with no coupling between a pair, as the schematic, fails} -body {
    una::wiring::coupling [extracted bare {{C0 in out 1f} {C1 out phi 1f}}]
} -returnCodes error -match glob -result {*holds no capacitance between out and phib*}

# The committed sizing's scaled terms against extractions 9.9 % and 10.1 %
# away from them, as a share of the terms
proc scaled_netlist {name factor} {
    set sizing [una::predict::check [una::netlist::sizing]]
    set wiring [una::wiring::scaled $sizing]
    set inOut [expr {1e15 * [dict get $wiring in_out] + [una::wiring::strips $sizing]}]
    set lines [list "C0 in out [format %.6f [expr {$inOut * $factor}]]f" \
        "C1 out phi [format %.6f [expr {1e15 * [dict get $wiring out_phi]}]]f" \
        "C2 out phib [format %.6f [expr {1e15 * [dict get $wiring out_phib]}]]f"]
    return [extracted $name $lines]
}

test proof-wiring-tolerance {the extraction 9.9 % off the terms is met, 10.1 % off is missed} -body {
    set sizing [una::predict::check [una::netlist::sizing]]
    lmap factor {1.099 1.101 0.899} {
        verdict [lindex [una::proof::wiring $sizing [scaled_netlist w$factor $factor] tt] 0]
    }
} -result {met/wiring missed/wiring missed/wiring}

test proof-wiring-committed-terms {the terms of the committed sizing give back the extraction they were fitted to} -body {
    set terms [una::wiring::terms]
    set sizing [una::predict::check [una::netlist::sizing]]
    set scaled [una::wiring::scaled $sizing]
    list [expr {[una::wiring::fingers $sizing] == [dict get $terms fingers]}] \
        [format %.3f [expr {1e15 * [dict get $scaled out_phi]}]] [format %.3f [dict get $terms out_phi_ff]]
} -result [list 1 [format %.3f [dict get [una::wiring::terms] out_phi_ff]] [format %.3f [dict get [una::wiring::terms] out_phi_ff]]]

test proof-wiring-terms-garbled {wiring terms with a value that is not a number fail} -body {
    set path [file join $scratch garbled.wiring.tcl]
    una::util::write $path "set wiring {fingers 298 in_out_ff_per_finger 0.03x out_phi_ff_per_finger 0.06 out_phib_ff_per_finger 0.05}\n"
    una::wiring::terms $path
} -returnCodes error -match glob -result {*in_out_ff_per_finger: "0.03x" is not a finite number}

test proof-wiring-terms-unset {a wiring file that sets no terms fails} -body {
    set path [file join $scratch unset.wiring.tcl]
    una::util::write $path "set other 1\n"
    una::wiring::terms $path
} -returnCodes error -match glob -result {wiring terms *unset.wiring.tcl: it does not set "wiring"}

test proof-wiring-terms-missing {a missing wiring file fails} -body {
    una::wiring::terms [file join $scratch none.wiring.tcl]
} -returnCodes error -match glob -result {there are no wiring terms *none.wiring.tcl: run tclsh bin/una wiring sky130 on the extracted switch}

# The exit status of make proof

test proof-unlisted {a miss is unlisted unless the pending list names its row} -body {
    set pending [file join $scratch pending]
    una::util::write $pending "tgth_sky130:spec:proof  misses named here\n"
    set listed [una::proof::unlisted {proof_sign_misses 0 proof_misses 3 proof_wiring_misses 0} $pending]
    set unlisted [una::proof::unlisted {proof_sign_misses 1 proof_misses 3 proof_wiring_misses 0} $pending]
    list $listed $unlisted
} -result {0 1}

test proof-unlisted-no-list {a missing pending list fails} -body {
    una::proof::unlisted {proof_sign_misses 0 proof_misses 0 proof_wiring_misses 0} [file join $scratch nolist]
} -returnCodes error -match glob -result {una::proof: there is no pending list *nolist}

# The runner's header option

test proof-run-header {a run with a header file includes it in place of the kit's models} -body {
    set header [file join $scratch header.spice]
    una::util::write $header ".param vdd=1.8\n.temp 27\n"
    set run [una::run::prepare tests/cases/sky130/ron.sp -header $header]
    set deck [dict get [dict get $run files] ron.sp]
    list [string match "*.include \"$header\"*" $deck] [string match "*.lib *" $deck]
} -result {1 0}

test proof-run-header-missing {a missing header file fails} -body {
    una::run::prepare tests/cases/sky130/ron.sp -header [file join $scratch noheader.spice]
} -returnCodes error -match glob -result {header file "*noheader.spice" does not exist}

# The hold node's capacitance at one point, summed again from the tables

test proof-held-capacitance {the hold node after the edge is the capacitor and the devices' own capacitance} -body {
    set sizing [una::predict::check [una::netlist::sizing]]
    set facts [una::predict::corner tt]
    set none {in_out 0.0 out_phi 0.0 out_phib 0.0 strips 0}
    set context [una::predict::context $sizing [file join $root char] $facts $none]
    set tableN [dict get $context tableN]
    set tableP [dict get $context tableP]
    set countN [expr {[dict get $sizing wn] / [dict get $sizing finger]}]
    set countP [expr {[dict get $sizing wp] / [dict get $sizing finger]}]
    set sum [expr {[dict get $facts hold] + $countN * [una::predict::at $tableN cout_off 0.9]
        + $countP * [una::predict::at $tableP cout_off 0.9]
        + [dict get $sizing kdn] * $countN * [una::predict::at $tableN cout_on 0.9]
        + [dict get $sizing kdp] * $countP * [una::predict::at $tableP cout_on 0.9]}]
    expr {abs([una::predict::held_capacitance $context 0.9 {n p dn dp}] - $sum) < 1e-20}
} -result 1

test proof-share-load {the far share at the reference load and at twice it is the table's, in either order of size} -body {
    set table [una::predict::table [file join $root char] nfet_01v8 tt 0.15 2]
    set one [una::predict::at $table qfar_100ps 0.1]
    set two [una::predict::at $table qfar2x_100ps 0.1]
    list [expr {abs([una::predict::share $table 0.1 100e-12 1e-12 1e-12] - $one) < 1e-24}] \
        [expr {abs([una::predict::share $table 0.1 100e-12 2e-12 1e-12] - $two) < 1e-24}] \
        [expr {abs([una::predict::share $table 0.1 100e-12 1.5e-12 1e-12] - ($one + $two) / 2.0) < 1e-24}]
} -result {1 1 1}

# The planted fault on a copy of the package: the nMOS alone is predicted
# with a negative pedestal, and with the patch a positive one

test proof-charge-sign-swap {the charge_sign_swap patch applies to a copy and turns the nMOS share positive} -body {
    set copy [file join $scratch copy]
    file mkdir $copy
    file copy -force [file join $root lib] [file join $root cells] $copy
    exec patch -s -p1 -d $copy -i [file join $root tests faults charge_sign_swap.patch]
    set script {
        lappend auto_path [lindex $argv 0]
        package require unagate
        set una::root [lindex $argv 1]
        una::kit sky130
        set sizing [una::predict::check [una::netlist::sizing]]
        set none {in_out 0.0 out_phi 0.0 out_phib 0.0 strips 0}
        set context [una::predict::context $sizing [file join [lindex $argv 1] char] [una::predict::corner tt] $none]
        puts [expr {[una::predict::held $context 0.1 n n] > 0}]
    }
    set file [file join $scratch sign.tcl]
    una::util::write $file $script
    set clean [none_context]
    list $clean [exec tclsh $file [file join $copy lib] $root]
} -setup {
    proc none_context {} {
        set sizing [una::predict::check [una::netlist::sizing]]
        set none {in_out 0.0 out_phi 0.0 out_phib 0.0 strips 0}
        set context [una::predict::context $sizing [file join $::root char] [una::predict::corner tt] $none]
        return [expr {[una::predict::held $context 0.1 n n] > 0}]
    }
} -result {0 1}

file delete -force $scratch
cleanupTests
