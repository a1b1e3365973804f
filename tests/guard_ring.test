lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require tcltest
namespace import ::tcltest::*

package require unagate

set scratch [file join $una::root build tests guard_ring-[pid]]
file mkdir $scratch
set script [file join $una::root rules guard_ring.py]

# The rule's keys of a kit as KEY=VALUE words
proc keys {kit} {
    una::kit $kit
    set pairs {}
    foreach {key value} [una::rule::settings guard_ring] {
        lappend pairs $key=[join $value ,]
    }
    return $pairs
}
set keys [dict create sky130 [keys sky130] ihp-sg13g2 [keys ihp-sg13g2]]

# Every planted layout in one run, as sky130_CASE.gds and sg13g2_CASE.gds
exec [una::rule::python] [file join $una::root tests rules ring_plant.py] $scratch \
    sky130 [dict get $keys sky130] sg13g2 [dict get $keys ihp-sg13g2]

# The rule on planted case NAME of KIT: its first line on a pass, or the
# lines that name each failure
proc judge {kit name} {
    set gds [file join $::scratch [dict get $una::kit::known $kit]_$name.gds]
    try {
        set output [una::rule guard_ring $kit $gds plant]
    } on error {message} {
        set lines [lrange [split $message \n] 1 end]
        if {![string match "*: guard_ring: plant fails with *" [lindex [split $message \n] 0]]} {
            return -code error $message
        }
        return [lrange $lines 0 [lsearch -glob $lines "nMOS gates: *"]-1]
    }
    return [lindex [split $output \n] 0]
}

# Exit status and first line of the script itself, with sky130's keys or
# KEYS, and the folder of the planted layouts left out
proc script {gds {keys {}} {cell plant}} {
    if {$keys eq ""} {
        set keys [dict get $::keys sky130]
    }
    set command [list [una::rule::python] $::script --gds $gds --cell $cell]
    foreach pair $keys {
        lappend command --set $pair
    }
    try {
        set output [exec {*}$command 2>@1]
        set status 0
    } trap CHILDSTATUS {output options} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    return [list $status [lindex [split [string map [list $::scratch/ {}] $output] \n] 0]]
}

test guard_ring-pass "a ringed nMOS and pMOS pass with counts of gates, rings and contacts" -body {
    una::rule guard_ring sky130 [file join $scratch sky130_pass.gds] plant
} -result {guard_ring: plant passes
nMOS gates: 1, p+ tap rings: 1
pMOS gates: 1, n+ tap rings: 1
p+ ring (-1.49, -1.39)-(1.49, 1.39): reaches vss, 1 gate, 24 contacts, largest pitch 0.34 um, bare ends up to 0.265 um
n+ ring (-1.49, 2.61)-(1.49, 5.39): reaches vdd, 1 gate, 24 contacts, largest pitch 0.34 um, bare ends up to 0.265 um}

test guard_ring-pass-sg13g2 "on ihp-sg13g2 the rings are told from diffusion on the one Activ layer" -body {
    una::rule guard_ring ihp-sg13g2 [file join $scratch sg13g2_pass.gds] plant
} -result {guard_ring: plant passes
nMOS gates: 1, p+ tap rings: 1
pMOS gates: 1, n+ tap rings: 1
p+ ring (-1.49, -1.39)-(1.49, 1.39): reaches vss, 1 gate, 24 contacts, largest pitch 0.34 um, bare ends up to 0.265 um
n+ ring (-1.49, 2.61)-(1.49, 5.39): reaches vdd, 1 gate, 24 contacts, largest pitch 0.34 um, bare ends up to 0.265 um}

test guard_ring-tap-slit "a ring cut by one grid step does not hold its gate" -body {
    judge sky130 tap_slit
} -result {{nMOS gate at (0, 0) is not inside a closed p+ tap ring}}

test guard_ring-wrong-type "an n+ ring around an nMOS does not count" -body {
    list [judge sky130 wrong_type] [judge ihp-sg13g2 wrong_type]
} -result {{{nMOS gate at (0, 0) is not inside a closed p+ tap ring}} {{nMOS gate at (0, 0) is not inside a closed p+ tap ring}}}

test guard_ring-outside "a gate one grid step into its ring is outside it" -body {
    judge sky130 outside
} -result {{nMOS gate at (0, 0) is not inside a closed p+ tap ring}}

test guard_ring-no-contacts "a ring without contacts is named, and its label is out of its reach" -body {
    judge sky130 no_contacts
} -result {{p+ ring (-1.49, -1.39)-(1.49, 1.39) has no contact to the first metal} {p+ ring (-1.49, -1.39)-(1.49, 1.39) reaches no label, not vss}}

test guard_ring-contacts "every gap in the contacts or the metal is named, and a pitch one grid step long passes" -body {
    join [judge sky130 contacts] \n
} -result {p+ ring (-1.49, -1.39)-(1.49, 1.39): contacts along its bottom side are 0.68 um apart, from x = -0.51 to 0.17
p+ ring (6.51, -1.39)-(9.49, 1.39): contacts along its bottom side are 0.35 um apart, from x = 7.83 to 8.18
p+ ring (10.51, -1.39)-(13.49, 1.39): the first metal over it does not close around the ring
p+ ring (14.51, -1.39)-(17.49, 1.39): its bottom side has no contact for 0.945 um from its lower left corner}

test guard_ring-stray "an unringed gate fails whether it is written first or last" -body {
    list [judge sky130 stray_first] [judge sky130 stray_last]
} -result {{{nMOS gate at (4, 0) is not inside a closed p+ tap ring}} {{nMOS gate at (4, 0) is not inside a closed p+ tap ring}}}

test guard_ring-net-signal "an n+ ring tied to the input instead of vdd names the input" -body {
    list [judge sky130 net_signal] [judge ihp-sg13g2 net_signal]
} -result {{{n+ ring (-1.49, 2.61)-(1.49, 5.39) reaches in, not vdd}} {{n+ ring (-1.49, 2.61)-(1.49, 5.39) reaches in, not vdd}}}

test guard_ring-net-none "a ring that reaches no label fails, beside a vss label or under a stack short of one via" -body {
    list [judge sky130 net_none] [judge sky130 net_broken] [judge ihp-sg13g2 net_broken]
} -result {{{p+ ring (-1.49, -1.39)-(1.49, 1.39) reaches no label, not vss}} {{p+ ring (-1.49, -1.39)-(1.49, 1.39) reaches no label, not vss}} {{p+ ring (-1.49, -1.39)-(1.49, 1.39) reaches no label, not vss}}}

test guard_ring-net-stack "rings labelled on the first metal and on the top of the stack pass" -body {
    list [judge sky130 net_stack] [judge ihp-sg13g2 net_stack]
} -result {{guard_ring: plant passes} {guard_ring: plant passes}}

test guard_ring-net-swapped "a p+ ring on vdd and an n+ ring on vss both fail" -body {
    join [judge sky130 net_swapped] \n
} -result {p+ ring (-1.49, -1.39)-(1.49, 1.39) reaches vdd, not vss
n+ ring (-1.49, 2.61)-(1.49, 5.39) reaches vss, not vdd}

test guard_ring-net-short "a ring whose net also carries the input fails" -body {
    judge sky130 net_short
} -result {{n+ ring (-1.49, 2.61)-(1.49, 5.39) reaches in and vdd, not vdd alone}}

test guard_ring-net-order "of two n+ rings the one on the input fails whether it is written first or last" -body {
    list [judge sky130 net_first] [judge sky130 net_last] [judge ihp-sg13g2 net_first] [judge ihp-sg13g2 net_last]
} -result [lrepeat 4 {{n+ ring (2.51, 2.61)-(5.49, 5.39) reaches in, not vdd}}]

test guard_ring-missing "a missing GDS is named" -body {
    una::rule guard_ring sky130 [file join $scratch nothere.gds] plant
} -returnCodes error -result "una::rule guard_ring: GDS \"build/tests/guard_ring-[pid]/nothere.gds\" does not exist; make views KIT=sky130 draws it"

test guard_ring-garbled "a GDS cut short cannot be read" -body {
    judge sky130 garbled
} -returnCodes error -match glob -result "una::rule guard_ring on build/tests/guard_ring-[pid]/sky130_garbled.gds: guard_ring: cannot read GDS */sky130_garbled.gds: Unexpected end-of-file *"

test guard_ring-exit "the script ends 0 on a pass, 1 on a failure and 2 on bad input" -body {
    set pairs [dict get $keys sky130]
    set poly [lsearch -glob $pairs poly=*]
    set missing [lsearch -all -inline -not -glob $pairs pitch=*]
    set garbled [lreplace $pairs $poly $poly poly=66]
    set pass [file join $scratch sky130_pass.gds]
    join [list [script $pass] \
        [script [file join $scratch sky130_contacts.gds]] \
        [script [file join $scratch sky130_no_gate.gds]] \
        [script $pass $missing] \
        [script $pass $garbled] \
        [script $pass [linsert $pairs 0 width=0.15]] \
        [script $pass $pairs nocell]] \n
} -result {0 {guard_ring: plant passes}
1 {guard_ring: plant fails with 4 failures}
2 {guard_ring: cell plant in sky130_no_gate.gds has no gate (poly over diffusion)}
2 {guard_ring: no --set for pitch}
2 {guard_ring: --set poly: "66" is not a layer L/D}
2 {guard_ring: unknown key "width" in --set: known keys are poly, diffusion, tap, nwell, nplus, pplus, contact, metal, stack, labels, pitch}
2 {guard_ring: no cell "nocell" in sky130_pass.gds}}

test guard_ring-net-keys "the stack and label keys are refused when garbled or missing" -body {
    set pairs [dict get $keys sky130]
    set stack [lsearch -glob $pairs stack=*]
    set labels [lsearch -glob $pairs labels=*]
    set pass [file join $scratch sky130_pass.gds]
    join [list [script $pass [lreplace $pairs $stack $stack stack=67/44,68/20,68/44]] \
        [script $pass [lreplace $pairs $stack $stack stack=67/44,68]] \
        [script $pass [lreplace $pairs $labels $labels labels=68/5]] \
        [script $pass [lreplace $pairs $labels $labels labels=68/5,68/44]] \
        [script $pass [lreplace $pairs $labels $labels labels=]] \
        [script $pass [lreplace $pairs $labels $labels]]] \n
} -result {2 {guard_ring: --set stack takes pairs of via and metal, from the first metal up}
2 {guard_ring: --set stack: "68" is not a layer L/D}
2 {guard_ring: --set labels takes pairs of text layer and metal layer}
2 {guard_ring: --set labels: 68/44 is neither metal nor a metal of stack}
2 {guard_ring: --set labels names no text layer}
2 {guard_ring: no --set for labels}}

file delete -force -- $scratch
cleanupTests
