# Hold capacitor of the track-and-hold: a common-centroid array of unit MIM
# capacitors with a ring of dummies

namespace eval tgth_cap {}

proc tgth_cap::draw {sizing} {
    set mim [una::kit::get mim]
    set active [dict get $mim active]
    set ring [dict get $mim ring]
    set count [expr {$active + 2 * $ring}]
    set side [una::netlist::unit]
    dict with ::kit::capacitor {}

    # out leaves between the two middle rows, which is only symmetric about
    # the centre for an even count, and the dummies reach vss from the edge.
    if {$count % 2 != 0} {
        error "tgth_cap draws an even number of units a side, and the kit table asks for $count"
    }
    if {$ring != 1} {
        error "tgth_cap draws one ring of dummies, and the kit table asks for $ring"
    }

    # pitch from the first unit's extent
    set units [dict create 0,0 [kit::mim $side 0 0]]
    lassign [dict get $units 0,0 extent] e0 f0 e1 f1
    set pitch_x [expr {$e1 - $e0 + $gap_x}]
    set pitch_y [expr {$f1 - $f0 + $gap_y}]
    set middle [expr {$count / 2}]

    # the other units, the middle lane between rows middle-1 and middle
    for {set row 0} {$row < $count} {incr row} {
        for {set column 0} {$column < $count} {incr column} {
            if {[dict exists $units $column,$row]} {
                continue
            }
            set x [expr {$column * $pitch_x}]
            set y [expr {$row * $pitch_y + ($row >= $middle ? $lane : 0.0)}]
            dict set units $column,$row [kit::mim $side $x $y]
        }
    }

    # dummies: both plates on vss, tied out past their side of the array
    set first $ring
    set last [expr {$ring + $active - 1}]
    dict for {key unit} $units {
        lassign [split $key ,] column row
        if {$column >= $first && $column <= $last && $row >= $first && $row <= $last} {
            continue
        }
        if {$column == 0} {
            kit::tie $unit w
        } elseif {$column == $count - 1} {
            kit::tie $unit e
        } elseif {$row == 0} {
            kit::tie $unit s
        } else {
            kit::tie $unit n
        }
    }

    # bottom plates joined to their neighbours
    set half [expr {$strap / 2.0}]
    dict for {key unit} $units {
        lassign [split $key ,] column row
        lassign [dict get $unit extent] x0 y0 x1 y1
        lassign [centre $unit] xc yc
        if {$column + 1 < $count} {
            set left [lindex [dict get $units [expr {$column + 1}],$row extent] 0]
            kit::rect $bottom $x1 [expr {$yc - $half}] $left [expr {$yc + $half}]
        }
        if {$row + 1 < $count} {
            set above [lindex [dict get $units $column,[expr {$row + 1}] extent] 1]
            kit::rect $bottom [expr {$xc - $half}] $y1 [expr {$xc + $half}] $above
        }
    }

    # out: a bar down each active column, and one along the lane to the
    # right edge of the array
    set half [expr {$bar / 2.0}]
    set lane_y [expr {(([lindex [centre [dict get $units 0,[expr {$middle - 1}]]] 1]) + \
        [lindex [centre [dict get $units 0,$middle]] 1]) / 2.0}]
    for {set column $first} {$column <= $last} {incr column} {
        lassign [centre [dict get $units $column,$first]] xc y0
        lassign [centre [dict get $units $column,$last]] - y1
        kit::rect $top [expr {$xc - $half}] $y0 [expr {$xc + $half}] $y1
    }
    set start [lindex [centre [dict get $units $first,$first]] 0]
    set edge [lindex [dict get $units [expr {$count - 1}],$middle extent] 2]
    set end [expr {$edge + 3.0}]
    kit::rect $top [expr {$start - $half}] [expr {$lane_y - $half}] $end [expr {$lane_y + $half}]

    # ports
    kit::pin out 1 $top [expr {$end - 0.5}] $lane_y
    lassign [dict get $units 0,0 extent] x0
    kit::pin vss 2 $bottom [expr {$x0 + 0.2}] [lindex [centre [dict get $units 0,0]] 1]
}

# Centre of a unit's MIM
proc tgth_cap::centre {unit} {
    lassign [dict get $unit mim] x0 y0 x1 y1
    return [list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]]
}
