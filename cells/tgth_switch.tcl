# Transmission-gate switch of the track-and-hold, drawn from the sizing

namespace eval tgth_switch {
    # between main device and dummy, and from devices to their ring
    variable gap 1.0
    variable clearance 1.0
    # narrowest finger whose strips hold the split in and out buses
    variable narrowest 1.42
}

# Why the cell cannot draw the finger groups given, as una::netlist::fingers
# returns them, or nothing when it can. Each device needs two fingers for its
# two gate straps, and each row's in and out buses share the strips' length,
# so each half must hold a row of via1. una::size keeps only sizings that this
# passes.
proc tgth_switch::fault {fingers} {
    variable narrowest
    foreach device [dict keys $fingers] {
        set nf [dict get $fingers $device nf]
        set w [dict get $fingers $device w]
        if {$nf < 2} {
            return "tgth_switch draws $device with $nf fingers, and it needs at least 2 for its two gate straps"
        }
        if {$w < $narrowest} {
            return "tgth_switch draws $device in $w um fingers, and its split buses need at least $narrowest um"
        }
    }
    return {}
}

proc tgth_switch::draw {sizing} {
    variable gap
    variable clearance

    set sizing [una::netlist::check $sizing]
    if {[dict get $sizing topology] ne "plain"} {
        error "tgth_switch draws only the plain gate, and the sizing asks for a [dict get $sizing topology]"
    }
    set style [expr {[dict exists $sizing style] ? [dict get $sizing style] : "standard"}]
    set fingers [una::netlist::fingers $sizing]
    foreach device {main_n dummy_n main_p dummy_p} {
        dict with fingers $device {
            set nf_$device $nf
            set w_$device $w
            set l_$device $l
        }
    }

    set fault [fault $fingers]
    if {$fault ne ""} {
        error $fault
    }

    # rows, main device on the in side, dummy on the out side
    set half_n [expr {max($w_main_n, $w_dummy_n) / 2.0 + 1.5}]
    set half_p [expr {max($w_main_p, $w_dummy_p) / 2.0 + 1.5}]
    set y_n 0.0
    set y_p [expr {$half_n + 2.5 + $half_p}]

    set width_mn [kit::width $l_main_n $nf_main_n]
    set width_dn [kit::width $l_dummy_n $nf_dummy_n]
    set width_mp [kit::width $l_main_p $nf_main_p]
    set width_dp [kit::width $l_dummy_p $nf_dummy_p]
    set x_mn [expr {$width_mn / 2.0}]
    set x_dn [expr {$width_mn + $gap + $width_dn / 2.0}]
    set x_mp [expr {$width_mp / 2.0}]
    set x_dp [expr {$width_mp + $gap + $width_dp / 2.0}]

    # devices
    kit::mos nfet $w_main_n $l_main_n $nf_main_n $x_mn $y_n
    kit::mos nfet $w_dummy_n $l_dummy_n $nf_dummy_n $x_dn $y_n
    kit::mos pfet $w_main_p $l_main_p $nf_main_p $x_mp $y_p
    kit::mos pfet $w_dummy_p $l_dummy_p $nf_dummy_p $x_dp $y_p

    # Staggered main devices keep each out strip's contacts at the top and
    # each in strip's at the bottom, under their own buses. The dummies'
    # strips are all on out and stay whole.
    foreach row {n p} type {nfet pfet} {
        set count [expr {[set nf_main_$row] + 1}]
        if {$style eq "staggered"} {
            set ends {}
            for {set index 0} {$index < $count} {incr index} {
                lappend ends [expr {$index % 2 == 0 ? "top" : "bottom"}]
            }
            set spans_$row [kit::stagger $type [set w_main_$row] [set l_main_$row] \
                [set nf_main_$row] [set x_m$row] [set y_$row] $ends]
        } else {
            set spans_$row [lrepeat $count {}]
        }
    }

    # guard rings
    set right_n [expr {$x_dn + $width_dn / 2.0 + $clearance}]
    set right_p [expr {$x_dp + $width_dp / 2.0 + $clearance}]
    set left [expr {-$clearance}]
    kit::ring p $left [expr {$y_n - $half_n}] $right_n [expr {$y_n + $half_n}]
    kit::ring n $left [expr {$y_p - $half_p}] $right_p [expr {$y_p + $half_p}]

    # metal2 buses: out above each row's centre, in below it
    set x_in [expr {$left - 1.2}]
    set x_out [expr {max($right_n, $right_p) + 1.2}]
    foreach row {n p} {
        set y [set y_$row]
        set reach [expr {min([set w_main_$row], [set w_dummy_$row]) / 2.0 - 0.15}]
        set main_strips [kit::strips [set l_main_$row] [set nf_main_$row] [set x_m$row]]
        set dummy_strips [kit::strips [set l_dummy_$row] [set nf_dummy_$row] [set x_d$row]]

        kit::rect m2 [expr {[lindex $main_strips 0] - 0.3}] [expr {$y + 0.2}] \
            [expr {$x_out + 0.2}] [expr {$y + $reach}]
        kit::rect m2 [expr {$x_in - 0.2}] [expr {$y - $reach}] \
            [expr {[lindex $main_strips end] + 0.3}] [expr {$y - 0.2}]

        # Past the main device only out runs, and it carries the whole
        # current there, so its bus takes the row's full height.
        kit::rect m2 [expr {[lindex $main_strips end] + 0.6}] [expr {$y - $reach}] \
            [expr {$x_out + 0.2}] [expr {$y + $reach}]

        set index 0
        foreach x $main_strips span [set spans_$row] {
            if {$index % 2 == 0} {
                set y0 [expr {$y + 0.2}]
                set y1 [expr {$y + $reach}]
            } else {
                set y0 [expr {$y - $reach}]
                set y1 [expr {$y - 0.2}]
            }
            if {[llength $span] == 2} {
                set y0 [expr {max($y0, [lindex $span 0] + 0.05)}]
                set y1 [expr {min($y1, [lindex $span 1] - 0.05)}]
            }
            kit::strip_via $x $y0 $y1
            incr index
        }
        foreach x $dummy_strips {
            kit::strip_via $x [expr {$y + 0.2}] [expr {$y + $reach}]
        }
    }
    set reach_n [expr {min($w_main_n, $w_dummy_n) / 2.0 - 0.15}]
    set reach_p [expr {min($w_main_p, $w_dummy_p) / 2.0 - 0.15}]
    kit::rect m2 [expr {$x_in - 0.2}] [expr {$y_n - $reach_n}] [expr {$x_in + 0.2}] [expr {$y_p - 0.2}]
    kit::rect m2 [expr {$x_out - 0.2}] [expr {$y_n + 0.2}] [expr {$x_out + 0.2}] [expr {$y_p + $reach_p}]

    # gate straps
    set mn_bottom [kit::strap nfet $w_main_n $l_main_n $nf_main_n $x_mn $y_n bottom]
    set mn_top [kit::strap nfet $w_main_n $l_main_n $nf_main_n $x_mn $y_n top]
    set dn_bottom [kit::strap nfet $w_dummy_n $l_dummy_n $nf_dummy_n $x_dn $y_n bottom]
    set dn_top [kit::strap nfet $w_dummy_n $l_dummy_n $nf_dummy_n $x_dn $y_n top]
    set mp_bottom [kit::strap pfet $w_main_p $l_main_p $nf_main_p $x_mp $y_p bottom]
    set mp_top [kit::strap pfet $w_main_p $l_main_p $nf_main_p $x_mp $y_p top]
    set dp_bottom [kit::strap pfet $w_dummy_p $l_dummy_p $nf_dummy_p $x_dp $y_p bottom]
    set dp_top [kit::strap pfet $w_dummy_p $l_dummy_p $nf_dummy_p $x_dp $y_p top]

    # clocks: phi to the main nMOS and the pMOS dummy in metal3 with a
    # metal2 jog between the rows, phib to the nMOS dummy in metal3 and on
    # to the main pMOS in metal4. The two clocks then never share a layer
    # where their columns could meet, whatever the device widths.
    set y_phib [expr {$y_n + $half_n + 0.9}]
    set y_phi [expr {$y_n + $half_n + 1.9}]

    kit::rect m3 [expr {$x_mn - 0.2}] [expr {$mn_bottom - 0.25}] [expr {$x_mn + 0.2}] [expr {$y_phi + 0.25}]
    kit::stack13 $x_mn $mn_bottom
    kit::stack13 $x_mn $mn_top
    kit::rect m2 [expr {min($x_mn, $x_dp) - 0.25}] [expr {$y_phi - 0.2}] \
        [expr {max($x_mn, $x_dp) + 0.25}] [expr {$y_phi + 0.2}]
    kit::stack23 $x_mn $y_phi
    kit::stack23 $x_dp $y_phi
    kit::rect m3 [expr {$x_dp - 0.2}] [expr {$y_phi - 0.25}] [expr {$x_dp + 0.2}] [expr {$dp_top + 0.25}]
    kit::stack13 $x_dp $dp_bottom
    kit::stack13 $x_dp $dp_top

    kit::rect m3 [expr {$x_dn - 0.2}] [expr {$dn_bottom - 0.25}] [expr {$x_dn + 0.2}] [expr {$y_phib + 0.25}]
    kit::stack13 $x_dn $dn_bottom
    kit::stack13 $x_dn $dn_top
    kit::stack34 $x_dn $y_phib
    kit::rect m4 [expr {min($x_dn, $x_mp) - 0.25}] [expr {$y_phib - 0.2}] \
        [expr {max($x_dn, $x_mp) + 0.25}] [expr {$y_phib + 0.2}]
    kit::rect m4 [expr {$x_mp - 0.2}] [expr {$y_phib - 0.25}] [expr {$x_mp + 0.2}] [expr {$mp_top + 0.25}]
    kit::stack14 $x_mp $mp_bottom
    kit::stack14 $x_mp $mp_top

    # ports
    kit::pin in 1 m2 $x_in [expr {($y_n + $y_p) / 2.0}]
    kit::pin out 2 m2 $x_out [expr {($y_n + $y_p) / 2.0}]
    kit::pin phi 3 m3 $x_mn [expr {$y_n + $half_n + 0.4}]
    kit::pin phib 4 m3 $x_dn [expr {$y_n + $half_n + 0.4}]
    kit::pin vdd 5 m1 $x_mp [expr {$y_p + $half_p}]
    kit::pin vss 6 m1 $x_mn [expr {$y_n - $half_n}]
}
