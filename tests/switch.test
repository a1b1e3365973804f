lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require tcltest
namespace import ::tcltest::*

package require unagate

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
    foreach file {kits/sky130.tcl kits/sg13g2.tcl cells/tgth_switch.tcl signoff/tgth_sky130.toml} {
        file copy [file join $::realRoot $file] [file join $::scratch $file]
    }
    set sizing {kit sky130 topology plain ln 0.17 lp 0.17 wn 50 wp 100 finger 5 kdn 0.45 kdp 0.45}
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

# Magic's full DRC count of the drawn view
proc drc_count {} {
    set folder [file join $::scratch build sky130 mag]
    set script [file join $::scratch drc.tcl]
    una::util::write $script [join {
        "load tgth_switch -silent"
        "select top cell"
        "drc style drc(full)"
        "drc check"
        "drc catchup"
        "puts \"DRCCOUNT [drc list count total]\""
        "quit -noprompt"
    } \n]\n
    una::kit sky130
    set output [exec -ignorestderr sh -c "cd '$folder' && magic -dnull -noconsole -rcfile '[una::kit::get magicrc]' '$script' </dev/null 2>&1"]
    if {![regexp {DRCCOUNT (\d+)} $output -> count]} {
        error "Magic printed no DRC count:\n$output"
    }
    return $count
}

# Layout against the variant's own netlist, through signoff's extraction
proc lvs {} {
    set una::root $::scratch
    try {
        una::netlist sky130
    } finally {
        set una::root $::realRoot
    }
    set status [catch {
        exec sh -c "cd '$::scratch' && signoff extract signoff/tgth_sky130.toml tgth_switch 2>&1"
    } output]
    if {$status == 0 && [regexp {wrote build/extracted/tgth_switch.spice} $output]} {
        return match
    }
    return $output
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

test switch-quarter-pmos "a quarter-width pMOS draws clean in Magic's full rules" -body {
    list [draw {wp 25}] [drc_count] [lvs]
} -result {drawn 0 match}

test switch-two-fingers "equal rows of two fingers, the fewest that carry both straps, draw clean" -body {
    list [draw {wn 20 wp 20 finger 10 kdn 0.75 kdp 0.75}] [drc_count] [lvs]
} -result {drawn 0 match}

test switch-narrowest-finger "fingers of 1.42 um, the narrowest the split buses take, draw clean" -body {
    list [draw {wn 10 wp 20 finger 2 kdn 0.5 kdp 0.142}] [drc_count] [lvs]
} -result {drawn 0 match}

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
