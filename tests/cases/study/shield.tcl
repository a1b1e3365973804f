#!/usr/bin/env tclsh
# SKY130 benches on the extracted cells with and without the metal4 over metal3 coupling that the capm shields
set root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
lappend auto_path [file join $root lib]
package require unagate
set una::root $root
una::kit sky130

# Magic's sky130A rules count metal4 over metal3 inside each capm, which
# orders after every metal there (planeorder cap1 12). The generator's top
# plate is the MIM contact area grown by its top_surround, inset 0.195 um
# from the capm on every side.
set overlap 84.03e-18
set side_overlap 70.52e-18
set plate [expr {[una::netlist::unit] - 2 * 0.195}]
set units [expr {[dict get [una::kit::get mim] active] ** 2}]
set shielded [expr {$units * ($plate * $plate * $overlap + 4 * $plate * $side_overlap)}]

# Extraction of both cells, as sign-off extracts them
set folder [file join $root build study shield]
file mkdir $folder
foreach cell {tgth_switch tgth_cap} {
    exec signoff extract --out build/signoff/extract_sky130 --to build/extracted/sky130 \
        signoff/tgth_sky130.toml $cell 2>@1
}
set switch [una::util::contents [file join $root build extracted sky130 tgth_switch.spice]]
set capacitor [una::util::contents [file join $root build extracted sky130 tgth_cap.spice]]

# The wiring capacitors between the pieces of out and of vss, scaled
# together so that their sum loses the shielded part
proc between {a b} {
    set nets [lsort [lmap node [list $a $b] {regsub {__.*} $node {}}]]
    return [expr {$nets eq {out vss}}]
}
set pattern {^(C\S+) (\S+) (\S+) (\S+)$}
set wiring 0.0
foreach {line name a b value} [regexp -all -inline -line $pattern $capacitor] {
    if {[between $a $b]} {
        set wiring [expr {$wiring + $value}]
    }
}
if {$wiring <= $shielded} {
    error "the extracted tgth_cap holds [format %.1f [expr {$wiring * 1e15}]] fF from out to vss, no more than the [format %.1f [expr {$shielded * 1e15}]] fF that its top plates alone would make"
}
set scale [expr {1.0 - $shielded / $wiring}]
set lines {}
foreach line [split $capacitor \n] {
    if {[regexp $pattern $line -> name a b value] && [between $a $b]} {
        set line "$name $a $b [expr {$value * $scale}]"
    }
    lappend lines $line
}
una::util::write [file join $folder as_extracted.spice] $switch$capacitor
una::util::write [file join $folder shielded.spice] $switch[join $lines \n]
puts "out to vss: [format %.2f [expr {$wiring * 1e15}]] fF extracted,\
    [format %.2f [expr {$shielded * 1e15}]] fF of it inside the capm"

# The pedestal at every corner, the other rows that bind at their worst
# corners, and the capacitance at tt
set runs {feedthrough ff_hot thd ss_hot settle ss_hot capacitance tt}
foreach corner [una::kit::corners] {
    lappend runs pedestal $corner
}
set jobs {}
foreach {bench corner} $runs {
    foreach cells {as_extracted shielded} {
        lappend jobs [list tests/cases/sky130/$bench.sp -corner $corner \
            -cells [file join $folder $cells.spice] -name shield_${bench}_$cells]
    }
}
foreach job $jobs run [una::run::batch $jobs] {
    set figures [dict get $run figures]
    if {[string match *thd.sp [lindex $job 0]]} {
        set figures [dict filter [una::bench::distortion [dict get $run folder]] key thd*]
    }
    set shown [dict map {key value} $figures {format %.4g $value}]
    puts "[file rootname [file tail [lindex $job 0]]] [lindex $job 2] [file rootname [file tail [lindex $job 4]]]: $shown"
}
