# Least channel charge of a plain gate at the peak Ron row, and what it leaves

namespace eval una::floor {
    # Gate edge of the split columns that the spread is read at, in ps
    variable slew 100

    # Golden-section steps, over the nMOS share of the fingers and over the
    # share that dummies take off
    variable steps 48
}

proc una::floor {kit args} {
    set options [una::util::options una::floor $args {-root char}]
    una::kit $kit
    set root [una::util::path [dict get $options -root]]
    return [floor::figures $root [floor::limits]]
}

# Rows of the locked limits that the floor is held to
proc una::floor::limits {} {
    set path [una::util::path [una::kit::get limits]]
    set limits {}
    foreach row [dict get [una::util::toml $path] spec] {
        set name [dict get $row name]
        if {$name in {ron_peak pedestal feedthrough}} {
            dict set limits $name [una::util::number [dict get $row max] "[una::util::relative $path] $name max"]
        }
    }
    foreach name {ron_peak pedestal feedthrough} {
        if {![dict exists $limits $name]} {
            error "una::floor: [una::util::relative $path] has no $name row"
        }
    }
    return $limits
}

# Figures of the current kit from the tables under ROOT, against LIMITS
# (ron_peak in ohm, pedestal in mV, feedthrough in dB): those of the gate
# with the least charge, and under styles those of each finger style's own
proc una::floor::figures {root limits} {
    set kit [una::kit::current]
    set styles {}
    foreach style $una::predict::styles {
        dict set styles $style [gate $root $limits [search $root $style [dict get $limits ron_peak]]]
    }
    set figures {}
    dict for {style gate} $styles {
        if {$figures eq "" || [dict get $gate charge_pc] < [dict get $figures charge_pc]} {
            set figures $gate
        }
    }
    dict set figures styles $styles
    dict set figures text [report [dict get $kit name] $limits $styles]
    return $figures
}

# L pair, finger and nMOS share of the fingers with the least charge at the
# peak Ron row RON, for one finger STYLE
proc una::floor::search {root style ron} {
    set kit [una::kit::current]
    set best {}
    foreach finger [dict get $kit fingers] {
        set row [una::predict::finger $root $style $finger]
        set series [expr {2.0 * [dict get $row r_series_ohm]}]
        set devices {}
        foreach type {nmos pmos} {
            foreach length [dict get $kit lengths] {
                dict set devices $type $length [list \
                    [conductances $root $type $length $finger $series] \
                    [charge $root [dict get $kit $type] $length $finger]]
            }
        }
        foreach ln [dict get $kit lengths] {
            lassign [dict get $devices nmos $ln] conductanceN chargeN
            foreach lp [dict get $kit lengths] {
                lassign [dict get $devices pmos $lp] conductanceP chargeP
                lassign [least [frontier $conductanceN $conductanceP] $chargeN $chargeP] share cost conductance
                if {$best eq "" || $cost < [dict get $best cost]} {
                    set best [dict create style $style finger $finger ln $ln lp $lp share $share \
                        cost $cost conductance $conductance chargeN $chargeN chargeP $chargeP ron $ron]
                }
            }
        }
    }
    return $best
}

# Figures of the gate that BEST scales to the peak Ron row
proc una::floor::gate {root limits best} {
    set kit [una::kit::current]
    dict with best {}

    # Widths that bring the peak Ron down to the row
    set scale [expr {1.0 / ($conductance * $ron)}]
    set countN [expr {$scale * $share}]
    set countP [expr {$scale * (1.0 - $share)}]
    set sizing [dict create kit [dict get $kit name] topology plain style $style ln $ln lp $lp \
        wn [expr {$countN * $finger}] wp [expr {$countP * $finger}] finger $finger \
        kdn 0.0 kdp 0.0 driver 1.0]
    set peak 0.0
    foreach name [una::kit::corners] {
        set peak [expr {max($peak, [lindex [una::predict::ron $sizing $root [una::predict::corner $name]] 0])}]
    }
    set qn [expr {$countN * $chargeN}]
    set qp [expr {$countP * $chargeP}]

    # Pedestal left: half the spread of qfar/qch times the worst-level charge, over the hold capacitor
    set hold [dict get $kit hold]
    lassign [spread $root [dict get $kit nmos] $ln $finger $countN] spreadN middleN weightedN
    lassign [spread $root [dict get $kit pmos] $lp $finger $countP] spreadP middleP weightedP
    set pedestalN [expr {1e3 * $spreadN * $qn / $hold}]
    set pedestalP [expr {1e3 * $spreadP * $qp / $hold}]

    # Strip coupling from in to out, and what the feedthrough row allows
    set row [una::predict::finger $root $style $finger]
    set coupling [expr {[dict get $row c_sd_fF_per_um] * ([dict get $sizing wn] + [dict get $sizing wp])}]
    set gain [expr {pow(10.0, [dict get $limits feedthrough] / 20.0)}]
    set allowed [expr {1e15 * $hold * $gain / (1.0 - $gain)}]

    return [dict create ron_peak_ohm $peak \
        style $style ln $ln lp $lp finger $finger wn [dict get $sizing wn] wp [dict get $sizing wp] \
        ratio [expr {$share / (1.0 - $share)}] \
        charge_pc [expr {1e12 * ($qn + $qp)}] charge_n_pc [expr {1e12 * $qn}] charge_p_pc [expr {1e12 * $qp}] \
        spread_n $spreadN spread_p $spreadP middle_n $middleN middle_p $middleP \
        pedestal_n_mv $pedestalN pedestal_p_mv $pedestalP pedestal_mv [expr {$pedestalN + $pedestalP}] \
        weighted_mv [expr {1e3 * ($weightedN + $weightedP) / $hold}] \
        coupling_ff $coupling coupling_limit_ff $allowed]
}

# Conductance in S of one finger with its SERIES resistance, at every point
# of the ron bench's sweep of every corner, in corner order
proc una::floor::conductances {root type length finger series} {
    set device [una::kit::get $type]
    set values {}
    foreach name [una::kit::corners] {
        set corner [una::predict::corner $name]
        set fit [una::predict::fit $root $device $name $length $finger]
        set vdd [dict get $corner vdd]
        foreach vin [una::predict::sweep [dict get $corner low] [dict get $corner high] 0.02] {
            if {$type eq "nmos"} {
                set g [una::predict::conductance $fit [expr {$vdd - $vin}] $vin]
            } else {
                set g [una::predict::conductance $fit $vin [expr {$vdd - $vin}]]
            }
            lappend values [expr {1.0 / (1.0 / $g + $series)}]
        }
    }
    return $values
}

# Largest channel charge in C of one finger over the range of the first
# corner, the typical one. The other corners carry more or less, so the
# floor is taken where the design is centred.
proc una::floor::charge {root device length finger} {
    set name [lindex [una::kit::corners] 0]
    lassign [una::kit::range $name] low high
    set table [una::predict::table $root $device $name $length $finger]
    set worst 0.0
    foreach vin [dict get $table vin] value [dict get $table qch] {
        if {$vin >= $low - 1e-9 && $vin <= $high + 1e-9} {
            set worst [expr {max($worst, abs($value))}]
        }
    }
    if {!($worst > 0)} {
        error "una::floor: [una::util::relative [una::char::path $root [una::kit::get tag] $device $name $length $finger]] has no channel charge over the range"
    }
    return $worst
}

# Pairs of nMOS and pMOS conductance that can set the least conductance of
# a gate. A pair with both above those of another never does, and leaving
# such pairs out keeps the search short.
proc una::floor::frontier {conductanceN conductanceP} {
    set pairs [lsort -real -index 0 [lmap gn $conductanceN gp $conductanceP {list $gn $gp}]]
    set kept {}
    set lowest Inf
    foreach pair $pairs {
        if {[lindex $pair 1] < $lowest} {
            lappend kept $pair
            set lowest [lindex $pair 1]
        }
    }
    return $kept
}

# Least charge times peak Ron over the nMOS share of the fingers. For a share
# t the gate's least conductance is the least of t gn + (1 - t) gp over PAIRS,
# which is concave in t, so the charge over it has a single valley. Returns
# the share, the charge times Ron in C ohm, and the least conductance.
proc una::floor::least {pairs chargeN chargeP} {
    variable steps
    set golden [expr {(sqrt(5.0) - 1.0) / 2.0}]
    set low 0.0
    set high 1.0
    set a [expr {$high - $golden * ($high - $low)}]
    set b [expr {$low + $golden * ($high - $low)}]
    set costA [lindex [cost $pairs $chargeN $chargeP $a] 0]
    set costB [lindex [cost $pairs $chargeN $chargeP $b] 0]
    for {set step 0} {$step < $steps} {incr step} {
        if {$costA <= $costB} {
            set high $b
            set b $a
            set costB $costA
            set a [expr {$high - $golden * ($high - $low)}]
            set costA [lindex [cost $pairs $chargeN $chargeP $a] 0]
        } else {
            set low $a
            set a $b
            set costA $costB
            set b [expr {$low + $golden * ($high - $low)}]
            set costB [lindex [cost $pairs $chargeN $chargeP $b] 0]
        }
    }
    set share [expr {($low + $high) / 2.0}]
    return [list $share {*}[cost $pairs $chargeN $chargeP $share]]
}

proc una::floor::cost {pairs chargeN chargeP share} {
    set other [expr {1.0 - $share}]
    set least Inf
    foreach pair $pairs {
        lassign $pair gn gp
        set least [expr {min($least, $share * $gn + $other * $gp)}]
    }
    return [list [expr {($share * $chargeN + $other * $chargeP) / $least}] $least]
}

# Half the spread of the far share qfar/qch and its midpoint, over the rows
# of every corner, and the charge in C that COUNT fingers leave at best when
# one share is taken off each row's own charge. Rows whose channel charge is
# under the fit's cut of the corner's largest are left out, because there
# the share is the ratio of two leakage-sized numbers.
proc una::floor::spread {root device length finger count} {
    variable slew
    variable steps
    set rows {}
    foreach name [una::kit::corners] {
        lassign [una::kit::range $name] low high
        set table [una::predict::table $root $device $name $length $finger]
        set peak 0.0
        foreach value [dict get $table qch] {
            set peak [expr {max($peak, abs($value))}]
        }
        foreach vin [dict get $table vin] value [dict get $table qch] far [dict get $table qfar_${slew}ps] {
            if {$vin >= $low - 1e-9 && $vin <= $high + 1e-9 && $peak > 0
                    && abs($value) >= $una::fit::charge * $peak} {
                lappend rows [list [expr {$far / $value}] [expr {$count * abs($value)}]]
            }
        }
    }
    if {[llength $rows] == 0} {
        error "una::floor: $device at L [una::util::decimal $length] and finger [una::util::decimal $finger] has no row with channel charge"
    }
    set shares [lmap row $rows {lindex $row 0}]
    set top [tcl::mathfunc::max {*}$shares]
    set bottom [tcl::mathfunc::min {*}$shares]

    # The largest leftover is convex in the share taken off, so a
    # golden-section search between the extremes finds its least.
    set golden [expr {(sqrt(5.0) - 1.0) / 2.0}]
    set a $bottom
    set b $top
    for {set step 0} {$step < $steps} {incr step} {
        set c [expr {$b - $golden * ($b - $a)}]
        set d [expr {$a + $golden * ($b - $a)}]
        if {[leftover $rows $c] <= [leftover $rows $d]} {
            set b $d
        } else {
            set a $c
        }
    }
    return [list [expr {($top - $bottom) / 2.0}] [expr {($top + $bottom) / 2.0}] \
        [leftover $rows [expr {($a + $b) / 2.0}]]]
}

proc una::floor::leftover {rows share} {
    set worst 0.0
    foreach row $rows {
        lassign $row far charge
        set worst [expr {max($worst, abs($far - $share) * $charge)}]
    }
    return $worst
}

proc una::floor::report {kit limits styles} {
    set lines [list [format "%s: least channel charge of a plain gate with peak Ron at most %g ohm" \
        $kit [dict get $limits ron_peak]]]
    dict for {style gate} $styles {
        dict with gate {}
        lappend lines [format "  %s, %g um fingers, ln %g lp %g, wn %.2f um, wp %.2f um: %.4f pC (nMOS %.4f, pMOS %.4f)" \
            $style $finger $ln $lp $wn $wp $charge_pc $charge_n_pc $charge_p_pc]
        lappend lines [format "    far share at %d ps nMOS %.3f +- %.3f, pMOS %.3f +- %.3f, pedestal %.2f mV (nMOS %.2f, pMOS %.2f, charge-weighted %.2f) against %g mV" \
            $una::floor::slew $middle_n $spread_n $middle_p $spread_p $pedestal_mv $pedestal_n_mv $pedestal_p_mv \
            $weighted_mv [dict get $limits pedestal]]
        lappend lines [format "    strip coupling %.2f fF against %.2f fF for %g dB" \
            $coupling_ff $coupling_limit_ff [dict get $limits feedthrough]]
    }
    return [join $lines \n]
}
