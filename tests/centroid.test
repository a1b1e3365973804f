lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require tcltest
namespace import ::tcltest::*

package require unagate

set scratch [file join $una::root build tests centroid-[pid]]
file mkdir $scratch

# Bottom plate metal of each kit and the via from it to the vss bus. The
# rule's stack holds neither metal, so on sky130 the via3 from the sheet
# must join nothing but the bus.
set bottoms {sky130 {70/20 70/44} ihp-sg13g2 {67/0 125/0}}

# Units {x y width height net} of an array of 5 um units at a 7 um pitch.
# The units at the {column row} places in ACTIVE are on out and moved right
# by SHIFT um, the others are dummies on vss.
proc grid {columns rows active {shift 0}} {
    set units {}
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set x [expr {7 * $column}]
            set net vss
            if {[list $column $row] in $active} {
                set x [expr {$x + $shift}]
                set net out
            }
            lappend units [list $x [expr {7 * $row}] 5 5 $net]
        }
    }
    return $units
}

# Rule layers of each kit table
foreach kit {sky130 ihp-sg13g2} {
    una::kit $kit
    dict set layers $kit [una::rule::settings centroid]
}

# Layout NAME of UNITS on the layers of KIT's table, added to the plans that
# tests/rules/centroid_plant.py draws
set plans {}
proc plan {name kit units {labels out,vss}} {
    set settings [dict get $::layers $kit]
    lassign [dict get $::bottoms $kit] bottom via
    append ::plans "layout path=[file join $::scratch $name.gds] cell=tgth_cap\
        mim=[dict get $settings mim] via=[lindex [dict get $settings stack] 0]\
        metal=[lindex [dict get $settings stack] 1] text=[lindex [dict get $settings labels] 0]\
        bottom=$bottom bottomvia=$via labels=$labels\n"
    foreach unit $units {
        append ::plans "unit $unit\n"
    }
}

# Tcl's exec adds a line of its own below what a script printed when the
# script exits non-zero, so that line is dropped from the error here.
proc rule {name {kit sky130} {cell tgth_cap}} {
    try {
        una::rule centroid $kit [file join $::scratch $name.gds] $cell
    } on error {message} {
        error [string trimright [regsub {\nchild process exited abnormally$} $message {}]]
    }
}

# Exit status and output of the script itself, which una::rule folds into
# one error
proc status {name args} {
    set command [list [una::rule::python] [una::util::path rules/centroid.py] \
        --gds [file join $::scratch $name.gds] --cell tgth_cap {*}$args]
    try {
        set output [exec {*}$command 2>@1]
        return [list 0 $output]
    } trap CHILDSTATUS {output options} {
        set output [regsub {\nchild process exited abnormally$} $output {}]
        return [list [lindex [dict get $options -errorcode] 2] $output]
    }
}

proc near {value expected} {
    return [expr {abs($value - $expected) <= 0.001}]
}

# Planted layouts
plan centred sky130 [grid 3 3 {{1 1}}]
plan inside sky130 [grid 3 3 {{1 1}} 0.005]
plan moved sky130 [grid 3 3 {{1 1}} 0.015]
plan unlabelled sky130 [grid 3 3 {{1 1}}] vss
plan ihp_centred ihp-sg13g2 [grid 3 3 {{1 1}}]
plan ihp_moved ihp-sg13g2 [grid 3 3 {{1 1}} 0.015]

# Two active units on opposite sides keep the centroid at the centre, so
# only their place fails. They are written first in one file and last in
# the other.
set active {}
set dummies {}
foreach unit [grid 3 3 {{0 1} {2 1}}] {
    if {[lindex $unit 4] eq "out"} {
        lappend active $unit
    } else {
        lappend dummies $unit
    }
}
plan edge_first sky130 [concat $active $dummies]
plan edge_last sky130 [concat $dummies $active]

# A 4 x 3 array whose second active unit is 4 um square, kept on the right
# of its column, so the centroid lies off the centre by their areas
set uneven [grid 4 3 {{1 1} {2 1}}]
lset uneven 6 {15 7 4 4 out}
plan uneven sky130 $uneven

exec [una::rule::python] [una::util::path tests/rules/centroid_plant.py] << $plans

# Broken files
set channel [open [file join $scratch garbled.gds] w]
puts $channel "tgth_cap 1 pF hold capacitor"
close $channel
set channel [open [file join $scratch centred.gds] rb]
set bytes [read $channel 300]
close $channel
set channel [open [file join $scratch truncated.gds] wb]
puts -nonewline $channel $bytes
close $channel

test centroid-centred "a centred active unit inside its dummy ring passes" -body {
    rule centred
} -result "centroid: cell tgth_cap, 9 units, 1 active on out
centroid x 9.5000 y 9.5000 um
array centre x 9.5000 y 9.5000 um
offset 0.0000 um, limit 0.01 um
pass"

test centroid-inside "an active unit 0.005 um off the centre passes" -body {
    lrange [split [rule inside] \n] 3 end
} -result {{offset 0.0050 um, limit 0.01 um} pass}

test centroid-moved "an active unit 0.015 um off the centre fails" -body {
    rule moved
} -returnCodes error -match glob -result "una::rule centroid on build/tests/centroid-[pid]/moved.gds: *
offset 0.0150 um, limit 0.01 um
fail: the active units' centroid is 0.0150 um from the array centre, more than 0.01 um"

test centroid-ihp "the rule reads the SG13G2 layers of its kit table" -body {
    set centred [lindex [split [rule ihp_centred ihp-sg13g2] \n] end]
    catch {rule ihp_moved ihp-sg13g2} moved
    list $centred [lindex [split $moved \n] end]
} -result {pass {fail: the active units' centroid is 0.0150 um from the array centre, more than 0.01 um}}

foreach {name order} {edge_first first edge_last last} {
    test centroid-$name "active units on the edge fail when written $order" -body {
        rule $name
    } -returnCodes error -match glob -result "*
offset 0.0000 um, limit 0.01 um
fail: active unit at column 1 of 3, row 2 of 3 (x 2.5000 y 9.5000 um) is on the array edge
fail: active unit at column 3 of 3, row 2 of 3 (x 16.5000 y 9.5000 um) is on the array edge"
}

test centroid-second-count "the centroid and the array centre match a second count from the planted units' coordinates" -body {
    set area 0.0
    set moment_x 0.0
    set moment_y 0.0
    set xs {}
    set ys {}
    foreach unit $uneven {
        lassign $unit x y width height net
        lappend xs $x [expr {$x + $width}]
        lappend ys $y [expr {$y + $height}]
        if {$net eq "out"} {
            set area [expr {$area + $width * $height}]
            set moment_x [expr {$moment_x + $width * $height * ($x + $width / 2.0)}]
            set moment_y [expr {$moment_y + $width * $height * ($y + $height / 2.0)}]
        }
    }
    set centre_x [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
    set centre_y [expr {([tcl::mathfunc::min {*}$ys] + [tcl::mathfunc::max {*}$ys]) / 2.0}]
    catch {rule uneven} output
    regexp {\ncentroid x (\S+) y (\S+) um\narray centre x (\S+) y (\S+) um} $output -> x y array_x array_y
    list [near $x [expr {$moment_x / $area}]] [near $y [expr {$moment_y / $area}]] \
        [near $array_x $centre_x] [near $array_y $centre_y] [lindex [split $output \n] end]
} -result {1 1 1 1 {fail: the active units' centroid is 0.6055 um from the array centre, more than 0.01 um}}

test centroid-missing "a missing GDS is named" -body {
    rule nothing
} -returnCodes error -result "una::rule centroid: GDS \"build/tests/centroid-[pid]/nothing.gds\" does not exist; make views KIT=sky130 draws it"

test centroid-no-cell "a missing cell is named" -body {
    rule centred sky130 tgth_nocap
} -returnCodes error -match glob -result "*: centroid: no cell \"tgth_nocap\" in */centred.gds"

test centroid-unlabelled "a layout without an out label is refused" -body {
    rule unlabelled
} -returnCodes error -match glob -result "*: centroid: no \"out\" label on 71/5 in cell tgth_cap"

test centroid-garbled "a file that is not GDS is refused" -body {
    rule garbled
} -returnCodes error -match glob -result "*: centroid: */garbled.gds is not a GDS file"

test centroid-truncated "a truncated GDS is refused" -body {
    rule truncated
} -returnCodes error -match glob -result "*: centroid: cannot read GDS */truncated.gds: Unexpected end-of-file *"

test centroid-status "a rule failure exits 1 and bad input exits 2" -body {
    set options {}
    foreach {key value} [dict get $layers sky130] {
        lappend options --set $key=[join $value ,]
    }
    list [lindex [status moved {*}$options] 0] [lindex [status unlabelled {*}$options] 0] \
        [string match "2 {centroid: GDS */nothing.gds does not exist}" [status nothing {*}$options]] \
        [status centred --set mim=89/x --set stack=70/44,71/20 --set labels=71/5,71/20] \
        [status centred --set mim=89/44 --set stack=70/44,71/20] \
        [status centred --set mim=89/44 --set mim=89/44]
} -result {1 2 1 {2 {centroid: --set mim: "89/x" is not a layer L/D}} {2 {centroid: no --set for labels}}\
    {2 {centroid: --set mim is given twice}}}

file delete -force -- $scratch
cleanupTests
