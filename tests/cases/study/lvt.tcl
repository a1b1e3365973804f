#!/usr/bin/env tclsh
# Predicted plain gates of the SKY130 low-threshold devices against the locked limits
set root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
lappend auto_path [file join $root lib]
package require unagate

namespace eval lvt {
    # Device pairs and their L in um. pfet_01v8_lvt has no model under
    # 0.35 um, and the others take the short grid's L. The mixed pair, run
    # only when asked for, puts the standard pMOS at 0.25 um, where it leaks
    # far less at ff_hot than at 0.17 um, as in the committed sizing.
    variable pairs {
        lvt {nmos nfet_01v8_lvt pmos pfet_01v8_lvt ln 0.17 lp 0.35}
        standard {nmos nfet_01v8 pmos pfet_01v8 ln 0.17 lp 0.17}
        mixed {nmos nfet_01v8_lvt pmos pfet_01v8 ln 0.17 lp 0.25}
    }
    variable finger 5
    variable style staggered

    # Widths as factors of the kit's reference widths, a step of sqrt 2
    # apart (nMOS 12.5 to 200 um, pMOS 25 to 400 um before rounding to
    # whole fingers)
    variable factors {0.25 0.354 0.5 0.707 1.0 1.41 2.0 2.83 4.0}

    # The committed kit's own pair, set once the kit is read
    variable own {}
}

# Points the current kit's nmos and pmos at the devices of one pair. The
# committed kit table is left as it is.
proc lvt::use {pair} {
    variable pairs
    dict with pairs $pair {}
    dict set ::una::kit::state nmos $nmos
    dict set ::una::kit::state pmos $pmos
}

# The clock driver is read from the kit's pair at its shortest L in one
# finger, both for the skew and for the gate edges that una::size tries. It
# stays a standard device whatever the switch is made of, and
# pfet_01v8_lvt has no model at that L, so these reads go to the committed
# pair. The study's switches are in 5 um fingers and never read there.
proc lvt::driver_tables {} {
    if {[info commands ::una::predict::pair_table] ne ""} {
        return
    }
    rename ::una::predict::table ::una::predict::pair_table
    proc ::una::predict::table {root device corner length width} {
        set kit [una::kit::current]
        if {abs($length - [dict get $kit lmin]) < 1e-9
                && abs($width - [lindex [dict get $kit fingers] 0]) < 1e-9} {
            set device [dict get $::lvt::own [dict get $kit devices $device type]]
        }
        return [pair_table $root $device $corner $length $width]
    }
}

# Widths on the ladder, in whole fingers
proc lvt::widths {type} {
    variable factors
    variable finger
    set reference [dict get [una::kit::get reference] $type]
    return [lmap factor $factors {
        expr {round($reference * $factor / $finger) * $finger}
    }]
}

# The same limits with no margin
proc lvt::bare {limits} {
    return [dict map {name limit} $limits {
        dict set limit margin [expr {[dict get $limit kind] eq "ratio" ? 1.0 : 0.0}]
    }]
}

# Worst share of a row's bound over the corners, its figure and corner
proc lvt::worst {figures limit name} {
    set worst {}
    dict for {corner values} $figures {
        if {$name eq "pedestal"} {
            set value [dict get $values pedestal worst_mv]
        } else {
            set value [dict get $values [dict get $limit key]]
        }
        set score [una::size::score $limit $value]
        if {$worst eq "" || $score > [lindex $worst 0]} {
            set worst [list $score $value $corner]
        }
    }
    return $worst
}

# A candidate of one pair with its dummy ratios, driver and gate edge
# solved as una::size does, and its worst row with and without the margins
proc lvt::candidate {root pair wn wp limits edges} {
    variable pairs
    variable finger
    variable style
    set sizing [una::predict::check [dict create kit [una::kit::get name] topology plain style $style \
        ln [dict get $pairs $pair ln] lp [dict get $pairs $pair lp] wn $wn wp $wp finger $finger \
        kdn 0.5 kdp 0.5 driver 8 edge [lindex $edges 0]]]
    lassign [una::size::complete $root $sizing $limits $edges] sizing figures
    set rows {}
    set scores {}
    set plain {}
    set loose [bare $limits]
    dict for {name limit} $limits {
        set row [worst $figures $limit $name]
        dict set rows $name $row
        dict set scores $name [lindex $row 0]
        dict set plain $name [lindex [worst $figures [dict get $loose $name] $name] 0]
    }
    return [dict create sizing $sizing rows $rows scores $scores bare $plain \
        drawn [expr {[una::size::undrawable $sizing] eq ""}]]
}

proc lvt::largest {scores} {
    return [tcl::mathfunc::max {*}[dict values $scores]]
}

# Table cells
proc lvt::figure {value} {
    return [format [expr {abs($value) < 100.0 ? "%.3g" : "%.0f"}] $value]
}

proc lvt::cell {rows name format} {
    lassign [dict get $rows $name] score value corner
    if {$format eq ""} {
        return "[figure $value] $corner"
    }
    return "[format $format $value] $corner"
}

proc lvt::table {results} {
    set text "| W n/p (um) | dummies n/p | driver (um), edge (ps) | Ron peak (ohm) | settling (ns) | pedestal (mV) | THD (dBc) | droop (mV) | feedthrough (dB) | skew (ps) | worst share with margins | meets with / without margins | drawn |\n"
    append text "|---|---|---|---|---|---|---|---|---|---|---|---|---|\n"
    foreach result $results {
        set sizing [dict get $result sizing]
        set rows [dict get $result rows]
        set cells [list "[una::util::decimal [dict get $sizing wn]] / [una::util::decimal [dict get $sizing wp]]" \
            "[una::util::decimal [dict get $sizing kdn]] / [una::util::decimal [dict get $sizing kdp]]" \
            "[una::util::decimal [dict get $sizing driver]], [una::util::decimal [dict get $sizing edge]]"]
        foreach {name format} {ron_peak %.0f settling %.1f pedestal %+.2f thd %.1f droop {} feedthrough %.1f edge_skew %.1f} {
            lappend cells [cell $rows $name $format]
        }
        set worst [largest [dict get $result scores]]
        set name [lindex [lsort -real -decreasing -stride 2 -index 1 [dict get $result scores]] 0]
        lappend cells "[format %.2f $worst] ($name)"
        lappend cells "[expr {$worst <= 1.0 ? "yes" : "no"}] / [expr {[largest [dict get $result bare]] <= 1.0 ? "yes" : "no"}]"
        lappend cells [expr {[dict get $result drawn] ? "yes" : "no"}]
        append text "| [join $cells { | }] |\n"
    }
    return $text
}

# Worst share with the margins over the grid, nMOS width down, pMOS across
proc lvt::matrix {results widthsN widthsP} {
    set text "| W n \\ p (um) | [join $widthsP { | }] |\n"
    append text "|---|[string repeat ---| [llength $widthsP]]\n"
    foreach wn $widthsN {
        set cells [list $wn]
        foreach wp $widthsP {
            foreach result $results {
                set sizing [dict get $result sizing]
                if {[dict get $sizing wn] == $wn && [dict get $sizing wp] == $wp} {
                    lappend cells [figure [largest [dict get $result scores]]]
                }
            }
        }
        append text "| [join $cells { | }] |\n"
    }
    return $text
}

# Rows that no candidate meets, by the scores under KEY
proc lvt::binding {results key} {
    set rows {}
    foreach name [dict keys [dict get [lindex $results 0] $key]] {
        set least [tcl::mathfunc::min {*}[lmap result $results {dict get $result $key $name}]]
        if {$least > 1.0} {
            lappend rows "$name ([format %.2g $least])"
        }
    }
    return $rows
}

proc lvt::main {arguments} {
    variable pairs
    variable own
    variable finger
    variable style
    set options [una::util::options lvt $arguments {-pairs {lvt standard} -root char -verify 0}]
    una::kit sky130
    set own [dict create nmos [una::kit::get nmos] pmos [una::kit::get pmos]]
    driver_tables
    set root [una::util::path [dict get $options -root]]

    set problem [una::size::problem [dict create -vdd [una::util::decimal [una::kit::get vdd]] \
        -ch [una::util::decimal [una::kit::get hold]] -fclk 10meg -range [una::kit::range tt] -thd -60]]
    set limits [una::size::limits $problem]
    set edges [dict get [una::size::edges $root $limits] edges]
    set widthsN [widths nmos]
    set widthsP [widths pmos]
    set ladder [lmap wn $widthsN wp $widthsP {list $wn $wp}]
    puts ""

    foreach pair [dict get $options -pairs] {
        if {![dict exists $pairs $pair]} {
            error "unknown pair \"$pair\": known pairs are [join [dict keys $pairs] {, }]"
        }
    }

    set summary {}
    foreach pair [dict get $options -pairs] {
        use $pair
        dict with pairs $pair {}
        set began [clock milliseconds]
        set results {}
        foreach wn $widthsN {
            foreach wp $widthsP {
                lappend results [candidate $root $pair $wn $wp $limits $edges]
            }
        }
        set seconds [expr {([clock milliseconds] - $began) / 1000.0}]

        # Ladder, and the best of the grid where it lies off the ladder
        set ranked [lsort -command {apply {{a b} {
            set x [lvt::largest [dict get $a scores]]
            set y [lvt::largest [dict get $b scores]]
            expr {$x < $y ? -1 : $x > $y ? 1 : 0}
        }}} $results]
        set best [lindex $ranked 0]
        set shown {}
        foreach result $results {
            set sizing [dict get $result sizing]
            foreach step $ladder {
                if {[dict get $sizing wn] == [lindex $step 0] && [dict get $sizing wp] == [lindex $step 1]} {
                    lappend shown $result
                }
            }
        }
        if {$best ni $shown} {
            lappend shown $best
        }
        set met [llength [lmap result $results {
            if {[largest [dict get $result scores]] > 1.0} continue
            set result
        }]]
        set loose [llength [lmap result $results {
            if {[largest [dict get $result bare]] > 1.0} continue
            set result
        }]]

        puts "## $nmos (L $ln um) with $pmos (L $lp um)\n"
        puts "Plain gates in $style $finger um fingers, with the dummy ratios, driver and gate edge that una::size::complete gives each. Every figure is the worst corner's, and the share is that of the worst row against its bound with the margins (x 1.25, or 6 dB). The rows are the ladder, with the pMOS about twice the nMOS, and the best of the grid. [llength $results] candidates took [format %.0f $seconds] s.\n"
        puts [table $shown]
        puts "Worst share of the bound with the margins over the grid:\n"
        puts [matrix $results $widthsN $widthsP]
        set bindingMargins [binding $results scores]
        set bindingBare [binding $results bare]
        puts "$met of [llength $results] candidates meet every row with the margins and $loose without. Rows that no candidate meets with the margins, with the least share: [expr {[llength $bindingMargins] ? [join $bindingMargins {, }] : "none"}]. Without: [expr {[llength $bindingBare] ? [join $bindingBare {, }] : "none"}]. The best is [una::size::brief [dict get $best sizing]].\n"
        dict set summary $pair [list $met $loose [llength $results] $bindingMargins $bindingBare]

        # The best of the grid on its benches, as una::size -verify runs them
        if {[dict get $options -verify]} {
            set entry [list 0.0 [dict get $best scores] [dict get $best sizing] {}]
            set verified [una::size::verify $root [list $entry] $limits 1 [una::util::path build/study/lvt/$pair]]
            set result [lindex [dict get $verified verified] 0]
            puts "On its benches (una::size::verify): [una::size::brief [dict get $result sizing]], which [expr {[dict get $verified found] ? "meets" : "misses"}] the rows with the margins.\n"
            if {[dict get $result reason] ne ""} {
                puts "It was dropped: [dict get $result reason]\n"
            } else {
                puts [una::size::verify::report $result $limits]
            }
        }
    }

    puts "## Summary\n"
    foreach {pair values} $summary {
        lassign $values met loose count bindingMargins bindingBare
        puts "- $pair: $met of $count meet every row with the margins and $loose without. Rows that bind with the margins: [expr {[llength $bindingMargins] ? [join $bindingMargins {, }] : "none"}]."
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    try {
        lvt::main $argv
    } on error {message} {
        puts stderr "lvt: $message"
        exit 1
    }
}
