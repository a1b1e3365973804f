package require math::optimize

# Predicted figures of a switch sizing at every corner of the specification,
# from the characterisation tables, their fits and the finger table. The same
# code serves una::predict for one sizing and una::size for each candidate.

namespace eval una::predict {
    variable topologies {plain bulk tswitch well}
    variable styles {standard staggered}
    variable keys {kit topology style ln lp wn wp finger kdn kdp driver edge}

    # Keys of the gate whose pMOS well is switched, and of no other
    variable well {wwell wait}

    # The in switch ties the well to in once out lies within this many V of
    # in after the track edge (design review, fourth review, U3)
    variable approach 0.3

    # Testbench facts: source resistance, hold window of the droop bench,
    # feedthrough frequency, clock period, THD record and its input bin
    variable source 50.0
    variable window 50e-9
    variable frequency 5e6
    variable period 100e-9
    variable samples 64
    variable bin 7

    # Gate edges of the split fixtures in ps
    variable slews {50 100 200}

    # Tables, fits and finger rows already read, by path
    variable cache {}
}

proc una::predict {args} {
    set options [una::util::options una::predict $args {-sizing {} -root char}]
    if {[dict get $options -sizing] eq ""} {
        error "una::predict: option -sizing is missing"
    }
    set sizing [predict::check [dict get $options -sizing]]
    set root [una::util::path [dict get $options -root]]
    set figures [predict::figures $sizing $root]
    puts [predict::report $sizing $figures]
    return $figures
}

# Sizing dict with every key, numbers parsed, and the kit's grid obeyed
proc una::predict::check {sizing} {
    variable keys
    variable well
    variable topologies
    variable styles
    if {[catch {dict size $sizing}]} {
        error "una::predict: sizing \"$sizing\" is not a dict"
    }
    # A sizing from before the gate edge was searched takes the testbench's.
    if {[dict exists $sizing kit] && ![dict exists $sizing edge]} {
        dict set sizing edge [expr {[dict get [una::kit::get testbench] edge] * 1e12}]
    }
    set wanted $keys
    if {[dict exists $sizing topology] && [dict get $sizing topology] eq "well"} {
        lappend wanted {*}$well
    }
    foreach key $wanted {
        if {![dict exists $sizing $key]} {
            error "una::predict: sizing has no $key"
        }
    }
    foreach key [dict keys $sizing] {
        if {$key ni $wanted} {
            error "una::predict: sizing has unknown key \"$key\": known keys are [join $wanted {, }]"
        }
    }
    set kit [una::kit::current]
    if {[dict get $sizing kit] ne [dict get $kit name]} {
        error "una::predict: sizing is for kit \"[dict get $sizing kit]\", but the kit is [dict get $kit name]"
    }
    if {[dict get $sizing topology] ni $topologies} {
        error "una::predict: unknown topology \"[dict get $sizing topology]\": known topologies are [join $topologies {, }]"
    }
    if {[dict get $sizing style] ni $styles} {
        error "una::predict: unknown finger style \"[dict get $sizing style]\": known styles are [join $styles {, }]"
    }
    foreach key {ln lp wn wp finger kdn kdp driver edge} {
        dict set sizing $key [una::util::number [dict get $sizing $key] "una::predict $key"]
    }
    foreach key {ln lp} {
        if {[grid_value [dict get $sizing $key] [dict get $kit lengths]] eq ""} {
            error "una::predict: $key [una::util::decimal [dict get $sizing $key]] is not in the kit's grid of L ([join [lmap value [dict get $kit lengths] {una::util::decimal $value}] {, }])"
        }
    }
    if {[grid_value [dict get $sizing finger] [dict get $kit fingers]] eq ""} {
        error "una::predict: finger [una::util::decimal [dict get $sizing finger]] is not in the kit's grid of finger widths"
    }
    foreach key [lrange $wanted [llength $keys] end] {
        dict set sizing $key [una::util::number [dict get $sizing $key] "una::predict $key"]
    }
    foreach key [concat {wn wp driver edge} [lrange $wanted [llength $keys] end]] {
        if {[dict get $sizing $key] <= 0} {
            error "una::predict: $key [una::util::decimal [dict get $sizing $key]] must be above 0"
        }
    }
    foreach key {kdn kdp} {
        if {[dict get $sizing $key] < 0 || [dict get $sizing $key] >= 1} {
            error "una::predict: $key [una::util::decimal [dict get $sizing $key]] is outside \[0, 1)"
        }
    }
    return $sizing
}

proc una::predict::grid_value {value grid} {
    foreach point $grid {
        if {abs($value - $point) < 1e-9} {
            return $point
        }
    }
    return {}
}

# Data

proc una::predict::table {root device corner length width} {
    variable cache
    set path [una::char::path $root [una::kit::get tag] $device $corner $length $width]
    if {![dict exists $cache table $path]} {
        if {![file isfile $path]} {
            error "no characterisation table [una::util::relative $path]: run make char KIT=[una::kit::get name]"
        }
        set table [una::fit::load $path]
        dict set cache table $path [dict get $table columns]
    }
    return [dict get $cache table $path]
}

proc una::predict::fit {root device corner length width} {
    variable cache
    set path [file rootname [una::char::path $root [una::kit::get tag] $device $corner $length $width]].fit.tcl
    if {![dict exists $cache fit $path]} {
        if {![file isfile $path]} {
            error "no fit [una::util::relative $path]: run make char KIT=[una::kit::get name]"
        }
        dict set cache fit $path [una::fit::read $path]
    }
    return [dict get $cache fit $path]
}

# Row of the finger table for a style and width
proc una::predict::finger {root style width} {
    variable cache
    set path [file join $root [una::kit::get tag] fingers.tsv]
    if {![dict exists $cache fingers $path]} {
        if {![file isfile $path]} {
            error "no finger table [una::util::relative $path]: run una fingers [una::kit::get name]"
        }
        set lines [split [string trim [una::util::contents $path]] \n]
        set names [split [lindex $lines 1] \t]
        set rows {}
        foreach line [lrange $lines 2 end] {
            set values [split $line \t]
            if {[llength $values] != [llength $names]} {
                error "[una::util::relative $path]: row \"$line\" does not match its header"
            }
            set row {}
            foreach name $names value $values {
                dict set row $name $value
            }
            foreach name {w_um c_sd_fF_per_um r_series_ohm} {
                dict set row $name [una::util::number [dict get $row $name] "[una::util::relative $path] $name"]
            }
            lappend rows $row
        }
        dict set cache fingers $path $rows
    }
    foreach row [dict get $cache fingers $path] {
        if {[dict get $row style] eq $style && abs([dict get $row w_um] - $width) < 1e-9} {
            return $row
        }
    }
    error "the finger table of [una::kit::get name] has no $style row at [una::util::decimal $width] um"
}

# Linear interpolation of COLUMN of a table at VIN, held at the ends
proc una::predict::at {columns column vin} {
    set sweep [dict get $columns vin]
    set values [dict get $columns $column]
    if {$vin <= [lindex $sweep 0]} {
        return [lindex $values 0]
    }
    set last [expr {[llength $sweep] - 1}]
    if {$vin >= [lindex $sweep $last]} {
        return [lindex $values $last]
    }
    for {set index 1} {$index <= $last} {incr index} {
        set high [lindex $sweep $index]
        if {$vin <= $high} {
            set low [lindex $sweep [expr {$index - 1}]]
            set share [expr {($vin - $low) / ($high - $low)}]
            set a [lindex $values [expr {$index - 1}]]
            return [expr {$a + $share * ([lindex $values $index] - $a)}]
        }
    }
}

# Slope of COLUMN against vin at VIN, from the nearest pair of points
proc una::predict::slope {columns column vin} {
    set sweep [dict get $columns vin]
    set values [dict get $columns $column]
    set index [expr {min(max(1, [lsearch -sorted -real -bisect $sweep $vin] + 1), [llength $sweep] - 1)}]
    set low [expr {$index - 1}]
    return [expr {([lindex $values $index] - [lindex $values $low])
        / ([lindex $sweep $index] - [lindex $sweep $low])}]
}

# Conductance of one finger from its fit at any bias
proc una::predict::conductance {fit vgs vsb} {
    set ut [una::fit::thermal [dict get $fit temp]]
    set vov [una::fit::overdrive $vgs $vsb [dict get $fit vt0] [dict get $fit gamma] \
        [dict get $fit phi] [dict get $fit n] $ut]
    return [expr {[dict get $fit kp] * [dict get $fit w] / [dict get $fit l] * $vov
        / (1.0 + [dict get $fit theta] * $vov)}]
}

proc una::predict::threshold {fit vsb} {
    return [expr {[dict get $fit vt0] + [dict get $fit gamma]
        * (sqrt([dict get $fit phi] + $vsb) - sqrt([dict get $fit phi]))}]
}

# Inputs of a corner: the ron bench's 20 mV sweep and the pedestal grid
proc una::predict::sweep {low high step} {
    set points [expr {int(ceil(($high - $low) / $step - 1e-6))}]
    set values {}
    for {set index 0} {$index <= $points} {incr index} {
        lappend values [expr {$low + ($high - $low) * $index / $points}]
    }
    return $values
}

proc una::predict::pedestal_grid {low high} {
    set values {}
    for {set vin $low} {$vin <= $high + 1e-9} {set vin [expr {$vin + 0.1}]} {
        lappend values [expr {round($vin * 1e6) / 1e6}]
    }
    if {[lindex $values end] < $high - 1e-9} {
        lappend values $high
    }
    return $values
}

# Corner facts: supply, range and hold capacitance
proc una::predict::corner {name} {
    set kit [una::kit::current]
    set corner [una::kit::corner $name]
    set factors [dict get $kit capacitor]
    if {![dict exists $factors [dict get $corner cap]]} {
        error "kit [dict get $kit name] has no capacitor factor for passives \"[dict get $corner cap]\""
    }
    lassign [una::kit::range $name] low high
    return [dict create name $name vdd [dict get $corner vdd] low $low high $high \
        hold [expr {[dict get $kit hold] * [dict get $factors [dict get $corner cap]]}]]
}

# Predictions

# Every figure at every corner, as a dict by corner
proc una::predict::figures {sizing root {wiring {}}} {
    set result {}
    foreach name [una::kit::corners] {
        dict set result $name [at_corner $sizing $root [corner $name] $wiring]
    }
    return $result
}

# WIRING gives the capacitance in F from in to out beyond the strips and
# from out to each clock (in_out, out_phi, out_phib), and strips 0 where the
# strips are left out too. By default it is the kit's wiring terms scaled for
# the sizing. EDGE is the gate edge in s, by default the sizing's.
proc una::predict::at_corner {sizing root corner {wiring {}} {edge {}}} {
    variable source
    variable window
    set kit [una::kit::current]
    set name [dict get $corner name]
    set vdd [dict get $corner vdd]
    set low [dict get $corner low]
    set high [dict get $corner high]
    set hold [dict get $corner hold]
    set finger [dict get $sizing finger]
    set nmos [dict get $kit nmos]
    set pmos [dict get $kit pmos]
    set fitN [fit $root $nmos $name [dict get $sizing ln] $finger]
    set fitP [fit $root $pmos $name [dict get $sizing lp] $finger]
    set tableN [table $root $nmos $name [dict get $sizing ln] $finger]
    set tableP [table $root $pmos $name [dict get $sizing lp] $finger]
    set row [una::predict::finger $root [dict get $sizing style] $finger]
    set countN [expr {[dict get $sizing wn] / $finger}]
    set countP [expr {[dict get $sizing wp] / $finger}]
    set series [expr {2.0 * [dict get $row r_series_ohm]}]
    set stages [expr {[dict get $sizing topology] eq "tswitch" ? 2 : 1}]

    lassign [ron $sizing $root $corner] peak where least

    # Off capacitance from in to out: strips of every finger, and wiring
    if {$wiring eq ""} {
        set wiring [una::wiring::scaled $sizing]
    }
    set context [context $sizing $root $corner $wiring $edge]
    set slew [dict get $context slew]
    set strips [dict get $context strips]
    set coff [expr {$strips + [dict get $wiring in_out]}]

    # Pedestal terms, linear in the dummy ratios about the sizing's own
    set terms [terms_of $context $low $high]
    set pedestal [pedestal $terms [dict get $sizing kdn] [dict get $sizing kdp]]

    # Settling to 0.1 % of a full-range step, through the source, into the
    # hold node as it is while the switch tracks
    set tracked 0.0
    foreach vin [list $low [expr {($low + $high) / 2.0}] $high] {
        set tracked [expr {max($tracked, [tracking $context $vin])}]
    }
    # The switched well joins in only once the in switch closes, after the
    # step has come within a few tenths of a volt, so a gate with a switched
    # well settles through the plain gate's on-resistance.
    set settlePeak $peak
    if {[dict get $sizing topology] eq "well"} {
        set settlePeak [lindex [ron [dict replace $sizing topology plain] $root $corner] 0]
    }
    set settle [expr {($settlePeak + $source) * $tracked * log(1000.0) + $slew}]

    # Droop from the off current at the hold bias, both ways, into the hold
    # node after the hold edge. The main devices carry the channel's off
    # current and the junction of their out terminal. The dummies are on in
    # hold with both terminals on out, and carry their leakage there.
    set all {n p dn dp}
    set leakN [expr {[dict get $sizing kdn] * $countN}]
    set leakP [expr {[dict get $sizing kdp] * $countP}]
    set up [expr {($countN * [at $tableN ioff_lo $high] + $countP * [at $tableP ioff_lo $high]
        + $leakN * [at $tableN ileak_on $low] + $leakP * [at $tableP ileak_on $low]) * $window
        / [held_capacitance $context $low $all]}]
    set down [expr {($countN * [at $tableN ioff_hi $low] + $countP * [at $tableP ioff_hi $low]
        + $leakN * [at $tableN ileak_on $high] + $leakP * [at $tableP ileak_on $high]) * $window
        / [held_capacitance $context $high $all]}]

    # Feedthrough at the bottom, middle and top of the range, into the hold
    # node after the hold edge, which holds the off capacitance too
    set worst {}
    foreach vin [list $low [expr {($low + $high) / 2.0}] $high] {
        set node [expr {[held_capacitance $context $vin $all] - $coff}]
        set db [feedthrough $sizing $tableN $tableP $countN $countP $vin $low $high $coff $strips $node $fitN $vdd]
        if {$worst eq "" || $db > $worst} {
            set worst $db
            set worstAt $vin
        }
    }

    # Held and tracked THD from 64 predicted samples
    set thd [distortion $context $fitN $fitP $series $stages $terms]

    set figures [dict create \
        ron_peak_ohm $peak ron_peak_at_v $where ron_min_ohm $least ron_ratio [expr {$peak / $least}] \
        pedestal $pedestal terms $terms edge_s $slew \
        settle_ns [expr {$settle * 1e9}] \
        droop_up_mv [expr {1e3 * $up}] droop_down_mv [expr {1e3 * $down}] \
        droop_mv [expr {1e3 * max(abs($up), abs($down))}] \
        feedthrough_db $worst feedthrough_at_v $worstAt coff_ff [expr {$coff * 1e15}] \
        ron_coff_ps [expr {$peak * $coff * 1e12}] \
        thd_dbc [dict get $thd thd_dbc] hd2_dbc [dict get $thd hd2_dbc] hd3_dbc [dict get $thd hd3_dbc] \
        thd_track_dbc [dict get $thd thd_track_dbc] \
        skew_ps [expr {1e12 * [skew $sizing $root $name]}] \
        hold_f $hold]
    if {[dict get $sizing topology] eq "well"} {
        set wells [wells $sizing $root $corner]
        dict set figures well_ff [expr {1e15 * [dict get $wells well_f]}]
        dict set figures well_return_ns [expr {1e9 * [dict get $wells return_s]}]
        dict set figures well_in_ns [expr {1e9 * [dict get $wells in_s]}]
    }
    return $figures
}

# Peak Ron, where it peaks and the least Ron over the ron bench's sweep
proc una::predict::ron {sizing root corner} {
    set kit [una::kit::current]
    set name [dict get $corner name]
    set vdd [dict get $corner vdd]
    set finger [dict get $sizing finger]
    set fitN [fit $root [dict get $kit nmos] $name [dict get $sizing ln] $finger]
    set fitP [fit $root [dict get $kit pmos] $name [dict get $sizing lp] $finger]
    set row [una::predict::finger $root [dict get $sizing style] $finger]
    set countN [expr {[dict get $sizing wn] / $finger}]
    set countP [expr {[dict get $sizing wp] / $finger}]
    set series [expr {2.0 * [dict get $row r_series_ohm]}]
    set stages [expr {[dict get $sizing topology] eq "tswitch" ? 2 : 1}]
    set peak 0.0
    set least {}
    set where {}
    foreach vin [sweep [dict get $corner low] [dict get $corner high] 0.02] {
        set value [expr {$stages * [resistance $sizing $fitN $fitP $countN $countP $series $vin $vdd]}]
        if {$value > $peak} {
            set peak $value
            set where $vin
        }
        if {$least eq "" || $value < $least} {
            set least $value
        }
    }
    return [list $peak $where $least]
}

# On-resistance of one gate at VIN. The finger table's series resistance is
# for a pair, so each finger carries twice it.
proc una::predict::resistance {sizing fitN fitP countN countP series vin vdd} {
    # The bulk-switched gate's bodies and the switched well follow in while
    # the gate tracks.
    switch -- [dict get $sizing topology] {
        bulk {
            set bodyN 0.0
            set bodyP 0.0
        }
        well {
            set bodyN $vin
            set bodyP 0.0
        }
        default {
            set bodyN $vin
            set bodyP [expr {$vdd - $vin}]
        }
    }
    set gn [conductance $fitN [expr {$vdd - $vin}] $bodyN]
    set gp [conductance $fitP $vin $bodyP]
    set rn [expr {(1.0 / $gn + $series) / $countN}]
    set rp [expr {(1.0 / $gp + $series) / $countP}]
    return [expr {1.0 / (1.0 / $rn + 1.0 / $rp)}]
}

# The well switches of a gate whose pMOS well is switched, at a corner: the
# capacitance of the well (the main pMOS fingers' two junctions at zero bias
# and their gate), and the time to 0.1 % through the return switch, a pMOS
# finger of wwell um at the kit's shortest L from vdd, and through the in
# switch, that nMOS and pMOS side by side from in, at the worst level of
# the range. A width that the grid does not characterise has no fit, and
# the error names it.
proc una::predict::wells {sizing root corner} {
    set kit [una::kit::current]
    set name [dict get $corner name]
    set vdd [dict get $corner vdd]
    set finger [dict get $sizing finger]
    set width [dict get $sizing wwell]
    set lmin [dict get $kit lmin]
    set countP [expr {[dict get $sizing wp] / $finger}]
    set tableP [table $root [dict get $kit pmos] $name [dict get $sizing lp] $finger]
    set junction [junction $root [dict get $kit pmos] $name $finger]
    set cj [lindex [dict get $junction cj_per_um] 0]
    set well [expr {$countP * (2.0 * $finger * $cj + [mean_gate $tableP])}]
    set fitN [fit $root [dict get $kit nmos] $name $lmin $width]
    set fitP [fit $root [dict get $kit pmos] $name $lmin $width]
    set back [expr {1.0 / [conductance $fitP $vdd 0.0]}]
    set in 0.0
    foreach vin [sweep [dict get $corner low] [dict get $corner high] 0.02] {
        set g [expr {[conductance $fitN [expr {$vdd - $vin}] $vin] + [conductance $fitP $vin 0.0]}]
        set in [expr {max($in, 1.0 / $g)}]
    }
    return [dict create well_f $well return_s [expr {$back * $well * log(1000.0)}] \
        in_s [expr {$in * $well * log(1000.0)}]]
}

# Wait in s after the track edge before the in switch may close: the gate
# edge and the time that a full-range step takes to come within the
# approach of in through the plain gate's peak Ron and the source into the
# hold node as it tracks, at the corner where that is longest, doubled
proc una::predict::wait {sizing root} {
    variable approach
    variable source
    set plain [dict replace $sizing topology plain]
    set longest 0.0
    foreach name [una::kit::corners] {
        set corner [corner $name]
        set low [dict get $corner low]
        set high [dict get $corner high]
        set peak [lindex [ron $plain $root $corner] 0]
        set context [context $plain $root $corner [una::wiring::scaled $plain]]
        set tracked 0.0
        foreach vin [list $low [expr {($low + $high) / 2.0}] $high] {
            set tracked [expr {max($tracked, [tracking $context $vin])}]
        }
        set time [expr {($peak + $source) * $tracked * log(($high - $low) / $approach) + [edge $sizing]}]
        set longest [expr {max($longest, $time)}]
    }
    return [expr {2.0 * $longest}]
}

# Gate edge at the switch in s. The sizing gives it in ps, and the clock
# generator must make it, so the driver is sized to reach it.
proc una::predict::edge {sizing} {
    return [expr {[dict get $sizing edge] * 1e-12}]
}

# The edge that the driver gives into its load, 10 to 90 %, at the level of
# the range where the heavier clock is heaviest
proc una::predict::driven {sizing root corner} {
    set slowest 0.0
    foreach level [levels $corner] {
        lassign [loads $sizing $root $corner $level] phi phib resistance
        set slowest [expr {max($slowest, 2.2 * $resistance * max($phi, $phib))}]
    }
    return $slowest
}

# The bottom, middle and top of a corner's range, where the skew bench holds
# the input
proc una::predict::levels {corner} {
    lassign [una::kit::range $corner] low high
    return [list $low [expr {($low + $high) / 2.0}] $high]
}

# Gate loads on phi and phib with the input at LEVEL, and the driver's
# resistance. Each device's gate moves between on and off through the edge,
# so it loads its clock with the mean of its gate capacitance on and off at
# that level: the channel that a device holds at one end of the range and
# not at the other moves its clock's load with the input (design review,
# fourth review, U5). The driver is an inverter whose nMOS is DRIVER um wide
# at the kit's shortest L.
proc una::predict::loads {sizing root corner level} {
    set kit [una::kit::current]
    set finger [dict get $sizing finger]
    set tableN [table $root [dict get $kit nmos] $corner [dict get $sizing ln] $finger]
    set tableP [table $root [dict get $kit pmos] $corner [dict get $sizing lp] $finger]
    set gateN [expr {([at $tableN cgg_on $level] + [at $tableN cgg_off $level]) / 2.0}]
    set gateP [expr {([at $tableP cgg_on $level] + [at $tableP cgg_off $level]) / 2.0}]
    set countN [expr {[dict get $sizing wn] / $finger}]
    set countP [expr {[dict get $sizing wp] / $finger}]
    set stages [expr {[dict get $sizing topology] eq "tswitch" ? 2 : 1}]
    set phi [expr {$stages * $countN * $gateN + [dict get $sizing kdp] * $countP * $gateP}]
    set phib [expr {$stages * $countP * $gateP + [dict get $sizing kdn] * $countN * $gateN}]

    set lmin [dict get $kit lmin]
    set unit [lindex [dict get $kit fingers] 0]
    set driver [table $root [dict get $kit nmos] $corner $lmin $unit]
    set gds [expr {([lindex [dict get $driver gds_pos] 0] + [lindex [dict get $driver gds_neg] 0]) / 2.0}]
    set resistance [expr {$unit / ([dict get $sizing driver] * $gds)}]
    return [list $phi $phib $resistance]
}

# Mean gate capacitance of one finger over the table's sweep, on and off
proc una::predict::mean_gate {columns} {
    set sum 0.0
    foreach on [dict get $columns cgg_on] off [dict get $columns cgg_off] {
        set sum [expr {$sum + ($on + $off) / 2.0}]
    }
    return [expr {$sum / [llength [dict get $columns cgg_on]]}]
}

# The largest gap between the two clocks' 50 % points over the levels: the
# driver's resistance into the difference of the two loads
proc una::predict::skew {sizing root corner} {
    set largest 0.0
    foreach level [levels $corner] {
        lassign [loads $sizing $root $corner $level] phi phib resistance
        set largest [expr {max($largest, 0.69 * $resistance * abs($phi - $phib))}]
    }
    return $largest
}

# What the hold node's figures need at a corner: the tables, the finger
# counts, the supply, the gate edge, the capacitor, the wiring and the
# capacitance that it and the strips put on out. The schematics of the
# proof's parts carry no strips either, which WIRING says with strips 0.
# EDGE is the gate edge in s, by default the sizing's.
proc una::predict::context {sizing root corner wiring {edge {}}} {
    if {$edge eq ""} {
        set edge [edge $sizing]
    }
    set kit [una::kit::current]
    set name [dict get $corner name]
    set finger [dict get $sizing finger]
    set row [una::predict::finger $root [dict get $sizing style] $finger]
    set strips [expr {[dict get $row c_sd_fF_per_um] * 1e-15 * ([dict get $sizing wn] + [dict get $sizing wp])}]
    set wired [expr {[dict get $wiring in_out] + [dict get $wiring out_phi] + [dict get $wiring out_phib]}]
    if {![dict exists $wiring strips] || [dict get $wiring strips]} {
        set wired [expr {$wired + $strips}]
    }
    set context [dict create sizing $sizing \
        tableN [table $root [dict get $kit nmos] $name [dict get $sizing ln] $finger] \
        tableP [table $root [dict get $kit pmos] $name [dict get $sizing lp] $finger] \
        countN [expr {[dict get $sizing wn] / $finger}] countP [expr {[dict get $sizing wp] / $finger}] \
        vdd [dict get $corner vdd] slew $edge hold [dict get $corner hold] \
        wired $wired wiring $wiring strips $strips]

    # The switched well's terms: the pMOS fit for its channel charge with
    # the body at its source, and the junction of its out-side diffusion
    if {[dict get $sizing topology] eq "well"} {
        dict set context fitP [fit $root [dict get $kit pmos] $name [dict get $sizing lp] $finger]
        dict set context junction [junction $root [dict get $kit pmos] $name $finger]
    }
    return $context
}

# The junction table of the pMOS's out-side diffusion at a corner and
# finger width, read once
proc una::predict::junction {root device corner width} {
    variable cache
    set key [list $root $device $corner $width]
    if {![dict exists $cache junction $key]} {
        dict set cache junction $key [una::char::junction_table $root $device $corner $width]
    }
    return [dict get $cache junction $key]
}

# Charge in C that the switched well puts into out as it returns from VIN
# to vdd on the hold edge, through the junction of each main pMOS finger's
# out-side diffusion, whose reverse bias rises from 0 to vdd - VIN
proc una::predict::return_charge {context vin} {
    dict with context {}
    set finger [dict get $sizing finger]
    set bias [expr {max($vdd - $vin, 0.0)}]
    return [expr {$countP * $finger * [una::char::junction_charge $junction $bias]}]
}

# Far share in C of the channel that one pMOS finger holds at VIN with its
# body at its source beyond what it holds with its body on vdd, as the tables
# hold it: the channel's capacitance (the gate's on less its off capacitance)
# times the rise of the fit's overdrive, half of it to the far side
proc una::predict::body_charge {context vin} {
    dict with context {}
    set ut [una::fit::thermal [dict get $fitP temp]]
    set args [list [dict get $fitP vt0] [dict get $fitP gamma] [dict get $fitP phi] [dict get $fitP n] $ut]
    set free [una::fit::overdrive $vin 0.0 {*}$args]
    set held [una::fit::overdrive $vin [expr {$vdd - $vin}] {*}$args]
    set channel [expr {[at $tableP cgg_on $vin] - [at $tableP cgg_off $vin]}]
    return [expr {0.5 * $channel * ($free - $held)}]
}

# Pedestal terms on the grid of one corner, without the other figures, for
# the dummy ratios' minimax
proc una::predict::terms {sizing root corner} {
    set context [context $sizing $root $corner [una::wiring::scaled $sizing]]
    return [terms_of $context [dict get $corner low] [dict get $corner high]]
}

proc una::predict::terms_of {context low high} {
    set terms {}
    foreach vin [pedestal_grid $low $high] {
        lappend terms [list $vin {*}[charges $context $vin]]
    }
    return $terms
}

# Capacitance of the hold node after the hold edge at VIN: the capacitor,
# the wiring, and the devices of PRESENT on out (n and p the main devices,
# off; dn and dp the dummies, on with both terminals on out)
proc una::predict::held_capacitance {context vin present} {
    dict with context {}
    set total [expr {$hold + $wired}]
    foreach group $present {
        switch -- $group {
            n {set total [expr {$total + $countN * [at $tableN cout_off $vin]}]}
            p {set total [expr {$total + $countP * [at $tableP cout_off $vin]}]}
            dn {set total [expr {$total + [dict get $sizing kdn] * $countN * [at $tableN cout_on $vin]}]}
            dp {set total [expr {$total + [dict get $sizing kdp] * $countP * [at $tableP cout_on $vin]}]}
            default {error "unknown device group \"$group\""}
        }
    }
    return $total
}

# Capacitance of the hold node while the switch tracks at VIN: the main
# devices are on, and half of their channel sits on out, and each dummy is
# off with both terminals on out
proc una::predict::tracking {context vin} {
    dict with context {}
    return [expr {$hold + $wired
        + 0.5 * ($countN * [at $tableN cout_on $vin] + $countP * [at $tableP cout_on $vin])
        + 2.0 * ([dict get $sizing kdn] * $countN * [at $tableN cout_off $vin]
            + [dict get $sizing kdp] * $countP * [at $tableP cout_off $vin])}]
}

# Charge in C that each group of SWITCHING puts into out at VIN: the main
# devices their far share, at the hold node's own capacitance, and their
# overlap; the dummies their channel and both overlaps; the wiring to the
# clocks, as phi falls and phib rises by VDD. nMOS charges are negative,
# pMOS positive.
proc una::predict::charge {context vin node group} {
    dict with context {}
    switch -- $group {
        n {return [expr {$countN * ([share $tableN $vin $slew $node $hold] - [at $tableN cov $vin] * $vdd)}]}
        p {
            set far [share $tableP $vin $slew $node $hold]
            if {[dict get $sizing topology] eq "well"} {
                set far [expr {$far + [body_charge $context $vin]}]
            }
            return [expr {$countP * ($far + [at $tableP cov $vin] * $vdd)}]
        }
        return {
            if {[dict get $sizing topology] ne "well"} {
                return 0.0
            }
            return [return_charge $context $vin]
        }
        dn {return [expr {[dict get $sizing kdn] * [dummy $context $vin n]}]}
        dp {return [expr {[dict get $sizing kdp] * [dummy $context $vin p]}]}
        clocks {return [expr {([dict get $wiring out_phib] - [dict get $wiring out_phi]) * $vdd}]}
        default {error "unknown device group \"$group\""}
    }
}

# Charge of the dummies of one side at a ratio of 1: their channel, which
# forms from out, and both overlaps, as phib rises and phi falls
proc una::predict::dummy {context vin side} {
    dict with context {}
    if {$side eq "n"} {
        return [expr {$countN * (-[at $tableN qch $vin] + 2.0 * [at $tableN cov $vin] * $vdd)}]
    }
    return [expr {$countP * (-[at $tableP qch $vin] - 2.0 * [at $tableP cov $vin] * $vdd)}]
}

# Pedestal in V at VIN with the groups of PRESENT on out and those of
# SWITCHING switching at the hold edge, as in the proof's cases
proc una::predict::held {context vin present switching} {
    set node [held_capacitance $context $vin $present]
    set total 0.0
    foreach group $switching {
        set total [expr {$total + [charge $context $vin $node $group]}]
    }
    return [expr {$total / $node}]
}

# Pedestal terms at VIN over the hold node with every device present: the
# main term, then the dummies' per unit ratio. The terms are linear in the
# dummy ratios about the sizing's own, at whose dummies the node
# capacitance is taken.
proc una::predict::charges {context vin} {
    dict with context {}
    set node [held_capacitance $context $vin {n p dn dp}]
    set main 0.0
    foreach group {n p clocks return} {
        set main [expr {$main + [charge $context $vin $node $group]}]
    }
    set dummyN [dummy $context $vin n]
    set dummyP [dummy $context $vin p]

    # The T-switch clamps its middle node to vss in hold, and that step
    # reaches out through the second gate's strips.
    if {[dict get $sizing topology] eq "tswitch"} {
        set main [expr {$main - $strips * $vin}]
    }
    return [list [expr {$main / $node}] [expr {$dummyN / $node}] [expr {$dummyP / $node}]]
}

# Far-side channel charge of one finger at VIN, between the characterised
# slews, at a far-side capacitance NODE. The split fixtures load the
# reference width with the hold capacitor REFERENCE and with twice it, and
# the share is taken along the line through both.
proc una::predict::share {columns vin slew node reference} {
    variable slews
    set ps [expr {$slew * 1e12}]
    set load [expr {$node / $reference - 1.0}]
    for {set index 1} {$index < [llength $slews]} {incr index} {
        set high [lindex $slews $index]
        if {$ps <= $high || $index == [llength $slews] - 1} {
            set low [lindex $slews [expr {$index - 1}]]
            set share [expr {min(max(($ps - $low) / double($high - $low), 0.0), 1.0)}]
            set values {}
            foreach at [list $low $high] {
                set one [at $columns qfar_${at}ps $vin]
                set two [at $columns qfar2x_${at}ps $vin]
                lappend values [expr {$one + $load * ($two - $one)}]
            }
            lassign $values a b
            return [expr {$a + $share * ($b - $a)}]
        }
    }
}

# Pedestal at each grid point for given dummy ratios, and the worst point
proc una::predict::pedestal {terms kdn kdp} {
    set curve {}
    set worst 0.0
    set worstAt {}
    foreach term $terms {
        lassign $term vin main dummyN dummyP
        set value [expr {$main + $kdn * $dummyN + $kdp * $dummyP}]
        lappend curve $vin $value
        if {$worstAt eq "" || abs($value) > abs($worst)} {
            set worst $value
            set worstAt $vin
        }
    }
    return [dict create curve $curve worst_mv [expr {1e3 * $worst}] at_v $worstAt \
        low_mv [expr {1e3 * [lindex $curve 1]}] high_mv [expr {1e3 * [lindex $curve end]}]]
}

# Dummy ratios that make the largest pedestal over every corner's grid least.
# tcllib's simplex takes the standard form (A x <= b, x >= 0, b >= 0), so the
# bound is written as t = top - s with top the largest pedestal without
# dummies, which makes the origin feasible, and s is made greatest. The
# program is solved on the points that bind, starting from the largest
# three and adding the worst point left out until none exceeds the bound,
# which takes a few small programs in place of one with every point.
proc una::predict::minimax {terms} {
    set top 0.0
    set order {}
    set index 0
    foreach term $terms {
        set top [expr {max($top, abs([lindex $term 1]))}]
        lappend order [list [expr {abs([lindex $term 1])}] $index]
        incr index
    }
    set active [lmap item [lrange [lsort -real -decreasing -index 0 $order] 0 2] {lindex $item 1}]
    while 1 {
        set constraints {}
        foreach index $active {
            lassign [lindex $terms $index] vin main dummyN dummyP
            lappend constraints [list $dummyN $dummyP 1.0 [expr {$top - $main}]]
            lappend constraints [list [expr {-$dummyN}] [expr {-$dummyP}] 1.0 [expr {$top + $main}]]
        }
        lappend constraints [list 1.0 0.0 0.0 0.95] [list 0.0 1.0 0.0 0.95]
        set solution [math::optimize::solveLinearProgram {0.0 0.0 1.0} $constraints]
        if {[llength $solution] != 3} {
            error "the dummy ratios could not be solved: $solution"
        }
        lassign $solution kdn kdp slack
        set bound [expr {$top - $slack}]
        set worst {}
        set index 0
        foreach term $terms {
            lassign $term vin main dummyN dummyP
            set value [expr {abs($main + $kdn * $dummyN + $kdp * $dummyP)}]
            if {$index ni $active && $value > $bound * (1.0 + 1e-9) + 1e-15
                    && ($worst eq "" || $value > [lindex $worst 0])} {
                set worst [list $value $index]
            }
            incr index
        }
        if {$worst eq ""} {
            return [list $kdn $kdp]
        }
        lappend active [lindex $worst 1]
    }
}

# Transfer from in to out in hold at 5 MHz, in dB. The T-switch's middle node
# is held by its clamp, which we take as one nMOS finger fully on.
proc una::predict::feedthrough {sizing tableN tableP countN countP vin low high coff strips hold fitN vdd} {
    variable frequency
    set omega [expr {2.0 * acos(-1.0) * $frequency}]
    set leak [expr {abs($countN * [off $tableN $vin $low $high]) + abs($countP * [off $tableP $vin $low $high])}]
    if {[dict get $sizing topology] ne "tswitch"} {
        set real $leak
        set imaginary [expr {$omega * $coff}]
        set numerator [expr {hypot($real, $imaginary)}]
        set denominator [expr {hypot($real, $omega * ($hold + $coff))}]
        return [expr {20.0 * log10($numerator / $denominator)}]
    }
    set clamp [conductance $fitN $vdd 0.0]
    set first [expr {hypot($leak, $omega * $coff) / hypot($leak + $clamp, $omega * ($coff + $strips))}]
    set second [expr {hypot($leak, $omega * $strips) / ($omega * $hold)}]
    return [expr {20.0 * log10($first * $second)}]
}

# Off conductance at VIN near zero drain-source voltage, from the slope of the
# off current with the held terminal at the nearer end of the range
proc una::predict::off {columns vin low high} {
    if {$vin - $low <= $high - $vin} {
        return [slope $columns ioff_lo $low]
    }
    return [slope $columns ioff_hi $high]
}

# Held samples of the coherent sine: each is the input at its effective
# sampling instant plus the pedestal there
proc una::predict::distortion {context fitN fitP series stages terms} {
    variable samples
    variable bin
    variable period
    variable source
    dict with context {}
    set kit [una::kit::current]
    set swing [expr {[dict get $kit vdd] - 2.0 * [dict get $kit margin]}]
    set amplitude [expr {$swing / 2.0}]
    set middle [expr {$vdd / 2.0}]
    set omega [expr {2.0 * acos(-1.0) * $bin / ($samples * $period)}]
    set curve [pedestal $terms [dict get $sizing kdn] [dict get $sizing kdp]]
    set values {}
    set tracked {}
    for {set index 0} {$index < $samples} {incr index} {
        set phase [expr {2.0 * acos(-1.0) * $bin * $index / $samples}]
        set vin [expr {$middle + $amplitude * sin($phase)}]
        set ron [expr {$stages * [resistance $sizing $fitN $fitP $countN $countP $series $vin $vdd]}]
        set lag [expr {($ron + $source) * [tracking $context $vin]}]

        # The nMOS opens once its gate falls to vin + Vth, the pMOS once its
        # gate rises to vin - |Vth|, and the later of the two samples.
        set openN [expr {$slew * (1.0 - ($vin + [threshold $fitN $vin]) / $vdd)}]
        set openP [expr {$slew * ($vin - [threshold $fitP [expr {$vdd - $vin}]]) / $vdd}]
        set open [expr {min(max(max($openN, $openP), 0.0), $slew)}]
        set shift [expr {$open - $lag}]
        set held [expr {$middle + $amplitude * sin($phase + $omega * $shift)}]
        lappend values [expr {$held + [interpolate [dict get $curve curve] $held]}]

        # The tracked output lags the input through the switch and the source.
        lappend tracked [expr {$middle + $amplitude * sin($phase - $omega * $lag)}]
    }
    set result [una::dft::analyse $values $bin]
    dict set result thd_track_dbc [dict get [una::dft::analyse $tracked $bin] thd_dbc]
    return $result
}

# The pedestal curve at VIN, linear between grid points and along the end
# segments beyond the grid, which the THD sine leaves at corners whose
# supply is low (0.01 to 1.61 V against a grid to 1.52 V at ss_hot on
# SKY130)
proc una::predict::interpolate {curve vin} {
    set points [dict keys $curve]
    if {[llength $points] < 2} {
        return [dict get $curve [lindex $points 0]]
    }
    set pairs [lmap low [lrange $points 0 end-1] high [lrange $points 1 end] {list $low $high}]
    set chosen [lindex $pairs end]
    foreach pair $pairs {
        if {$vin <= [lindex $pair 1]} {
            set chosen $pair
            break
        }
    }
    lassign $chosen low high
    set a [dict get $curve $low]
    return [expr {$a + ($vin - $low) / ($high - $low) * ([dict get $curve $high] - $a)}]
}

# Report

proc una::predict::report {sizing figures} {
    set text "| corner | peak Ron (ohm) at V | pedestal worst (mV) at V | ends (mV) | settling (ns) | THD (dBc) | droop up/down (mV) | feedthrough (dB) | skew (ps) | Ron Coff (ps) |\n"
    append text "|---|---|---|---|---|---|---|---|---|---|\n"
    dict for {corner values} $figures {
        set pedestal [dict get $values pedestal]
        append text [format "| %s | %.0f at %.2f | %+.2f at %.1f | %+.2f, %+.2f | %.1f | %.1f | %+.3f / %+.3f | %.1f | %.1f | %.2f |\n" \
            $corner [dict get $values ron_peak_ohm] [dict get $values ron_peak_at_v] \
            [dict get $pedestal worst_mv] [dict get $pedestal at_v] \
            [dict get $pedestal low_mv] [dict get $pedestal high_mv] \
            [dict get $values settle_ns] [dict get $values thd_dbc] \
            [dict get $values droop_up_mv] [dict get $values droop_down_mv] \
            [dict get $values feedthrough_db] [dict get $values skew_ps] [dict get $values ron_coff_ps]]
    }
    return $text
}
