namespace eval una::size {
    # Predicted figures against the specification's rows, with the margins
    # that cover the proof's tolerance and the gap to extraction
    variable rows {
        ron_peak ron.ron_peak_ohm ron_peak_ohm ratio 1.25
        settling settle.settle_ns settle_ns ratio 1.25
        pedestal pedestal.pedestal_mv pedestal_mv ratio 1.25
        thd thd.thd_dbc thd_dbc db 6.0
        droop droop.droop_mv droop_mv ratio 1.25
        feedthrough feedthrough.feedthrough_db feedthrough_db db 6.0
        edge_skew skew.edge_skew_ps skew_ps ratio 1.25
    }

    # Widths tried, as factors of the kit's reference widths, and the
    # clock drivers tried, as nMOS widths in um, about a factor of 1.4 apart
    variable factors {0.125 0.177 0.25 0.354 0.5 0.707 1.0 1.41 2.0 2.83 4.0}
    variable drivers {2 3 4 6 8 12 16 24 32 48 64}

    # Candidates fully predicted when nothing meets every cheap row
    variable kept 24

    # Rounds at most of the dummy ratios' minimax, each on terms taken at
    # the last answer, until the ratios stay put to the hundredth
    variable rounds 2

    # Gate edges tried, from the testbench's edge up in steps of this factor
    # to the bound that the skew and THD rows set
    variable ratio 1.41421356

    # Candidates around the best ones, as factors of both widths, predicted
    # in full so that the front shows where the binding rows trade
    variable spread {0.5 0.707 1.41 2.0 2.83}

    # Topologies whose predictions miss their benches, and how, from the
    # topology scan (tests/cases/scan/run.tcl). A search without -topology
    # leaves them out.
    variable untrusted {
        bulk {the model has no term for the body return, and the scan's SKY130 pedestal at 0.1 V is +22.8 mV simulated against -1.5 mV predicted}
        tswitch {the scan's T-switch opens both gates on one edge, where the prediction assumes the out side first, and its SKY130 pedestal at 0.1 V is -119.4 mV simulated against -12.5 mV predicted}
    }
}

# The switch cell's own rule of what it can draw, so that the sizing
# proposes only a plain gate that can be laid out and signed off
source [una::util::path cells/tgth_switch.tcl]

# Why the switch cell cannot draw the DEVICES of SIZING, or nothing. Only the
# plain gate is drawn, so the other topologies, which only the scan
# simulates, pass.
proc una::size::undrawable {sizing {devices {main_n dummy_n main_p dummy_p}}} {
    if {[dict get $sizing topology] ne "plain"} {
        return {}
    }
    set fingers [una::netlist::fingers $sizing]
    return [tgth_switch::fault [dict filter $fingers script {device groups} {expr {$device in $devices}}]]
}

proc una::size {block args} {
    if {$block ne "tg"} {
        error "una::size: unknown block \"$block\": the only block is tg"
    }
    set kit [una::kit::current]
    lassign [una::char::flag -best $args] best rest
    lassign [una::char::flag -requote $rest] requote rest
    lassign [una::char::flag -retrim $rest] retrim rest
    set options [una::util::options una::size $rest \
        {-vdd {} -ch {} -fclk {} -range {} -thd {} -topology {} -style {} -root char -into design -verify {} -driver {}}]
    foreach option {-vdd -ch -fclk -range -thd} {
        if {[dict get $options $option] eq ""} {
            error "una::size: option $option is missing"
        }
    }
    set problem [size::problem $options]
    set count [dict get $options -verify]
    if {$count ne ""} {
        if {![regexp {^[0-9]+$} $count] || [scan $count %d] < 1} {
            error "una::size -verify: \"$count\" is not a count of candidates of 1 or more"
        }
        set count [scan $count %d]
        if {$requote && $count != 1} {
            error "una::size: -requote holds the committed sizing alone to its benches, so it takes -verify 1, not -verify $count"
        }
        size::verify::decks
    }
    if {$retrim && ($requote || $count ne "1")} {
        error "una::size: -retrim trims the committed sizing alone on its benches, so it takes -verify 1 and no -requote"
    }
    set driver [dict get $options -driver]
    if {$driver ne ""} {
        if {!$retrim} {
            error "una::size: -driver sets the clock driver of -retrim, and the search sizes its own"
        }
        set driver [una::util::number $driver "una::size -driver"]
        if {$driver <= 0} {
            error "una::size -driver: [una::util::decimal $driver] um is not above zero"
        }
    }

    # A topology whose prediction still misses its bench is searched only
    # when asked for by name.
    if {[dict get $options -topology] ne ""} {
        set topologies [dict get $options -topology]
        if {$topologies ni $una::predict::topologies} {
            error "una::size: unknown topology \"$topologies\": known topologies are [join $una::predict::topologies {, }]"
        }
    } else {
        set topologies {}
        foreach topology $una::predict::topologies {
            if {![dict exists $size::untrusted $topology]} {
                lappend topologies $topology
            } elseif {!$requote && !$retrim} {
                puts "una::size: leaves out the $topology topology, whose prediction misses its bench: [dict get $size::untrusted $topology]"
            }
        }
    }
    set styles $una::predict::styles
    if {[dict get $options -style] ne ""} {
        set styles [dict get $options -style]
        if {$styles ni $una::predict::styles} {
            error "una::size: unknown finger style \"$styles\": known styles are [join $una::predict::styles {, }]"
        }
    }
    set limits [size::limits $problem]
    set root [una::util::path [dict get $options -root]]
    size::tables $root

    # With -requote the committed sizing is predicted again and only its
    # predictions are written, as after a change of the model. With
    # -verify 1 too, it runs on its benches as drawn, without a trim, since
    # a trim would change the sizing that the layout holds.
    if {$requote} {
        set command "una::size tg [join [lmap {option value} $rest {list $option $value}] { }] -requote"
        set sizing [una::predict::check [una::netlist::sizing]]
        set figures [una::predict::figures $sizing $root]
        set met [expr {[tcl::mathfunc::max 0.0 {*}[dict values [size::scores $figures $limits]]] <= 1.0}]
        set verified {}
        if {$count ne ""} {
            set entry [list 0.0 [size::scores $figures $limits] $sizing $figures]
            set verified [una::size::verify $root [list $entry] $limits 1 [size::folder] 0]
            set met [dict get $verified found]
        }
        set path [file join [una::util::path [dict get $options -into]] [una::kit::get tag] tgth.predict.md]
        return [list [una::util::write $path [size::report $sizing $figures $limits $command $met {} $verified]]]
    }

    # With -retrim the committed geometry stays, and what the clock
    # generator changes is sized again on the benches: the driver, the
    # smallest whose skew bench meets the skew row with its margin at every
    # corner or the one that -driver gives, the gate edge that it gives, and
    # the dummy ratios, trimmed on simulated pedestal curves with that
    # driver. The sizing and its predictions are written, and the layout
    # follows the sizing.
    if {$retrim} {
        set command "una::size tg [join [lmap {option value} $rest {list $option $value}] { }] -retrim"
        set sizing [una::predict::check [una::netlist::sizing]]
        set sizing [size::verify::clocked $root $sizing $limits [file join [size::folder] driver] $driver]
        set figures [una::predict::figures $sizing $root]
        set entry [list 0.0 [size::scores $figures $limits] $sizing $figures]
        set verified [una::size::verify $root [list $entry] $limits 1 [size::folder] {} 0]
        set found [dict get $verified found]
        set chosen [dict get $verified chosen sizing]
        return [size::write $chosen [dict get $verified chosen predicted] $limits $command $found \
            [una::util::path [dict get $options -into]] {} $verified]
    }

    # Search
    set edges [size::edges $root $limits]
    set candidates [size::cheap $root $topologies $styles $limits]
    set feasible [size::pick $root $candidates $limits [dict get $edges edges] [expr {$count eq "" ? 1 : $count}]]

    set command "una::size tg [join [lmap {option value} $rest {list $option $value}] { }]"
    if {$best} {
        append command " -best"
    }
    set evaluated [dict get $feasible evaluated]
    set found [dict get $feasible found]
    if {!$found} {
        set evaluated [size::ranked [concat $evaluated [size::around $root $evaluated $limits [dict get $edges edges]]] 1]
        set message [size::infeasible $evaluated $limits]
        if {!$best && $count eq ""} {
            error $message
        }
        puts $message
    }
    lassign [lindex $evaluated 0] area scores chosen figures
    set verified {}
    if {$count ne ""} {
        # The short list is ranked without the pedestal row, since the trim
        # on simulated curves sets the dummy ratios that the candidate
        # keeps, in place of those that the model solves.
        set shortlist [size::ranked [lmap entry $evaluated {
            lassign $entry area scores sizing figures
            list $area [dict remove $scores pedestal] $sizing $figures
        }] 1]
        set verified [una::size::verify $root $shortlist $limits $count [size::folder]]
        set found [dict get $verified found]
        if {!$found && !$best} {
            error "una::size: no candidate of the [llength [dict get $verified verified]] held to their benches meets every row there with the margins"
        }
        set chosen [dict get $verified chosen sizing]
        set figures [dict get $verified chosen predicted]
    }
    return [size::write $chosen $figures $limits $command $found \
        [una::util::path [dict get $options -into]] $edges $verified]
}

# Gate edges to search: from the testbench's edge up to the least of three
# bounds. Skew: the driver's nMOS makes one clock's edge and its pMOS the
# other's, matched at tt, so their strength ratio at sf and fs parts the
# ramps' 50 % points by the edge times half the ratio's change. THD: the
# sampling instant moves by about the edge over VDD per volt of input, which
# puts a second harmonic of A w edge / (2 VDD) on a sine of amplitude A.
# Split: the far share is characterised up to the fixtures' slowest slew.
proc una::size::edges {root limits} {
    variable ratio
    set kit [una::kit::current]
    set lmin [dict get $kit lmin]
    set unit [lindex [dict get $kit fingers] 0]
    set ratios {}
    foreach corner {tt sf fs} {
        set tableN [una::predict::table $root [dict get $kit nmos] $corner $lmin $unit]
        set tableP [una::predict::table $root [dict get $kit pmos] $corner $lmin $unit]
        set strengthN [expr {[lindex [dict get $tableN gds_pos] 0] + [lindex [dict get $tableN gds_neg] 0]}]
        set strengthP [expr {[lindex [dict get $tableP gds_pos] end] + [lindex [dict get $tableP gds_neg] end]}]
        dict set ratios $corner [expr {$strengthN / $strengthP}]
    }
    set change 0.0
    foreach corner {sf fs} {
        set change [expr {max($change, abs([dict get $ratios $corner] / [dict get $ratios tt] - 1.0))}]
    }
    set skew [dict get $limits edge_skew]
    set skewBound [expr {2e-12 * [dict get $skew max] / [dict get $skew margin] / $change}]

    set thd [dict get $limits thd]
    set harmonic [expr {10.0 ** (([dict get $thd max] - [dict get $thd margin]) / 20.0)}]
    set amplitude [expr {[dict get $kit vdd] / 2.0 - [dict get $kit margin]}]
    set omega [expr {2.0 * acos(-1.0) * $una::predict::bin / ($una::predict::samples * $una::predict::period)}]
    set thdBound [expr {2.0 * [dict get $kit vdd] * $harmonic / ($amplitude * $omega)}]

    set slowest [expr {[lindex $una::predict::slews end] * 1e-12}]
    set bound [expr {min($skewBound, $thdBound, $slowest)}]
    set first [dict get $kit testbench edge]
    set edges [list [expr {round($first * 1e12)}]]
    for {set edge [expr {$first * $ratio}]} {$edge <= $bound * 1.000001} {set edge [expr {$edge * $ratio}]} {
        lappend edges [expr {round($edge * 1e12)}]
    }
    if {$bound > $first && $bound - [lindex $edges end] * 1e-12 > 0.05 * $bound} {
        lappend edges [expr {round($bound * 1e12)}]
    }
    puts [format "una::size: gate edges %s ps, bounded by skew at %.0f ps (driver strength ratio %.0f %% off at sf or fs), THD at %.0f ps and the split fixtures at %.0f ps" \
        [join $edges {, }] [expr {$skewBound * 1e12}] [expr {100.0 * $change}] [expr {$thdBound * 1e12}] [expr {$slowest * 1e12}]]
    return [dict create edges $edges skew_ps [expr {$skewBound * 1e12}] thd_ps [expr {$thdBound * 1e12}] \
        split_ps [expr {$slowest * 1e12}] change $change]
}

# The design problem as given, checked against the kit and its limits
proc una::size::problem {options} {
    set kit [una::kit::current]
    set vdd [una::util::number [dict get $options -vdd] "una::size -vdd"]
    set hold [una::util::quantity [dict get $options -ch] "una::size -ch"]
    set clock [una::util::quantity [dict get $options -fclk] "una::size -fclk"]
    set thd [una::util::number [dict get $options -thd] "una::size -thd"]
    set range [dict get $options -range]
    if {[llength $range] != 2} {
        error "una::size -range: \"$range\" is not a pair of input levels"
    }
    lassign [lmap value $range {una::util::number $value "una::size -range"}] low high
    if {abs($vdd - [dict get $kit vdd]) > 1e-9} {
        error "una::size -vdd: [una::util::decimal $vdd] V is not the nominal supply of kit [dict get $kit name], [una::util::decimal [dict get $kit vdd]] V"
    }
    if {$hold <= 0} {
        error "una::size -ch: the hold capacitance must be above 0, not [una::util::decimal $hold] F"
    }
    if {abs($hold / [dict get $kit hold] - 1.0) > 1e-9} {
        error "una::size -ch: the specification's hold capacitor is [una::util::decimal [dict get $kit hold]] F, not [una::util::decimal $hold] F"
    }
    if {$clock <= 0} {
        error "una::size -fclk: the clock must be above 0, not [una::util::decimal $clock] Hz"
    }
    if {abs($clock * $una::predict::period - 1.0) > 1e-9} {
        error "una::size -fclk: the specification's clock is [una::util::decimal [expr {1.0 / $una::predict::period}]] Hz, not [una::util::decimal $clock] Hz"
    }
    if {$low < 0 || $high > $vdd || $low >= $high} {
        error "una::size -range: [una::util::decimal $low] to [una::util::decimal $high] V is not a range inside the supply, 0 to [una::util::decimal $vdd] V"
    }
    set margin [dict get $kit margin]
    if {abs($low - $margin) > 1e-9 || abs($high - ($vdd - $margin)) > 1e-9} {
        error "una::size -range: the specification's range of kit [dict get $kit name] is [una::util::decimal $margin] to [una::util::decimal [expr {$vdd - $margin}]] V"
    }
    return [dict create vdd $vdd hold $hold clock $clock thd $thd low $low high $high]
}

# Every table the search can reach must be there before it starts
proc una::size::tables {root} {
    set kit [una::kit::current]
    foreach device [list [dict get $kit nmos] [dict get $kit pmos]] {
        foreach corner [una::kit::corners] {
            foreach length [dict get $kit lengths] {
                foreach width [dict get $kit fingers] {
                    set path [una::char::path $root [dict get $kit tag] $device $corner $length $width]
                    foreach file [list $path [file rootname $path].fit.tcl] {
                        if {![file isfile $file]} {
                            error "una::size: kit [dict get $kit name] has no characterisation [una::util::relative $file]: run make char KIT=[dict get $kit name]"
                        }
                    }
                }
            }
        }
    }
    set fingers [file join $root [dict get $kit tag] fingers.tsv]
    if {![file isfile $fingers]} {
        error "una::size: kit [dict get $kit name] has no finger table [una::util::relative $fingers]: run una fingers [dict get $kit name]"
    }
}

# Bounds of each row, from the locked limits file, with -thd where it is tighter
proc una::size::limits {problem} {
    variable rows
    set path [una::util::path [una::kit::get limits]]
    set data [una::util::toml $path]
    set limits {}
    foreach row [dict get $data spec] {
        if {[dict exists $row stretch] && [dict get $row stretch]} {
            continue
        }
        if {[dict exists $row samples]} {
            continue
        }
        foreach {name figure key kind margin} $rows {
            if {[dict get $row name] eq $name} {
                if {[dict get $row figure] ne $figure} {
                    error "una::size: row $name of [una::util::relative $path] has figure [dict get $row figure], not $figure"
                }
                dict set limits $name [dict create key $key kind $kind margin $margin \
                    max [una::util::number [dict get $row max] "[una::util::relative $path] $name max"]]
            }
        }
    }
    foreach {name figure key kind margin} $rows {
        if {![dict exists $limits $name]} {
            error "una::size: [una::util::relative $path] has no row $name"
        }
    }
    if {[dict get $problem thd] > [dict get $limits thd max]} {
        error "una::size -thd: [una::util::decimal [dict get $problem thd]] dBc is looser than the specification's [una::util::decimal [dict get $limits thd max]] dBc"
    }
    dict set limits thd max [dict get $problem thd]
    return $limits
}

# How far a predicted value is from its bound with the margin, as a ratio:
# 1 or less meets the row. A row of kind none meets only at 0 or below, and
# one of kind signed bounds the value itself, so that any value at or below
# 0 meets it.
proc una::size::score {limit value} {
    set max [dict get $limit max]
    if {[dict get $limit kind] eq "none"} {
        return [expr {$value > 0 ? Inf : 0.0}]
    }
    if {[dict get $limit kind] eq "signed"} {
        return [expr {max($value, 0.0) * [dict get $limit margin] / $max}]
    }
    if {[dict get $limit kind] eq "ratio"} {
        return [expr {abs($value) * [dict get $limit margin] / $max}]
    }
    return [expr {10.0 ** (($value + [dict get $limit margin] - $max) / 20.0)}]
}

# How badly a candidate misses, as the sum of the log excess of each row, so
# that a row no candidate can meet does not hide the others
proc una::size::badness {scores} {
    set sum 0.0
    foreach score $scores {
        if {$score > 1.0} {
            set sum [expr {$sum + log($score)}]
        }
    }
    return $sum
}

# Worst score of each row over the corners
proc una::size::scores {figures limits} {
    set result {}
    dict for {name limit} $limits {
        set worst 0.0
        dict for {corner values} $figures {
            set worst [expr {max($worst, [score $limit [value $values $name $limit]])}]
        }
        dict set result $name $worst
    }
    return $result
}

# The predicted figure of row NAME in one corner's VALUES
proc una::size::value {values name limit} {
    if {$name eq "pedestal"} {
        return [dict get $values pedestal worst_mv]
    }
    return [dict get $values [dict get $limit key]]
}

# The cheap rows (peak Ron, droop, feedthrough) at every corner for every
# candidate of the grid, sorted by gate area. Ron is taken on the ron bench's
# 20 mV sweep, as in the full prediction.
proc una::size::cheap {root topologies styles limits} {
    set kit [una::kit::current]
    set candidates {}
    foreach topology $topologies {
        foreach style $styles {
            foreach ln [dict get $kit lengths] {
                foreach lp [dict get $kit lengths] {
                    foreach finger [dict get $kit fingers] {
                        lappend candidates {*}[widths $root $topology $style $ln $lp $finger $limits]
                    }
                }
            }
        }
    }
    return [lsort -real -index 0 $candidates]
}

# Width pairs of one topology, style, L pair and finger, with their cheap
# score. Each entry is {area score sizing}.
proc una::size::widths {root topology style ln lp finger limits} {
    variable factors
    set kit [una::kit::current]
    set row [una::predict::finger $root $style $finger]
    set series [expr {2.0 * [dict get $row r_series_ohm]}]
    set stages [expr {$topology eq "tswitch" ? 2 : 1}]

    # In-to-out wiring per main finger. This screen does not know the
    # dummies yet, so it counts the main fingers only.
    set wiringPerFinger [dict get [una::wiring::terms] in_out_ff_per_finger]

    # Per finger conductance and off figures at each corner's grid
    set corners {}
    foreach name [una::kit::corners] {
        set corner [una::predict::corner $name]
        set vdd [dict get $corner vdd]
        set fitN [una::predict::fit $root [dict get $kit nmos] $name $ln $finger]
        set fitP [una::predict::fit $root [dict get $kit pmos] $name $lp $finger]
        set tableN [una::predict::table $root [dict get $kit nmos] $name $ln $finger]
        set tableP [una::predict::table $root [dict get $kit pmos] $name $lp $finger]
        set resistances {}
        foreach vin [una::predict::sweep [dict get $corner low] [dict get $corner high] 0.02] {
            set bodyN [expr {$topology eq "bulk" ? 0.0 : $vin}]
            set bodyP [expr {$topology in {bulk well} ? 0.0 : $vdd - $vin}]
            lappend resistances [list \
                [expr {1.0 / [una::predict::conductance $fitN [expr {$vdd - $vin}] $bodyN] + $series}] \
                [expr {1.0 / [una::predict::conductance $fitP $vin $bodyP] + $series}]]
        }
        set low [dict get $corner low]
        set high [dict get $corner high]
        dict set corners $name [dict create hold [dict get $corner hold] resistances $resistances \
            upN [una::predict::at $tableN ioff_lo $high] upP [una::predict::at $tableP ioff_lo $high] \
            downN [una::predict::at $tableN ioff_hi $low] downP [una::predict::at $tableP ioff_hi $low]]
    }

    # Factors that round to the same finger count give one candidate.
    set result {}
    set seen {}
    foreach factorN $factors {
        set wn [expr {round([dict get $kit reference nmos] * $factorN / $finger) * $finger}]
        if {$wn < $finger} {
            continue
        }
        foreach factorP $factors {
            set wp [expr {round([dict get $kit reference pmos] * $factorP / $finger) * $finger}]
            if {$wp < $finger || [list $wn $wp] in $seen} {
                continue
            }
            lappend seen [list $wn $wp]
            set countN [expr {$wn / $finger}]
            set countP [expr {$wp / $finger}]
            set ron 0.0
            set droop 0.0
            dict for {name corner} $corners {
                foreach pair [dict get $corner resistances] {
                    lassign $pair rn rp
                    set ron [expr {max($ron, $stages / ($countN / $rn + $countP / $rp))}]
                }
                set hold [dict get $corner hold]
                dict with corner {
                    set droop [expr {max($droop, abs($countN * $upN + $countP * $upP) * 5e-5 / $hold,
                        abs($countN * $downN + $countP * $downP) * 5e-5 / $hold)}]
                }
            }
            set strips [expr {[dict get $row c_sd_fF_per_um] * ($wn + $wp)}]
            set coff [expr {($strips + $wiringPerFinger * ($wn + $wp) / $finger) * 1e-15}]
            set ratio [expr {$coff / [dict get $kit hold]}]
            if {$topology eq "tswitch"} {
                set feedthrough -120.0
            } else {
                set feedthrough [expr {20.0 * log10($ratio / (1.0 + $ratio))}]
            }
            set score [dict create ron_peak [score [dict get $limits ron_peak] $ron] \
                droop [score [dict get $limits droop] $droop] \
                feedthrough [score [dict get $limits feedthrough] $feedthrough]]
            set area [expr {$stages * ($wn * $ln + $wp * $lp)}]
            lappend result [list $area $score [dict create kit [dict get $kit name] \
                topology $topology style $style ln $ln lp $lp wn $wn wp $wp finger $finger \
                kdn 0.5 kdp 0.5 driver 8 edge 100]]
        }
    }
    return $result
}

# Full predictions of a candidate at each gate edge, with its dummy ratios
# solved by minimax over every corner and the smallest driver that reaches
# the edge and meets the skew row. The dummies add to the hold node's
# capacitance, so the terms are linear in the ratios only about the ratios
# they were taken at, and the minimax is solved again on terms taken at its
# last answer, for at most a fixed count of rounds. The edge that misses
# least is kept, the faster one on a tie.
proc una::size::complete {root sizing limits edges} {
    variable rounds
    set kept {}
    foreach edge $edges {
        dict set sizing edge $edge
        if {[dict get $sizing topology] eq "well"} {
            set sizing [wells $root $sizing]
        }
        for {set round 0} {$round < $rounds} {incr round} {
            set terms {}
            foreach name [una::kit::corners] {
                lappend terms {*}[una::predict::terms $sizing $root [una::predict::corner $name]]
            }
            set ratios [ratios {*}[una::predict::minimax $terms]]
            if {$ratios eq [list [dict get $sizing kdn] [dict get $sizing kdp]]} {
                break
            }
            lassign $ratios kdn kdp
            dict set sizing kdn $kdn
            dict set sizing kdp $kdp
        }
        set sizing [driver $root $sizing $limits]
        set figures [una::predict::figures $sizing $root]
        set badness [badness [dict values [scores $figures $limits]]]
        if {$kept eq "" || $badness < [lindex $kept 0]} {
            set kept [list $badness $sizing $figures]
        }
    }
    return [lrange $kept 1 2]
}

# The well switches and the wait of a gate whose pMOS well is switched: the
# narrowest finger of the kit's grid whose return switch brings the well
# back to 0.1 % within the gate edge at every corner (design review, fourth
# review, U4), or the widest, and the predicted wait rounded up to 0.5 ns
proc una::size::wells {root sizing} {
    set edge [expr {[dict get $sizing edge] * 1e-12}]
    foreach width [lsort -real [una::kit::get fingers]] {
        dict set sizing wwell [una::util::decimal $width]
        set met 1
        foreach name [una::kit::corners] {
            if {[dict get [una::predict::wells $sizing $root [una::predict::corner $name]] return_s] > $edge} {
                set met 0
                break
            }
        }
        if {$met} {
            break
        }
    }
    dict set sizing wait [expr {ceil([una::predict::wait $sizing $root] * 2e9) / 2.0}]
    return $sizing
}

# Dummy ratios as the sizing holds them: to the hundredth, and at most 0.95
proc una::size::ratios {kdn kdp} {
    return [lmap ratio [list $kdn $kdp] {expr {min(round($ratio * 100.0) / 100.0, 0.95)}}]
}

# The run folder of -verify, one for each process, so that the attempts of
# each topology can run side by side
proc una::size::folder {} {
    return [una::util::path build/size/[una::kit::get tag]/verify-[pid]]
}

# The smallest driver that reaches the sizing's edge into the gate loads and
# meets the skew row at every corner, or the largest one
proc una::size::driver {root sizing limits} {
    variable drivers
    set limit [dict get $limits edge_skew]
    set edge [expr {[dict get $sizing edge] * 1e-12}]
    foreach driver $drivers {
        dict set sizing driver $driver
        set met 1
        foreach name [una::kit::corners] {
            if {[score $limit [expr {1e12 * [una::predict::skew $sizing $root $name]}]] > 1.0
                    || [una::predict::driven $sizing $root $name] > $edge} {
                set met 0
                break
            }
        }
        if {$met} {
            break
        }
    }
    return $sizing
}

# Candidates predicted in full, best first, from those that meet the cheap
# rows in order of area until WANTED of them meet every row. When none meets
# the cheap rows, the candidates that miss least are predicted in full
# instead. Either way at most KEPT candidates are predicted in full. Returns
# found, whether the first meets every row, and the evaluated entries.
proc una::size::pick {root candidates limits edges {wanted 1}} {
    variable kept
    set evaluated {}
    # The dummies' fingers are known only once their ratios are solved, so
    # the main devices are held to the cell's rule here and the dummies
    # after the full prediction.
    set candidates [lmap candidate $candidates {
        if {[undrawable [lindex $candidate 2] {main_n main_p}] ne ""} continue
        set candidate
    }]
    set passing [lmap candidate $candidates {
        if {[badness [dict values [lindex $candidate 1]]] > 0.0} continue
        set candidate
    }]
    if {[llength $passing] == 0} {
        set passing [ranked $candidates 1]
    }
    set met 0
    foreach candidate [lrange $passing 0 [expr {$kept - 1}]] {
        lassign $candidate area score sizing
        lassign [complete $root $sizing $limits $edges] sizing figures
        if {[undrawable $sizing] ne ""} {
            continue
        }
        set scores [scores $figures $limits]
        lappend evaluated [list $area $scores $sizing $figures]
        if {[badness [dict values $scores]] == 0.0 && [incr met] >= $wanted} {
            break
        }
    }
    set evaluated [ranked $evaluated 1]
    set found [expr {[llength $evaluated] > 0 && [badness [dict values [lindex $evaluated 0 1]]] == 0.0}]
    return [dict create found $found evaluated $evaluated]
}

# The best candidates' neighbours: both widths scaled, predicted in full
proc una::size::around {root evaluated limits edges} {
    variable spread
    set result {}
    set seen [lmap entry $evaluated {geometry [lindex $entry 2]}]
    foreach entry [lrange $evaluated 0 3] {
        set base [lindex $entry 2]
        set finger [dict get $base finger]
        foreach factor $spread {
            set sizing $base
            foreach key {wn wp} {
                dict set sizing $key [expr {max(1, round([dict get $base $key] * $factor / $finger)) * $finger}]
            }
            if {[geometry $sizing] in $seen || [undrawable $sizing {main_n main_p}] ne ""} {
                continue
            }
            lappend seen [geometry $sizing]
            lassign [complete $root $sizing $limits $edges] sizing figures
            if {[undrawable $sizing] ne ""} {
                continue
            }
            set stages [expr {[dict get $sizing topology] eq "tswitch" ? 2 : 1}]
            set area [expr {$stages * ([dict get $sizing wn] * [dict get $sizing ln] + [dict get $sizing wp] * [dict get $sizing lp])}]
            lappend result [list $area [scores $figures $limits] $sizing $figures]
        }
    }
    return $result
}

# What sets a candidate apart before its dummies, driver and edge are solved
proc una::size::geometry {sizing} {
    return [lmap key {topology style ln lp wn wp finger} {dict get $sizing $key}]
}

# Entries ranked by how badly they miss the rows that at least one of them
# meets, then by how badly they miss the others, then by area. A row that no
# candidate meets, such as feedthrough where the routing alone breaks it,
# then does not push the choice towards candidates that fail rows that can
# be met.
proc una::size::ranked {entries index} {
    set meetable {}
    foreach entry $entries {
        dict for {name score} [lindex $entry $index] {
            if {$score <= 1.0 && $name ni $meetable} {
                lappend meetable $name
            }
        }
    }
    set keyed {}
    foreach entry $entries {
        set first {}
        set second {}
        dict for {name score} [lindex $entry $index] {
            if {$name in $meetable} {
                lappend first $score
            } else {
                lappend second $score
            }
        }
        lappend keyed [list [badness $first] [badness $second] [lindex $entry 0] $entry]
    }
    set sorted [lsort -real -index 2 $keyed]
    set sorted [lsort -real -index 1 $sorted]
    set sorted [lsort -real -index 0 $sorted]
    return [lmap item $sorted {lindex $item 3}]
}

# Which rows bind, the best candidate for each row, and the front of the
# rows that bind
proc una::size::infeasible {evaluated limits} {
    set kit [una::kit::current]
    set text "una::size: no sizing of kit [dict get $kit name] meets every row at every corner with its margin\n"
    set binding {}
    dict for {name limit} $limits {
        set least {}
        foreach entry $evaluated {
            lassign $entry area scores sizing figures
            if {$least eq "" || [dict get $scores $name] < [lindex $least 0]} {
                set least [list [dict get $scores $name] $sizing]
            }
        }
        if {[lindex $least 0] > 1.0} {
            lappend binding $name
        }
        append text [format "  best for %-11s %.2f of its bound: %s\n" $name [lindex $least 0] [brief [lindex $least 1]]]
    }
    append text "  rows that bind: [join $binding {, }]\n"
    append text [front $evaluated $limits [fronted $evaluated $limits $binding]]
    return [string trimright $text]
}

# The rows of the front: those that bind and those that trade with them.
# A row that one of the predicted candidates misses and another meets
# trades with the binding rows, as droop does with THD on SG13G2.
proc una::size::fronted {evaluated limits binding} {
    set rows $binding
    dict for {name limit} $limits {
        if {$name in $rows} {
            continue
        }
        set missed 0
        foreach entry $evaluated {
            if {[dict get [lindex $entry 1] $name] > 1.0} {
                set missed 1
            }
        }
        if {$missed} {
            lappend rows $name
        }
    }
    return $rows
}

proc una::size::brief {sizing} {
    set text [format "%s %s L %s/%s W %s/%s in %s um fingers, dummies %s/%s, driver %s um, edge %s ps" \
        [dict get $sizing topology] [dict get $sizing style] \
        [una::util::decimal [dict get $sizing ln]] [una::util::decimal [dict get $sizing lp]] \
        [una::util::decimal [dict get $sizing wn]] [una::util::decimal [dict get $sizing wp]] \
        [una::util::decimal [dict get $sizing finger]] \
        [una::util::decimal [dict get $sizing kdn]] [una::util::decimal [dict get $sizing kdp]] \
        [una::util::decimal [dict get $sizing driver]] [una::util::decimal [dict get $sizing edge]]]
    if {[dict exists $sizing wwell]} {
        append text [format ", well switches %s um, wait %s ns" \
            [una::util::decimal [dict get $sizing wwell]] [una::util::decimal [dict get $sizing wait]]]
    }
    return $text
}

# The worst figure of a row over the corners, and that corner
proc una::size::worst {figures limit name} {
    set worst {}
    dict for {corner values} $figures {
        set value [value $values $name $limit]
        set score [score $limit $value]
        if {$worst eq "" || $score > [lindex $worst 0]} {
            set worst [list $score $value $corner]
        }
    }
    return [lrange $worst 1 2]
}

# Candidates that no other one beats on every row of ROWS, by their worst
# share of the bound, as text with each row's worst figure and corner
proc una::size::front {evaluated limits rows} {
    if {[llength $rows] == 0} {
        return {}
    }
    set points {}
    set seen {}
    foreach entry $evaluated {
        lassign $entry area scores sizing figures
        if {$sizing in $seen} {
            continue
        }
        lappend seen $sizing
        lappend points [list [lmap name $rows {dict get $scores $name}] $sizing $figures]
    }
    set front {}
    foreach point $points {
        set mine [lindex $point 0]
        set beaten 0
        foreach other $points {
            set theirs [lindex $other 0]
            set better 0
            set worse 0
            foreach a $theirs b $mine {
                if {$a < $b} {
                    set better 1
                } elseif {$a > $b} {
                    set worse 1
                }
            }
            if {$better && !$worse} {
                set beaten 1
                break
            }
        }
        if {!$beaten} {
            lappend front $point
        }
    }
    set text "  front of [join $rows {, }] (worst figure and corner of each):\n"
    foreach point [lsort -real -index {0 0} $front] {
        lassign $point scores sizing figures
        set cells {}
        foreach name $rows {
            lassign [worst $figures [dict get $limits $name] $name] value corner
            lappend cells "$name [shown $value] at $corner"
        }
        append text "    [join $cells {, }]: [brief $sizing]\n"
    }
    return $text
}

# Sizing and prediction files, each written whole or not at all
proc una::size::write {sizing figures limits command found into edges verified} {
    set kit [una::kit::current]
    set tag [dict get $kit tag]
    set text "# generated by una::size ($command)\n"
    if {!$found && [string match "* -best*" $command]} {
        append text "# No sizing met every row with its margin, and this is the best compromise (-best).\n"
    } elseif {!$found} {
        append text "# It misses rows with their margins on its benches, as design/$tag/tgth.predict.md gives.\n"
    }
    if {$verified ne ""} {
        append text "# -verify held it to the generated benches on its schematic, as design/$tag/tgth.predict.md gives.\n"
    }
    set terms [una::wiring::terms]
    append text "# Its wiring terms came from [dict get $terms extraction] through design/[una::kit::get tag]/tgth.wiring.tcl.\n"
    append text "set sizing \{\n"
    set keys $una::predict::keys
    if {[dict get $sizing topology] eq "well"} {
        lappend keys {*}$una::predict::well
    }
    foreach key $keys {
        set value [dict get $sizing $key]
        if {$key ni {kit topology style}} {
            set value [una::util::decimal $value]
        }
        append text "    $key $value\n"
    }
    append text "\}\n"

    set folder [file join $into $tag]
    set report [report $sizing $figures $limits $command $found $edges $verified]
    set written [list [una::util::write [file join $folder tgth.size.tcl] $text] \
        [una::util::write [file join $folder tgth.predict.md] $report]]
    return $written
}

# The predictions file of a sizing: its figures at every corner, each row's
# worst share of its bound with the margin, and with -verify the simulated
# figures of every candidate held to its benches
proc una::size::report {sizing figures limits command found {edges {}} {verified {}}} {
    set kit [una::kit::current]
    set report "<!-- generated by una::size ($command) -->\n"
    append report "# Predicted figures of the [dict get $kit name] switch\n\n"
    append report "The sizing is [brief $sizing].\n"
    if {$found} {
        append report "It meets every row at every corner with its margin"
    } else {
        append report "No sizing met every row with its margin, and this is the best compromise"
    }
    if {$verified ne ""} {
        append report " on its benches"
    }
    append report ".\n\n"
    if {$edges ne ""} {
        append report [format "The gate edges searched were %s ps. The skew row bounds the edge at %.0f ps, since the driver's nMOS-to-pMOS strength ratio moves by %.0f %% at sf or fs, the THD row at %.0f ps, and the split fixtures are characterised up to %.0f ps.\n\n" \
            [join [dict get $edges edges] {, }] [dict get $edges skew_ps] [expr {100.0 * [dict get $edges change]}] \
            [dict get $edges thd_ps] [dict get $edges split_ps]]
    }
    append report [una::predict::report $sizing $figures] \n
    append report "| row | bound | margin | worst share of the bound |\n|---|---|---|---|\n"
    set scores [scores $figures $limits]
    dict for {name limit} $limits {
        append report [format "| %s | %s | %s | %.2f |\n" $name [una::util::decimal [dict get $limit max]] \
            [expr {[dict get $limit kind] eq "ratio" ? "x [dict get $limit margin]" : "[dict get $limit margin] dB"}] \
            [dict get $scores $name]]
    }
    if {$verified ne ""} {
        append report "\n## On the benches\n\n"
        if {[dict get $verified rounds] == 0} {
            append report "The committed sizing ran on its schematic with the finger table's series resistance and the strips' and wiring capacitance scaled to it, with its dummy ratios as drawn, clocked through the clock generator's schematic of its driver.\n"
        } elseif {![dict get $verified resize]} {
            append report "The committed geometry ran on its schematic with the finger table's series resistance and the strips' and wiring capacitance scaled to it, clocked through the clock generator's schematic of the driver that its skew bench chose, and its dummy ratios trimmed on simulated pedestal curves with that driver held.\n"
        } else {
            append report "Each candidate ran on its schematic with the finger table's series resistance and the strips' and wiring capacitance scaled to it, its dummy ratios trimmed on simulated pedestal curves and its driver sized again after each trim, clocked through the clock generator's schematic of its driver.\n"
        }
        set index 0
        foreach result [dict get $verified verified] {
            incr index
            append report "\n### Candidate $index\n\n[brief [dict get $result sizing]]"
            if {[dict get $result reason] ne ""} {
                append report ", dropped: [dict get $result reason]\n"
                continue
            }
            set met [expr {[badness [dict values [dict get $result scores]]] == 0.0}]
            append report ", which [expr {$met ? "meets" : "misses"}] the rows on its benches.\n\n"
            append report [verify::report $result $limits]
        }
    }
    return $report
}

# A figure to three places, or to the unit from 100 up
proc una::size::shown {value} {
    if {![string is double -strict $value]} {
        return $value
    }
    if {abs($value) >= 100} {
        return [format %.0f $value]
    }
    return [format %.3g $value]
}
