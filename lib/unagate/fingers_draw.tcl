# Finger pairs for una::fingers, drawn and extracted inside Magic

namespace eval una::fingers {
    # Magic layers of each kit's source and drain strips from the diffusion
    # contact up, as the kit's layout layer draws them for the switch, and
    # the body tap beside the pair.
    #
    # Resistance names what Magic's resistor network holds, as found by
    # reading it. On SKY130 it runs from the middle of each source contact
    # through the diffusion to the middle of the gate edge, but the drain
    # diffusion between the two gates is reduced across its width and adds
    # almost nothing. The SG13G2 tech gives diffusion no resistance at all.
    #
    # SG13G2 fingers have a gate pad at each end, so the straps join the two
    # gates, which are then labelled once.
    variable layers {
        sky130 {
            contact ndiffc
            strips {ndiffc locali viali metal1}
            tap {contact psc size {0.17 0.51} diffusion psd reach 0.12 metal locali cover {0 0.08}}
            gates separate
            resistance contacts+strips+source_diffusion
        }
        sg13g2 {
            contact ndiffc
            strips {ndiffc metal1}
            tap {contact psc size {0.16 0.5} diffusion psd reach 0.07 metal metal1 cover {0.05 0.05}}
            gates joined
            resistance contacts+strips
        }
    }

    # from the device's diffusion to the body tap
    variable tap_gap 1.0
}

# Draws one pair of fingers for each style and width in the run folder,
# saves it as .mag and GDS and extracts it, and returns each cell's name and
# contacted share of its strips
proc una::fingers::draw {kit styles widths length} {
    una::kit $kit
    set tag [una::kit::get tag]
    crashbackups stop

    set cells {}
    foreach style $styles {
        foreach width $widths {
            set name [cell_name $style $width]
            if {[cellname list exists $name] ne "0"} {
                error "a cell named $name is already loaded"
            }
            cellname create $name
            load $name
            units internal
            set share [pair $tag $style $width $length]
            save $name
            gds write $name.gds
            extract_pair $name
            lappend cells $name $share
        }
    }
    return $cells
}

proc una::fingers::cell_name {style width} {
    return pair_${style}_[string map {. p} [una::util::decimal $width]]
}

# The pair: a two-finger nMOS with its gate straps, drawn and staggered by
# the kit's layout layer as the switch draws its main devices, then labels
# and the body tap. Returns the share of each strip's length that is
# contacted.
proc una::fingers::pair {tag style width length} {
    variable layers
    set kit [dict get $layers $tag]
    if {$style ni {standard staggered}} {
        error "unknown finger style \"$style\""
    }
    if {[info commands ::kit::mos] eq ""} {
        namespace eval :: [list source [una::layout::layer $tag]]
    }
    kit::mos nfet $width $length 2 0 0
    foreach side {bottom top} {
        kit::strap nfet $width $length 2 0 0 $side
    }
    units internal

    set contact [dict get $kit contact]
    set columns [columns $kit [shapes]]
    if {[llength $columns] != 3} {
        error "the generator drew [llength $columns] source and drain strips for two fingers, not 3"
    }
    lassign [dict get [lindex $columns 0] $contact] - c0 - c1
    set whole [expr {$c1 - $c0}]
    if {$style eq "staggered"} {
        kit::stagger nfet $width $length 2 0 0 {top bottom top}
        units internal
        set columns [columns $kit [shapes]]
    }
    set shapes [shapes]
    lassign [dict get [lindex $columns 0] $contact] - c0 - c1
    set share [expr {double($c1 - $c0) / $whole}]

    # labels on the top layer of each strip, amid its contacted part
    set index 0
    foreach column $columns name {source1 drain source2} {
        set top [lindex [dict get $column layers] end]
        lassign [dict get $column $top] x0 y0 x1 y1
        lassign [dict get $column $contact] - c0 - c1
        pin $name [incr index] $top [expr {($x0 + $x1) / 2}] [expr {($c0 + $c1) / 2}]
    }

    # Gates are labelled on their poly just beyond the diffusion, and joined
    # gates only once, because Magic's extresist crashes on a net that holds
    # two port labels.
    set gates [lsort -integer -index 0 [dict get $shapes nmos]]
    if {[llength $gates] != 2} {
        error "the generator drew [llength $gates] gate areas for two fingers"
    }
    set names {gate1 gate2}
    if {[dict get $kit gates] eq "joined"} {
        set names gate
    }
    foreach gate $gates name $names {
        if {$name eq ""} {
            break
        }
        lassign $gate x0 y0 x1 y1
        pin $name [incr index] poly [expr {($x0 + $x1) / 2}] [expr {$y1 + 1}]
    }

    tap [dict get $kit tap] [lindex [bounds [dict get $shapes ndiff]] 0] [incr index]
    return $share
}

# Rectangles of the edit cell by layer, in internal units, read back from
# the cell as Magic saves it in the run folder
proc una::fingers::shapes {} {
    set name [cellname list self]
    save $name
    set text [una::util::contents [file join [pwd] $name.mag]]
    set shapes {}
    set layer {}
    set scaled 0
    foreach line [split $text \n] {
        if {[regexp {^magscale } $line]} {
            set scaled 1
        } elseif {[regexp {^<< (\S+) >>$} $line -> layer]} {
            continue
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x0 y0 x1 y1]} {
            dict lappend shapes $layer [list $x0 $y0 $x1 $y1]
        }
    }

    # Magic leaves magscale out where every coordinate is even, and the file
    # is then in lambda, not in the internal units read here.
    if {!$scaled} {
        error "Magic saved $name without a magscale line, so its coordinates are not in internal units"
    }
    foreach needed {nmos ndiff} {
        if {![dict exists $shapes $needed]} {
            error "the generator drew no $needed"
        }
    }
    return $shapes
}

proc una::fingers::bounds {rectangles} {
    lassign [lindex $rectangles 0] left bottom right top
    foreach rectangle $rectangles {
        lassign $rectangle x0 y0 x1 y1
        set left [expr {min($left, $x0)}]
        set bottom [expr {min($bottom, $y0)}]
        set right [expr {max($right, $x1)}]
        set top [expr {max($top, $y1)}]
    }
    return [list $left $bottom $right $top]
}

# Each source or drain strip, left to right, as the bounds of every strip
# layer over it. A layer belongs to a strip where it lies within half a pitch
# of the contact and beside the channel, which leaves out the gate pads.
proc una::fingers::columns {kit shapes} {
    set contact [dict get $kit contact]
    if {![dict exists $shapes $contact]} {
        error "the generator drew no $contact"
    }
    lassign [bounds [dict get $shapes nmos]] - bottom - top

    # contact areas, joined where Magic split them
    set spans {}
    foreach rectangle [dict get $shapes $contact] {
        lassign $rectangle x0 y0 x1 y1
        dict lappend spans "$x0 $x1" $rectangle
    }
    set centres [lsort -integer [lmap span [dict keys $spans] {
        expr {([lindex $span 0] + [lindex $span 1]) / 2}
    }]]
    set pitch [expr {[llength $centres] > 1 ? [lindex $centres 1] - [lindex $centres 0] : 0}]

    set columns {}
    foreach centre $centres {
        set column [dict create layers {}]
        foreach layer [dict get $kit strips] {
            set found {}
            foreach rectangle [expr {[dict exists $shapes $layer] ? [dict get $shapes $layer] : {}}] {
                lassign $rectangle x0 y0 x1 y1
                if {$x1 > $centre - $pitch / 2 && $x0 < $centre + $pitch / 2 && $y1 > $bottom && $y0 < $top} {
                    lappend found $rectangle
                }
            }
            if {[llength $found] == 0} {
                error "the strip at x = $centre has no $layer"
            }
            dict set column $layer [bounds $found]
            dict lappend column layers $layer
        }
        lappend columns $column
    }
    return $columns
}

# Substrate tap to the left of the device, labelled body
proc una::fingers::tap {tap left index} {
    variable tap_gap
    dict with tap {
        lassign $size width height
    }
    set unit [magic::i2u 1]
    set half_width [expr {round($width / $unit / 2)}]
    set half_height [expr {round($height / $unit / 2)}]
    set reach_units [expr {round($reach / $unit)}]
    set centre [expr {$left - round($tap_gap / $unit) - $reach_units - $half_width}]
    lassign [lmap value $cover {expr {round($value / $unit)}}] cover_x cover_y

    box values [expr {$centre - $half_width - $reach_units}] [expr {-$half_height - $reach_units}] \
        [expr {$centre + $half_width + $reach_units}] [expr {$half_height + $reach_units}]
    paint $diffusion
    box values [expr {$centre - $half_width}] [expr {-$half_height}] \
        [expr {$centre + $half_width}] $half_height
    paint $contact
    box values [expr {$centre - $half_width - $cover_x}] [expr {-$half_height - $cover_y}] \
        [expr {$centre + $half_width + $cover_x}] [expr {$half_height + $cover_y}]
    paint $metal
    pin body $index $metal $centre 0
}

proc una::fingers::pin {name index layer x y} {
    box values $x $y $x $y
    label $name c $layer
    port make $index
}

# Extraction with capacitance, then with Magic's resistor network on the
# source and drain nets, the only ones that carry current in the resistance
# bench
proc una::fingers::extract_pair {name} {
    select top cell
    extract do local
    extract all
    ext2spice format ngspice
    ext2spice cthresh 0
    ext2spice subcircuit top on
    ext2spice extresist off
    ext2spice -o $name.spice

    extresist threshold 0
    extresist tolerance 1e-6
    foreach net {drain source1 source2} {
        extresist include $net
    }
    extresist all
    ext2spice extresist on
    ext2spice -o ${name}_rc.spice
    ext2spice extresist off
    select clear
}
