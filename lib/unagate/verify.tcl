# una::size -verify: the short list held to the generated benches

namespace eval una::size::verify {
    # Bench of each row and the figure it reads. Every bench clocks the
    # candidate through its clock generator's schematic.
    variable benches {
        ron_peak ron
        settling settle
        pedestal pedestal
        thd thd
        droop droop
        feedthrough feedthrough
        edge_skew skew
        forward_bias bias
        window_overlap bias
    }

    # Rows of the gate whose pMOS well is switched, which the plan asks
    # before any such gate is built (design review, fourth review, U1 and
    # U3): no junction of the switched well or of its switches more than
    # 0.3 V forward, and no time when both well switches conduct
    variable wells {
        forward_bias {key forward_bias_v kind signed margin 1.0 max 0.3}
        window_overlap {key window_overlap_ns kind none margin 1.0 max 0}
    }

    # Corners simulated for each row: the ones where its prediction is
    # worst. The pedestal runs at every corner, since the trim solves the
    # dummy ratios over all of them, and so does THD, whose held samples
    # follow the pedestal curve, which the trim moves away from the
    # prediction.
    variable corners 2
    variable everywhere {pedestal thd skew bias}

    # Rounds of trim, driver and simulation, and the step of each dummy
    # ratio that gives the pedestal's slope
    variable rounds 2
    variable delta 0.1

    # Figures each bench must print
    variable required {
        ron {ron_peak_ohm}
        settle {settle_ns}
        pedestal {pedestal_points}
        thd {thd_samples}
        feedthrough {feedthrough_db}
        skew {edge_skew_ps phi_fall_ps phib_rise_ps}
        bias {forward_bias_v window_overlap_ns}
    }
}

# The rows of a candidate: the specification's LIMITS, and for a gate whose
# pMOS well is switched the well's own
proc una::size::verify::rows {sizing limits} {
    variable wells
    if {[dict get $sizing topology] eq "well"} {
        return [dict merge $limits $wells]
    }
    return $limits
}

# Every generated bench that -verify runs, or an error that names the first
# one missing
proc una::size::verify::decks {} {
    variable benches
    set tag [una::kit::get tag]
    foreach bench [lsort -unique [dict values $benches]] {
        # The well's benches are typed out for each candidate that needs them.
        if {$bench in $una::bench::welled} {
            continue
        }
        set deck tests/cases/$tag/$bench.sp
        if {![file isfile [una::util::path $deck]]} {
            error "una::size -verify: there is no generated bench $deck: run tclsh bin/una bench [una::kit::get name]"
        }
    }
}

# The candidates in ENTRIES ({area scores sizing figures}, best first) held
# to their benches until one meets every row, at most COUNT of them, each
# after ROUNDS of trim (by default the namespace's). Returns
# a dict: found, rounds, and the entry chosen and every one simulated as
# dicts of sizing, predicted, simulated, scores (simulated where a bench
# ran) and reason (why a candidate was dropped before its benches finished).
proc una::size::verify {root entries limits count folder {rounds {}} {resize 1}} {
    if {$rounds eq ""} {
        set rounds $verify::rounds
    }
    set verified {}
    foreach entry [lrange $entries 0 [expr {$count - 1}]] {
        lassign $entry area scores sizing figures
        set index [expr {[llength $verified] + 1}]
        puts "una::size -verify: candidate $index of [expr {min($count, [llength $entries])}]: [brief $sizing]"
        set rows [verify::rows $sizing $limits]
        set result [verify::candidate $root $sizing $rows [file join $folder candidate_$index] $rounds $resize]
        dict set result area $area
        lappend verified $result
        if {[dict get $result reason] eq ""} {
            puts [verify::report $result $limits]
        } else {
            puts "  dropped: [dict get $result reason]"
        }
        if {[dict get $result reason] eq "" && [badness [dict values [dict get $result scores]]] == 0.0} {
            return [dict create found 1 rounds $rounds resize $resize chosen $result verified $verified]
        }
    }
    # Every row of a simulated candidate is measured, so the compromise is
    # the one whose rows miss least in all, and the smaller on a tie.
    set usable [lmap result $verified {
        if {[dict get $result reason] ne ""} continue
        list [badness [dict values [dict get $result scores]]] [dict get $result area] $result
    }]
    if {[llength $usable] == 0} {
        error "una::size -verify: none of the [llength $verified] candidates could be simulated: [join [lmap result $verified {dict get $result reason}] {; }]"
    }
    set chosen [lindex [lsort -real -index 0 [lsort -real -index 1 $usable]] 0 2]
    return [dict create found 0 rounds $rounds resize $resize chosen $chosen verified $verified]
}

# One candidate: rounds of trim on simulated pedestal curves, each followed
# by the driver for the new gate loads unless RESIZE is 0, then every row on
# its benches
proc una::size::verify::candidate {root sizing limits folder rounds {resize 1}} {
    variable delta
    set all [una::kit::corners]
    for {set round 1} {$round <= $rounds} {incr round} {
        set kdn [dict get $sizing kdn]
        set kdp [dict get $sizing kdp]
        set stepN [step $kdn]
        set stepP [step $kdp]
        set jobs {}
        foreach {variant ratios} [list base [list $kdn $kdp] n [list [expr {$kdn + $stepN}] $kdp] \
                p [list $kdn [expr {$kdp + $stepP}]]] {
            lassign $ratios a b
            foreach corner $all {
                lappend jobs [list $variant $corner] [dict merge $sizing [dict create kdn $a kdp $b]] pedestal $corner
            }
        }
        if {[catch {simulate $jobs [file join $folder round_$round]} runs]} {
            return [dict create sizing $sizing predicted {} simulated {} scores {} reason "round $round: $runs"]
        }
        set curves {}
        dict for {key run} $runs {
            lassign $key variant corner
            dict set curves $variant $corner [dict get $run curve]
        }
        if {[catch {trim [dict get $curves base] [dict get $curves n] [dict get $curves p] \
                $kdn $kdp $stepN $stepP} ratios]} {
            return [dict create sizing $sizing predicted {} simulated {} scores {} reason "round $round: $ratios"]
        }
        lassign $ratios kdn kdp
        puts "  round $round: dummies [una::util::decimal $kdn]/[una::util::decimal $kdp] on simulated curves"
        dict set sizing kdn $kdn
        dict set sizing kdp $kdp
        if {$resize} {
            set sizing [una::size::driver $root $sizing $limits]
        }
    }

    # Every row at the corners where its prediction is worst
    set predicted [una::predict::figures $sizing $root]
    set jobs {}
    set keys {}
    foreach {row bench} [plan $predicted $limits] {
        foreach corner [dict get $row corners] {
            if {[list $bench $corner] in $keys} {
                continue
            }
            lappend keys [list $bench $corner]
            lappend jobs [list $bench $corner] $sizing $bench $corner
        }
    }
    if {[catch {simulate $jobs [file join $folder rows]} runs]} {
        return [dict create sizing $sizing predicted $predicted simulated {} scores {} reason $runs]
    }
    set simulated {}
    dict for {key run} $runs {
        lassign $key bench corner
        dict set simulated $corner [dict merge [expr {[dict exists $simulated $corner] ? [dict get $simulated $corner] : {}}] $run]
    }
    return [dict create sizing $sizing predicted $predicted simulated $simulated \
        scores [scores $predicted $simulated $limits] reason {}]
}

# The sizing with the smallest driver of una::size's list whose skew bench
# meets the skew row with its margin at every corner, or the largest, or
# with DRIVER when one is given, and with the gate edge that it gives at tt:
# the slower of phi's fall and phib's rise at the hold edge, over the three
# levels, to the ps
proc una::size::verify::clocked {root sizing limits folder {given {}}} {
    set limit [dict get $limits edge_skew]
    set corners [una::kit::corners]
    set drivers $una::size::drivers
    if {$given ne ""} {
        set drivers [list $given]
    }
    foreach driver $drivers {
        dict set sizing driver $driver
        set jobs {}
        foreach corner $corners {
            lappend jobs [list skew $corner] $sizing skew $corner
        }
        set runs [simulate $jobs [file join $folder driver_$driver]]
        set worst 0.0
        dict for {key run} $runs {
            set worst [expr {max($worst, [una::size::score $limit [dict get $run edge_skew]])}]
        }
        set tt [dict get $runs [list skew tt]]
        set edge [expr {round(max([dict get $tt edge_fall_ps], [dict get $tt edge_rise_ps]))}]
        puts [format "una::size -retrim: driver %s um: skew %.2f of its bound with the margin, edge %d ps at tt" \
            [una::util::decimal $driver] $worst $edge]
        dict set sizing edge $edge
        if {$worst <= 1.0} {
            break
        }
    }
    return $sizing
}

# The ratio step for the slope, downwards where upwards would leave the
# ratios' range
proc una::size::verify::step {ratio} {
    variable delta
    if {$ratio + $delta > 0.95} {
        return [expr {-$delta}]
    }
    return $delta
}

# Benches and corners of each row: a list of {corners LIST} and bench
proc una::size::verify::plan {predicted limits} {
    variable benches
    variable corners
    variable everywhere
    set plan {}
    dict for {name bench} $benches {
        if {![dict exists $limits $name]} {
            continue
        }
        if {$bench in $everywhere} {
            set chosen [una::kit::corners]
        } else {
            set limit [dict get $limits $name]
            set ranked {}
            dict for {corner values} $predicted {
                lappend ranked [list [una::size::score $limit [una::size::value $values $name $limit]] $corner]
            }
            set chosen [lmap item [lrange [lsort -real -decreasing -index 0 $ranked] 0 [expr {$corners - 1}]] {
                lindex $item 1
            }]
        }
        lappend plan [dict create corners $chosen] $bench
    }
    return $plan
}

# Worst score of each row over the corners simulated, and the skew row's
# over its predictions. A droop run refused for its first reading fails the
# row, since the figure cannot be read.
proc una::size::verify::scores {predicted simulated limits} {
    variable benches
    set result {}
    set expected [una::size::scores $predicted [dict filter $limits script {name limit} {
        expr {![dict exists $benches $name]}
    }]]
    dict for {name limit} $limits {
        set worst 0.0
        if {![dict exists $benches $name]} {
            dict set result $name [dict get $expected $name]
            continue
        }
        set found 0
        dict for {corner values} $simulated {
            if {![dict exists $values $name]} {
                continue
            }
            set found 1
            set value [dict get $values $name]
            if {$value eq "refused"} {
                set worst Inf
                continue
            }
            set worst [expr {max($worst, [una::size::score $limit $value])}]
        }
        if {!$found} {
            error "una::size -verify: no simulated figure for row $name"
        }
        dict set result $name $worst
    }
    return $result
}

# New dummy ratios from the pedestal curves at the ratios KDN and KDP (BASE)
# and with each ratio moved by its step (N and P), each a dict by corner of
# levels and values in mV. The pedestal is linear in the ratios, so the
# slopes give the terms of una::predict::minimax at each level.
proc una::size::verify::trim {base curvesN curvesP kdn kdp stepN stepP} {
    set terms {}
    dict for {corner curve} $base {
        foreach {level value} $curve {
            set slopes {}
            foreach {curves step side} [list $curvesN $stepN n $curvesP $stepP p] {
                if {![dict exists $curves $corner $level]} {
                    error "the trim has no $side-side point at [una::util::decimal $level] V at $corner"
                }
                set slope [expr {([dict get $curves $corner $level] - $value) / $step}]
                if {![string is double -strict $slope] || $slope == 0.0 || $slope != $slope
                        || abs($slope) == Inf} {
                    error "the trim refuses the $side-side slope [una::util::decimal $slope] mV at [una::util::decimal $level] V at $corner"
                }
                lappend slopes [expr {$slope * 1e-3}]
            }
            lassign $slopes slopeN slopeP
            set main [expr {$value * 1e-3 - $kdn * $slopeN - $kdp * $slopeP}]
            lappend terms [list $level $main $slopeN $slopeP]
        }
    }
    if {[llength $terms] == 0} {
        error "the trim has no pedestal point"
    }
    return [una::size::ratios {*}[una::predict::minimax $terms]]
}

# Runs JOBS (key, sizing, bench and corner, four to an entry) on their
# schematics under FOLDER. Returns a dict by key of the row's figures, and
# for the pedestal bench its curve as levels and values in mV.
proc una::size::verify::simulate {jobs folder} {
    variable required
    set tag [una::kit::get tag]
    set folder [una::util::path $folder]
    set cells {}
    set batch {}
    set droops {}
    set index 0
    foreach {key sizing bench corner} $jobs {
        set text "* schematic of a candidate of una::size -verify, [una::size::brief $sizing]\n"
        append text [una::size::verify::cells $sizing]
        if {![dict exists $cells $text]} {
            set file [file join $folder cells_[dict size $cells].spice]
            una::util::write $file $text
            dict set cells $text $file
        }
        incr index
        set job [list [deck $sizing $bench $folder] -corner $corner -cells [dict get $cells $text] \
            -name verify_${tag}_[file tail [file dirname $folder]]_[file tail $folder]_$index]
        if {$bench eq "droop"} {
            lappend droops $key $job
        } else {
            lappend job -require [dict get $required $bench]
            lappend batch $key [list $bench $corner $job]
        }
    }

    set result {}
    set runs [una::run::batch [lmap item [dict values $batch] {lindex $item 2}]]
    foreach key [dict keys $batch] item [dict values $batch] run $runs {
        lassign $item bench corner
        dict set result $key [figure $bench $corner $run]
    }

    # A droop run that is refused for its first reading ends in an error
    # after it has printed, so each runs alone.
    dict for {key job} $droops {
        set run [una::bench::droop $job]
        if {[dict get $run folder] eq ""} {
            dict set result $key [dict create droop refused]
        } else {
            set figures [dict get $run figures]
            dict set result $key [dict create droop [expr {max(abs([dict get $figures droop_up_mv]), abs([dict get $figures droop_down_mv]))}]]
        }
    }
    return $result
}

# The row's figure of one run, by the name of its row
proc una::size::verify::figure {bench corner run} {
    set figures [dict get $run figures]
    switch -- $bench {
        ron {return [dict create ron_peak [dict get $figures ron_peak_ohm]]}
        settle {return [dict create settling [dict get $figures settle_ns]]}
        feedthrough {return [dict create feedthrough [dict get $figures feedthrough_db]]}
        skew {
            return [dict create edge_skew [dict get $figures edge_skew_ps] \
                edge_fall_ps [dict get $figures phi_fall_ps] edge_rise_ps [dict get $figures phib_rise_ps]]
        }
        bias {
            return [dict create forward_bias [dict get $figures forward_bias_v] \
                window_overlap [dict get $figures window_overlap_ns]]
        }
        thd {return [dict create thd [dict get [una::bench::distortion [dict get $run folder]] thd_dbc]]}
        pedestal {
            set curve [una::proof::curve [dict get $run folder] pedestal_mv]
            set grid [una::predict::pedestal_grid {*}[una::kit::range $corner]]
            if {[dict size $curve] != [llength $grid]} {
                error "una::size -verify: the pedestal run at $corner gave [dict size $curve] points, not the [llength $grid] of its grid"
            }
            set worst 0.0
            foreach {level value} $curve {
                set worst [expr {max($worst, abs($value))}]
            }
            return [dict create pedestal $worst curve $curve]
        }
    }
    error "una::size -verify: no reading for bench $bench"
}

# The generated deck of BENCH for SIZING: the committed one of the kit for
# a gate with the plain gate's ports, and for a gate whose pMOS well is
# switched one typed out under FOLDER with the sizing's wait, which is all
# that its decks take from the sizing
proc una::size::verify::deck {sizing bench folder} {
    set tag [una::kit::get tag]
    if {[dict get $sizing topology] ne "well"} {
        return tests/cases/$tag/$bench.sp
    }
    set into [file join $folder decks_[string map {. _} [dict get $sizing wait]]]
    set path [file join $into $tag $bench.sp]
    if {![file isfile $path]} {
        una::bench tg -sizing [netlisted $sizing] -into $into -benches $bench
    }
    return $path
}

# A candidate's sizing with the keys that una::netlist takes
proc una::size::verify::netlisted {sizing} {
    return [dict filter $sizing script {key value} {
        expr {$key in $una::netlist::keys || $key in $una::netlist::optional || $key in $una::netlist::well}
    }]
}

# The tgth_switch of a sizing with the layout's terms scaled to it: the
# finger table's series resistance on each side of each device group, the
# strips' coupling and the wiring capacitance
proc una::size::verify::cells {sizing} {
    # The netlist writes no bulk-switched gate, but splits its fingers as it
    # splits a plain gate's.
    set split $sizing
    if {[dict get $sizing topology] eq "bulk"} {
        dict set split topology plain
    }
    set fingers [una::netlist::fingers $split]
    set nmos [una::kit::device [una::kit::get nmos]]
    set pmos [una::kit::device [una::kit::get pmos]]
    set series [series $sizing]
    set topology [dict get $sizing topology]
    set text "\n.subckt tgth_switch [dict get $una::netlist::ports $topology]\n"
    switch -- $topology {
        plain {
            append text [gate $fingers $series $nmos $pmos in out phi phib vss vdd {}]
            append text [una::netlist::dummies $fingers $nmos $pmos]
        }
        bulk {
            # The bodies follow in while the switch tracks and return to
            # their rails in hold, each through one finger.
            append text [gate $fingers $series $nmos $pmos in out phi phib nbody pbody {}]
            append text [una::netlist::instances $fingers dummy_n XMND $nmos out phib out nbody "nMOS dummies"]
            append text [una::netlist::instances $fingers dummy_p XMPD $pmos out phi out pbody "pMOS dummies"]
            set one [dict create main_n [dict merge [dict get $fingers main_n] {nf 1}] \
                main_p [dict merge [dict get $fingers main_p] {nf 1}]]
            append text [una::netlist::instances $one main_n XBNI $nmos in phi nbody vss "nMOS body to in"]
            append text [una::netlist::instances $one main_p XBNJ $pmos in phib nbody vdd "nMOS body to in"]
            append text [una::netlist::instances $one main_n XBNR $nmos nbody phib vss vss "nMOS body to vss"]
            append text [una::netlist::instances $one main_n XBPI $nmos in phi pbody vss "pMOS body to in"]
            append text [una::netlist::instances $one main_p XBPJ $pmos in phib pbody vdd "pMOS body to in"]
            append text [una::netlist::instances $one main_p XBPR $pmos pbody phi vdd vdd "pMOS body to vdd"]
        }
        well {
            # The main pMOS sits in the switched well, which the in switch
            # ties to in and the return switch to vdd; the pMOS dummies sit
            # in a well on vdd.
            append text [gate $fingers $series $nmos $pmos in out phi phib vss well {}]
            append text [una::netlist::dummies $fingers $nmos $pmos]
            append text [una::netlist::switches $sizing $nmos $pmos]
        }
        tswitch {
            # The out-side gate opens on phi and phib, the in-side gate and
            # the clamp on the same clocks delayed by two inverters, so that
            # the out side opens first.
            append text [delay $sizing phi phid]
            append text [delay $sizing phib phibd]
            append text [gate $fingers $series $nmos $pmos in mid phid phibd vss vdd first]
            append text [gate $fingers $series $nmos $pmos mid out phi phib vss vdd second]
            set one [dict create main_n [dict merge [dict get $fingers main_n] {nf 1}]]
            append text [una::netlist::instances $one main_n XMC $nmos mid phibd vss vss "clamp of the middle node"]
            append text [una::netlist::dummies $fingers $nmos $pmos]
        }
        default {
            error "una::size -verify: no schematic for topology \"[dict get $sizing topology]\""
        }
    }
    append text [una::wiring::capacitors $split 1]
    append text ".ends tgth_switch\n"

    # The candidate's own clock generator, whose driver the search sized
    append text [una::netlist::clkgen $sizing]
    return $text
}

# The finger table's series resistance of a pair in the sizing's style and
# finger width
proc una::size::verify::series {sizing} {
    set row [una::predict::finger [una::util::path char] [dict get $sizing style] [dict get $sizing finger]]
    return [dict get $row r_series_ohm]
}

# Main fingers of one gate from A to B, each device group through its
# series resistance on both sides
proc una::size::verify::gate {fingers series nmos pmos a b gateN gateP bodyN bodyP about} {
    set text {}
    foreach {group prefix model gate body name} [list \
            main_n XMN $nmos $gateN $bodyN "main nMOS" \
            main_p XMP $pmos $gateP $bodyP "main pMOS"] {
        if {$about ne ""} {
            append name " of the $about gate"
            append prefix [string index $about 0]
        }
        append text [group $fingers $series $group $prefix $model $a $b $gate $body $name]
    }
    return $text
}

# One group of fingers from A to B through the finger table's series
# resistance SERIES, that of a pair, which each finger carries on each side
proc una::size::verify::group {fingers series group prefix model a b gate body name} {
    set count [dict get $fingers $group nf]
    set resistance [format %.4g [expr {$series / $count}]]
    set side [string index $group end][string range $prefix 3 end]
    set text "* series resistance of the $name fingers\n"
    append text "RS${side}A $a ${a}_$side $resistance\nRS${side}B ${b}_$side $b $resistance\n"
    append text [una::netlist::instances $fingers $group $prefix $model ${a}_$side $gate ${b}_$side $body $name]
    return $text
}

# Two inverters from IN to OUT, the second as wide as the sizing's driver
proc una::size::verify::delay {sizing in out} {
    set nmos [una::kit::device [una::kit::get nmos]]
    set pmos [una::kit::device [una::kit::get pmos]]
    set lmin [una::kit::get lmin]
    set unit [lindex [una::kit::get fingers] 0]
    set driver [dict get $sizing driver]
    set text "* delay of $in, two inverters\n"
    append text "XD${in}N1 ${out}_1 $in vss vss [una::char::device $nmos $unit $lmin 1]\n"
    append text "XD${in}P1 ${out}_1 $in vdd vdd [una::char::device $pmos [expr {2 * $unit}] $lmin 1]\n"
    append text "XD${in}N2 $out ${out}_1 vss vss [una::char::device $nmos $driver $lmin 1]\n"
    append text "XD${in}P2 $out ${out}_1 vdd vdd [una::char::device $pmos [expr {2 * $driver}] $lmin 1]\n"
    return $text
}

# Predicted and simulated figures of a candidate on its benches, row by row at the
# corners simulated, for the predictions file
proc una::size::verify::report {result limits} {
    variable benches
    set predicted [dict get $result predicted]
    set simulated [dict get $result simulated]
    set limits [rows [dict get $result sizing] $limits]
    set text "| row | corner | predicted | simulated | bound | share of the bound with margin |\n|---|---|---|---|---|---|\n"
    dict for {name limit} $limits {
        if {![dict exists $benches $name]} {
            append text [format "| %s | every | %s | no bench | %s | %.2f |\n" $name \
                [una::size::shown [lindex [una::size::worst $predicted $limit $name] 0]] [una::util::decimal [dict get $limit max]] \
                [dict get $result scores $name]]
            continue
        }
        dict for {corner values} $simulated {
            if {![dict exists $values $name]} {
                continue
            }
            set value [dict get $values $name]
            if {$name eq "pedestal" || [dict exists $predicted $corner [dict get $limit key]]} {
                set guess [una::size::value [dict get $predicted $corner] $name $limit]
            } else {
                set guess "not predicted"
            }
            if {$name eq "pedestal"} {
                set guess [expr {abs($guess)}]
            }
            if {$value eq "refused"} {
                set share refused
            } else {
                set share [format %.2f [una::size::score $limit $value]]
            }
            append text "| $name | $corner | [una::size::shown $guess] | [una::size::shown $value] | [una::util::decimal [dict get $limit max]] | $share |\n"
        }
    }

    # The clock edges at tt, simulated beside predicted, which shows how far
    # the driver's model is off
    if {[dict exists $simulated tt edge_fall_ps]} {
        set sizing [dict get $result sizing]
        set root [una::util::path char]
        append text [format "\nAt tt the skew bench reads phi falling in %.1f ps and phib rising in %.1f ps (10 to 90 %%, the slower level), where the driver's model predicts %.1f ps; it reads %.1f ps of skew, where the model predicts %.1f ps.\n" \
            [dict get $simulated tt edge_fall_ps] [dict get $simulated tt edge_rise_ps] \
            [expr {1e12 * [una::predict::driven $sizing $root tt]}] \
            [dict get $simulated tt edge_skew] [expr {1e12 * [una::predict::skew $sizing $root tt]}]]
    }
    return $text
}
