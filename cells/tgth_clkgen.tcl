# Clock generator of the track-and-hold, drawn from the devices of
# una::netlist::clkgen_devices

namespace eval tgth_clkgen {
    # type, drain, gate, source and body of each device, as the wiring below
    # joins them
    variable nets {
        input_n {nmos c clk vss vss} input_p {pmos c clk vdd vdd}
        pass_n {nmos c vdd a vss} pass_p {pmos c vss a vdd}
        inverter_n {nmos b c vss vss} inverter_p {pmos b c vdd vdd}
        phi_n {nmos phi a vss vss} phi_p {pmos phi a vdd vdd}
        phib_n {nmos phib b vss vss} phib_p {pmos phib b vdd vdd}
    }

    # columns left to right, with the outermost slot of a vertical wire on
    # each side, or none
    variable columns {
        phi {left 0 right 0}
        pass {left 0 right 2}
        input {left {} right 0}
        inverter {left 0 right 0}
        phib {left 0 right 0}
    }

    # from the outermost strip to the first slot, between slots, between
    # columns, and from the outermost columns to the rings and on to the
    # cell's edges
    variable reach 0.7
    variable slot 0.9
    variable gap 0.5
    variable margin 0.6

    # past a row's diffusion: the centres of its buses and of its ring's
    # side, and between the two rings' centre lines across the channel
    variable bus 1.1
    variable ring 1.85
    variable channel 2.7
}

proc tgth_clkgen::draw {sizing} {
    variable nets
    variable columns
    variable reach
    variable slot
    variable gap
    variable margin
    variable bus
    variable ring
    variable channel

    # devices, held to the wiring drawn here
    set devices [dict create]
    foreach device [una::netlist::clkgen_devices $sizing] {
        dict set devices [dict get $device name] $device
    }
    dict for {name wanted} $nets {
        if {![dict exists $devices $name]} {
            error "una::netlist::clkgen_devices gives no $name, which tgth_clkgen draws"
        }
        set given [lmap key {type drain gate source body} {dict get $devices $name $key}]
        if {$given ne $wanted} {
            error "tgth_clkgen draws $name as [join $wanted { }] (type, drain, gate, source, body), and una::netlist::clkgen_devices gives [join $given { }]"
        }
    }
    if {[dict size $devices] != [dict size $nets]} {
        error "una::netlist::clkgen_devices gives [dict size $devices] devices, and tgth_clkgen draws [dict size $nets]"
    }

    # Column footprints: the strips' half-span, and the extent each side to
    # the outermost slot or to the diffusion's edge
    dict for {column sides} $columns {
        set span 0.0
        set edge 0.0
        foreach row {n p} {
            set device [dict get $devices ${column}_$row]
            set l [dict get $device l]
            set nf [dict get $device nf]
            set span [expr {max($span, $nf * [kit::pitch $l] / 2.0)}]
            set edge [expr {max($edge, [kit::width $l $nf] / 2.0)}]
        }
        dict set half $column $span
        foreach side {left right} {
            set outermost [dict get $sides $side]
            if {$outermost eq ""} {
                dict set extent $column $side $edge
            } else {
                dict set extent $column $side [expr {$span + $reach + $outermost * $slot + 0.25}]
            }
        }
    }

    # The input inverter sits in the middle. The pass gate and the inverter,
    # then the two drivers, are placed at equal distances either side of it,
    # so that phi's and phib's columns mirror each other.
    set inner [expr {max([dict get $extent pass right] + [dict get $extent input left], \
        [dict get $extent input right] + [dict get $extent inverter left]) + $gap}]
    set outer [expr {max([dict get $extent phi right] + [dict get $extent pass left], \
        [dict get $extent inverter right] + [dict get $extent phib left]) + $gap}]
    set x [dict create input 0.0 pass [expr {-$inner}] inverter $inner \
        phi [expr {-$inner - $outer}] phib [expr {$inner + $outer}]]

    # rows, nMOS below the channel and pMOS above it
    set w_n 0.0
    set w_p 0.0
    dict for {name device} $devices {
        set row [string index $name end]
        set w_$row [expr {max([set w_$row], [dict get $device w])}]
    }
    set y_n 0.0
    set ring_n [expr {$y_n + $w_n / 2.0 + $ring}]
    set ring_p [expr {$ring_n + $channel}]
    set y_p [expr {$ring_p + $w_p / 2.0 + $ring}]
    set bottom [expr {$y_n - $w_n / 2.0 - $ring}]
    set top [expr {$y_p + $w_p / 2.0 + $ring}]
    set drain_n [expr {$y_n + $w_n / 2.0 + $bus}]
    set source_n [expr {$y_n - $w_n / 2.0 - $bus}]
    set drain_p [expr {$y_p - $w_p / 2.0 - $bus}]
    set source_p [expr {$y_p + $w_p / 2.0 + $bus}]

    # tracks in the channel: c, then phi and phib leaving, then a and b
    set y_c [expr {$ring_n + 0.9}]
    set y_out [expr {$ring_n + 1.35}]
    set y_ab [expr {$ring_n + 1.8}]

    # slots of the vertical wires
    foreach column [dict keys $columns] {
        set centre [dict get $x $column]
        set span [dict get $half $column]
        foreach index {0 1 2} {
            dict set slots $column left $index [expr {$centre - $span - $reach - $index * $slot}]
            dict set slots $column right $index [expr {$centre + $span + $reach + $index * $slot}]
        }
    }

    # devices and their strips
    dict for {name device} $devices {
        set column [string range $name 0 end-2]
        if {[string index $name end] eq "n"} {
            strips $device [dict get $x $column] $y_n $drain_n $source_n $bottom
        } else {
            strips $device [dict get $x $column] $y_p $drain_p $source_p $top
        }
    }

    # drain buses, each reaching its column's drain wire
    set drains [dict create \
        phi [dict get $slots phi left 0] pass [dict get $slots pass right 0] \
        input [dict get $x input] inverter [dict get $slots inverter right 0] \
        phib [dict get $slots phib right 0]]
    dict for {column wire} $drains {
        foreach row {n p} y [list $drain_n $drain_p] {
            set device [dict get $devices ${column}_$row]
            lassign [span $device [dict get $x $column] $wire] x0 x1
            kit::rect m2 $x0 [expr {$y - 0.25}] $x1 [expr {$y + 0.25}]
        }
        set y0 [expr {$drain_n - 0.25}]
        set y1 [expr {$drain_p + 0.25}]
        kit::rect m3 [expr {$wire - 0.2}] $y0 [expr {$wire + 0.2}] $y1
        kit::stack23 $wire $drain_n
        kit::stack23 $wire $drain_p
    }

    # the pass gate's source buses, which carry a
    set wire [dict get $slots pass left 0]
    foreach row {n p} y [list $source_n $source_p] {
        lassign [span [dict get $devices pass_$row] [dict get $x pass] $wire] x0 x1
        kit::rect m2 $x0 [expr {$y - 0.25}] $x1 [expr {$y + 0.25}]
        kit::stack23 $wire $y
    }
    kit::rect m3 [expr {$wire - 0.2}] [expr {$source_n - 0.25}] [expr {$wire + 0.2}] [expr {$source_p + 0.25}]

    # gates, each device's straps joined by a bar in its slot
    set bars [dict create \
        phi [dict get $slots phi right 0] input [dict get $slots input right 0] \
        inverter [dict get $slots inverter left 0] phib [dict get $slots phib left 0]]
    dict for {column bar} $bars {
        gate [dict get $devices ${column}_n] [dict get $x $column] $y_n $bar
        gate [dict get $devices ${column}_p] [dict get $x $column] $y_p $bar
        kit::rect m3 [expr {$bar - 0.2}] [expr {$y_n - 0.25}] [expr {$bar + 0.2}] [expr {$y_p + 0.25}]
    }

    # The pass gate is always on. Its nMOS gate is wired up to the pMOS
    # ring at vdd and its pMOS gate down to the nMOS ring at vss.
    set bar_n [dict get $slots pass right 1]
    set bar_p [dict get $slots pass right 2]
    gate [dict get $devices pass_n] [dict get $x pass] $y_n $bar_n
    gate [dict get $devices pass_p] [dict get $x pass] $y_p $bar_p
    kit::rect m3 [expr {$bar_n - 0.2}] [expr {$y_n - 0.25}] [expr {$bar_n + 0.2}] [expr {$ring_p + 0.25}]
    tap $bar_n $ring_p
    kit::stack23 $bar_n $ring_p
    kit::rect m3 [expr {$bar_p - 0.2}] [expr {$ring_n - 0.25}] [expr {$bar_p + 0.2}] [expr {$y_p + 0.25}]
    tap $bar_p $ring_n
    kit::stack23 $bar_p $ring_n

    # Tracks. phi's path runs from c through the pass gate's drain and
    # source to a, and phib's through the inverter's gate and drain to b, so
    # the two differ before the drivers, and a's wire runs on past the far
    # side of each row to the pass gate's source buses. The c, a and b
    # tracks differ in length by the difference between the pass gate's and
    # the inverter's half-spans, which is zero when the kit table gives both
    # the same share. The drivers, their wires and the outputs mirror each
    # other, except for the strips of a driver with an odd finger count.
    set track_a [list [dict get $bars phi] [dict get $slots pass left 0]]
    set track_b [list [dict get $drains inverter] [dict get $bars phib]]
    set track_c [list [dict get $drains pass] [dict get $drains input] [dict get $bars inverter]]
    foreach {wires y} [list $track_a $y_ab $track_b $y_ab $track_c $y_c] {
        kit::rect m2 [expr {[lindex $wires 0] - 0.25}] [expr {$y - 0.2}] \
            [expr {[lindex $wires end] + 0.25}] [expr {$y + 0.2}]
        foreach wire $wires {
            kit::stack23 $wire $y
        }
    }

    # guard rings
    set left [expr {[dict get $x phi] - [dict get $extent phi left] - $margin}]
    set right [expr {[dict get $x phib] + [dict get $extent phib right] + $margin}]
    kit::ring p $left $bottom $right $ring_n
    kit::ring n $left $ring_p $right $top

    # phi and phib leave at the sides in metal3, clk at the bottom
    set edge_left [expr {$left - $margin}]
    set edge_right [expr {$right + $margin}]
    kit::rect m3 $edge_left [expr {$y_out - 0.2}] [expr {[dict get $drains phi] + 0.2}] [expr {$y_out + 0.2}]
    kit::rect m3 [expr {[dict get $drains phib] - 0.2}] [expr {$y_out - 0.2}] $edge_right [expr {$y_out + 0.2}]
    set clk [dict get $bars input]
    set edge_bottom [expr {$bottom - $margin}]
    kit::rect m3 [expr {$clk - 0.2}] $edge_bottom [expr {$clk + 0.2}] [expr {$y_n + 0.25}]

    # ports
    kit::pin clk 1 m3 $clk [expr {$edge_bottom + 0.15}]
    kit::pin phi 2 m3 [expr {$edge_left + 0.15}] $y_out
    kit::pin phib 3 m3 [expr {$edge_right - 0.15}] $y_out
    kit::pin vdd 4 m1 [dict get $x input] $top
    kit::pin vss 5 m1 [dict get $x input] $bottom
}

# A device centred at (x, y) with a via on every strip. Drains run to the
# drain bus at drain_y. Sources run to the ring at rail_y when they are on
# the row's rail, and to the source bus at source_y when they are not. Each
# run covers its via from end to end, since Magic may leave less than the
# metal2 enclosure at the ends of a short via array.
proc tgth_clkgen::strips {device x y drain_y source_y rail_y} {
    dict with device {}
    set kind [expr {$type eq "nmos" ? "nfet" : "pfet"}]
    set rail [expr {$type eq "nmos" ? "vss" : "vdd"}]
    kit::mos $kind $w $l $nf $x $y

    set half [expr {$w / 2.0 - 0.15}]
    set index 0
    foreach strip [kit::strips $l $nf $x] {
        kit::strip_via $strip [expr {$y - $half}] [expr {$y + $half}]
        if {$index % 2 == 1} {
            set end $drain_y
        } elseif {$source eq $rail} {
            set end $rail_y
            tap $strip $rail_y
        } else {
            set end $source_y
        }
        set start [expr {$end > $y ? $y - $half : $y + $half}]
        kit::rect m2 [expr {$strip - 0.13}] $start [expr {$strip + 0.13}] $end
        incr index
    }
}

# x span of a bus over the device's strips and on to its vertical wire
proc tgth_clkgen::span {device x wire} {
    set strips [kit::strips [dict get $device l] [dict get $device nf] $x]
    return [list [expr {min([lindex $strips 0] - 0.13, $wire - 0.25)}] \
        [expr {max([lindex $strips end] + 0.13, $wire + 0.25)}]]
}

# The device's gate straps, joined by a metal1 bar at x = bar with a stack
# up to metal3 at the row's centre
proc tgth_clkgen::gate {device x y bar} {
    dict with device {}
    set kind [expr {$type eq "nmos" ? "nfet" : "pfet"}]
    set low [kit::strap $kind $w $l $nf $x $y bottom]
    set high [kit::strap $kind $w $l $nf $x $y top]
    foreach line [list $low $high] {
        kit::rect m1 $x [expr {$line - 0.1}] $bar [expr {$line + 0.1}]
    }
    kit::rect m1 [expr {$bar - 0.13}] [expr {$low - 0.1}] [expr {$bar + 0.13}] [expr {$high + 0.1}]
    kit::stack13 $bar $y
}

# Via from metal2 down to a ring's metal1 side, with metal2 past the via
# both ways for its enclosure
proc tgth_clkgen::tap {x y} {
    kit::strip_via $x [expr {$y - 0.18}] [expr {$y + 0.18}]
    kit::rect m2 [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.2}]
}
