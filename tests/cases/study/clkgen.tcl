#!/usr/bin/env tclsh
# The skew bench at every corner on the committed switch's schematic and
# hold capacitor, clocked through a clock generator of a given driver and
# kit-table entry, for choosing the clkgen entry of each kit table. The
# committed kit table and sizing stay as they are.
#
# usage: tclsh tests/cases/study/clkgen.tcl KIT DRIVER ?"KEY VALUE ..."?
# The keys are those of the kit table's clkgen entry (finger input pass
# inverter ratio), and those given replace the kit table's for this run.
set root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
lappend auto_path [file join $root lib]
package require unagate

if {[llength $argv] < 2 || [llength $argv] > 3} {
    puts stderr "usage: tclsh tests/cases/study/clkgen.tcl KIT DRIVER ?\"KEY VALUE ...\"?"
    exit 1
}
lassign $argv kit driver entry
una::kit $kit
set tag [una::kit::get tag]
dict set ::una::kit::state clkgen [dict merge [una::kit::get clkgen] $entry]
set sizing [una::netlist::sizing]
dict set sizing driver $driver

# The committed switch's schematic with this clock generator
set folder [una::util::path build/study/clkgen-[pid]]
file mkdir $folder
set cells [file join $folder cells.spice]
una::util::write $cells "* the committed switch and a clock generator of driver $driver, written by tests/cases/study/clkgen.tcl\n[una::netlist::subcircuit $sizing][una::netlist::clkgen $sizing]"

set jobs [lmap corner [una::kit::corners] {
    list tests/cases/$tag/skew.sp -corner $corner -cells $cells -name study_clkgen_$tag
}]
puts "$kit driver $driver, clkgen [una::kit::get clkgen]"
puts "| corner | edge skew (ps) | hold and track gap at the bottom, middle and top (ps) | phi fall (ps) | phib rise (ps) |"
puts "|---|---|---|---|---|"
set worst 0.0
foreach corner [una::kit::corners] run [una::run::batch $jobs] {
    set figures [dict get $run figures]
    set log [una::util::contents [file join [dict get $run folder] ngspice.log]]
    set gaps [lmap {- hold track} [regexp -all -inline {hold gap (\S+) ps, track gap (\S+) ps} $log] {
        format "%+.1f/%+.1f" $hold $track
    }]
    puts [format "| %s | %.1f | %s | %.1f | %.1f |" $corner [dict get $figures edge_skew_ps] [join $gaps {, }] \
        [dict get $figures phi_fall_ps] [dict get $figures phib_rise_ps]]
    set worst [expr {max($worst, [dict get $figures edge_skew_ps])}]
}
puts "worst edge skew [format %.1f $worst] ps"
