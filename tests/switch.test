lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require tcltest
package require json
namespace import ::tcltest::*

package require unagate
source [file join [file dirname [file normalize [info script]]] verdicts.tcl]

set realRoot $una::root
set scratch [file join $realRoot build tests switch-[pid]]

# The real kit layer and cell, drawn from a sizing with some keys changed
proc draw {changes} {
    file delete -force -- $::scratch
    foreach folder {kits signoff design/sky130 cells} {
        file mkdir [file join $::scratch $folder]
    }
    foreach file [glob -directory [file join $::realRoot signoff] *.limits.toml] {
        file copy $file [file join $::scratch signoff]
    }
    foreach file {kits/sky130.tcl kits/sg13g2.tcl kits/layout.tcl cells/tgth_switch.tcl} {
        file copy [file join $::realRoot $file] [file join $::scratch $file]
    }
    set sizing {kit sky130 topology plain ln 0.17 lp 0.17 wn 50 wp 100 finger 5 kdn 0.45 kdp 0.45 driver 8}
    set sizing [dict merge $sizing $changes]
    una::util::write [file join $::scratch design sky130 tgth.size.tcl] [list set sizing $sizing]\n

    set una::root $::scratch
    try {
        una::layout sky130
    } finally {
        set una::root $::realRoot
    }
    return drawn
}

# Signoff's drc and lvs verdicts on tgth_switch, against the variant's own netlist
proc judge {} {
    set una::root $::scratch
    try {
        una::netlist sky130
    } finally {
        set una::root $::realRoot
    }

    # Scratch configuration, whose relative paths name the variant's views,
    # with the switch as its only cell
    set text [una::util::contents [file join $::realRoot signoff tgth_sky130.toml]]
    foreach cell {tgth_cap tgth_clkgen} {
        if {![regsub "\\\[\\\[cell\\\]\\\]\nname = \"$cell\"\n\[^\\\[\]*" $text {} text]} {
            error "signoff/tgth_sky130.toml lists no $cell cell to leave out"
        }
    }
    una::util::write [file join $::scratch signoff tgth_sky130.toml] $text

    # Sign-off run
    set log [file join $::scratch signoff.log]
    set command {signoff run signoff/tgth_sky130.toml --only drc,lvs}
    set status [una::util::spawn $::scratch {} $log $command]
    set last [una::util::tail $log 8]
    if {$status ni {0 1}} {
        error "signoff exited with status $status:\n$last"
    }

    # Verdicts from the report
    set path [file join $::scratch build signoff tgth_sky130 report.json]
    if {![file isfile $path]} {
        error "signoff exited with status $status and wrote no report.json:\n$last"
    }
    try {
        set report [json::json2dict [una::util::contents $path]]
        set verdicts [lmap check {drc lvs} {dict get [verdicts $report $check tgth_switch] tgth_switch}]
    } on error {message} {
        error "cannot judge tgth_switch from signoff's report.json: $message\n$last"
    }
    if {$status != 0 && "fail" ni $verdicts} {
        error "signoff exited with status $status, yet drc and lvs of tgth_switch passed:\n$last"
    }
    return $verdicts
}

# Port labels in the saved view, in port order
proc ports {} {
    set text [una::util::contents [file join $::scratch build sky130 mag tgth_switch.mag]]
    set ports {}
    foreach line [split $text \n] {
        if {[regexp {^port (\d+)} $line -> index]} {
            lappend ports $index $label
        }
        regexp {^flabel \S+ .* (\S+)$} $line -> label
        regexp {^rlabel \S+ .* (\S+)$} $line -> label
    }
    return [lmap {index name} [lsort -integer -stride 2 -index 0 $ports] {set name}]
}

test switch-probe-sizing "the probe sizing draws, with its six ports in order" -body {
    draw {}
    ports
} -result {in out phi phib vdd vss}

test switch-quarter-pmos "a quarter-width pMOS passes signoff's drc and lvs" -body {
    list [draw {wp 25}] {*}[judge]
} -result {drawn pass pass}

test switch-two-fingers "equal rows of two fingers, the fewest that carry both straps, pass signoff's drc and lvs" -body {
    list [draw {wn 20 wp 20 finger 10 kdn 0.75 kdp 0.75}] {*}[judge]
} -result {drawn pass pass}

test switch-narrowest-finger "fingers of 1.42 um, the narrowest the split buses take, pass signoff's drc and lvs" -body {
    list [draw {wn 10 wp 20 finger 2 kdn 0.5 kdp 0.142}] {*}[judge]
} -result {drawn pass pass}

test switch-too-narrow "fingers of 1.41 um are refused with the reason" -body {
    draw {wn 10 wp 20 finger 2 kdn 0.5 kdp 0.141}
} -returnCodes error -match glob -result "*dummy_p in 1.41 um fingers*at least 1.42 um*"

test switch-one-finger "a one-finger device is refused with the reason" -body {
    draw {wn 10 wp 20 finger 10 kdn 0.5 kdp 0.5}
} -returnCodes error -match glob -result "*main_n with 1 fingers*at least 2*"

test switch-no-dummies "a sizing without dummies is refused with the reason" -body {
    draw {kdn 0}
} -returnCodes error -match glob -result "*dummy_n with 0 fingers*"

file delete -force -- $scratch
cleanupTests
