# Kit table, read by una::kit
# The capacitor factors are cap_wcs and cap_bcs of the kit's cornerCAP.lib.
# The MIM device follows capacitors_mod.lib, with 1.5 fF/um2 of area and
# 0.04 fF/um of perimeter. The hold capacitor tgth_cap is active x active
# such units with ring rows of dummies round them.
# The wiring of the drawn switch is not here: una::wiring fits it per finger
# from the extraction into design/sg13g2/tgth.wiring.tcl.
# The IHP models take w and l in metres and need the kit's .spiceinit, which
# loads the PSP OSDI modules through $PDK_ROOT and $PDK.
# Our own layout rules (una::rule) read the GDS layers under rules. Device
# diffusion and taps are both Activ: pSD marks p+, and Activ without pSD is
# n+, so nplus is empty. pitch is the generator's Cont pitch along a ring
# (0.16 um at 0.34 um), the largest that counts as no gap. The guard-ring
# rule follows each ring's net up stack, each via with the metal above it
# from Via1 to TopMetal2, to a text on labels, where each text layer is
# paired with its metal. The centroid rule follows a unit's top plate from
# MIM through Vmim to TopMetal1, where out is labelled.
# The clock generator's stages (una::netlist::clkgen_devices) are shares
# of the sizing's driver in fingers of finger um; inverter 0.7 and ratio 1.7
# were chosen on the skew bench with the committed switch at every corner
# (tests/cases/study/clkgen.tcl; design review, Clock generator).
namespace eval una::kits::sg13g2 {
    variable table {
        name ihp-sg13g2
        tag sg13g2
        devices {
            sg13_lv_nmos {model sg13_lv_nmos type nmos}
            sg13_lv_pmos {model sg13_lv_pmos type pmos}
        }
        nmos sg13_lv_nmos
        pmos sg13_lv_pmos
        units u
        fingerparam ng
        strip {}
        model ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib
        sections {tt mos_tt ss mos_ss ff mos_ff sf mos_sf fs mos_fs}
        spiceinit ihp-sg13g2/libs.tech/ngspice/.spiceinit
        environment {PDK ihp-sg13g2}
        magicrc ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
        lengths {0.13 0.18 0.25 0.35 0.5}
        fingers {1 2 5 10}
        crossings {
            ss_cold {process ss vdd 1.08 temp -40}
            tt_cold {process tt vdd 1.2 temp -40}
            ff_hot_low {process ff vdd 1.08 temp 125}
        }
        short {lengths {0.13} fingers {5}}
        reference {nmos 12 pmos 12}
        hold 1e-12
        capacitor {nominal 1.0 wcs 1.1 bcs 0.9}
        mim {model cap_cmim area 1.5 growth 0 sidewall 0.04 active 4 ring 1}
        passives {
            res {
                nominal {lib ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ}
                wcs {lib ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs}
                bcs {lib ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_bcs}
            }
            cap {
                nominal {lib ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ}
                wcs {lib ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_wcs}
                bcs {lib ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_bcs}
            }
        }
        testbench {source 50 clock 10e6 edge 100e-12}
        clkgen {finger 1 input 0.5 pass 0.5 inverter 0.7 ratio 1.7}
        points 33
        lmin 0.13
        vdd 1.2
        margin 0.2
        rules {
            guard_ring {
                poly 5/0 diffusion 1/0 tap 1/0 nwell 31/0
                nplus {} pplus 14/0 contact 6/0 metal 8/0
                stack {19/0 10/0 29/0 30/0 49/0 50/0 66/0 67/0 125/0 126/0 133/0 134/0}
                labels {
                    8/25 8/0 10/25 10/0 30/25 30/0 50/25 50/0 67/25 67/0
                    126/25 126/0 134/25 134/0
                }
                pitch 0.34
            }
            centroid {mim 36/0 stack {129/0 126/0} labels {126/25 126/0}}
        }
    }
}

# Layout layer

source [file join [file dirname [file normalize [info script]]] layout.tcl]

namespace eval kit {
    # the kit's generator and layers for each device type that a cell names
    variable types {
        nfet {device sg13_lv_nmos diffusion ndiff contact ndiffc gate nmos}
        pfet {device sg13_lv_pmos diffusion pdiff contact pdiffc gate pmos}
    }

    # share of the contact length that a staggered strip keeps, and the
    # Metal1 minimum area (M1.d) that may raise it, in um^2
    variable share [expr {1.0 / 3.0}]
    variable metal1_area 0.09

    # two-finger probes by length, and each drawn device by its centre
    variable probes {}
    variable devices {}
    variable count 0

    # hold capacitor: plate metals, the generator's spacing between units,
    # the width of the out wiring (TM1.a) and of the bottom plate straps, and
    # the extra height of the lane that out leaves by, which keeps TopMetal1
    # 1.64 um (TM1.b) from the dummies' top plates on either side
    variable capacitor {
        bottom metal5 top metal6 gap_x 0.6 gap_y 0.6 bar 1.64 strap 2.0 lane 3.0
    }
}

# The generator draws every finger with a gate pad at each end and no vias
# on the strips, which the cell adds where its buses run.
proc kit::generate {type w l nf} {
    variable types
    set device [dict get $types $type device]
    box values 0 0 0 0
    set parameters [dict merge [sg13g2::${device}_defaults] \
        [dict create w $w l $l nf $nf guard 0 doports 0 conn_gates 0 gate_ring 0 \
            topc 1 botc 1 viasrc 0 viadrn 0 viagate 0]]
    sg13g2::${device}_draw $parameters
}

# Rectangles of a cell by layer, in um, read back from the cell as Magic
# saves it in the run folder. A file without magscale is in lambda.
proc kit::shapes {name} {
    save $name
    set channel [open [file join [pwd] $name.mag]]
    set text [read $channel]
    close $channel

    lassign [tech lambda] numerator denominator
    set scale [expr {[magic::i2u 1] * $denominator / double($numerator)}]
    set shapes {}
    set layer {}
    foreach line [split $text \n] {
        if {[regexp {^magscale (\d+) (\d+)$} $line -> up down]} {
            set scale [expr {$scale * $up / double($down)}]
        } elseif {[regexp {^<< (\S+) >>$} $line -> layer]} {
            continue
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x0 y0 x1 y1]} {
            dict lappend shapes $layer [lmap value [list $x0 $y0 $x1 $y1] {
                expr {$value * $scale}
            }]
        }
    }
    return $shapes
}

# One MIM unit of the given side, in the edit cell at the box, with no
# port labels of its own
proc kit::mim_draw {side} {
    sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] \
        [dict create w $side l $side doports 0]]
}

# A dummy unit's top plate brought out past its side of the array and down
# through TopVia1 onto a Metal5 tab of its own bottom plate, so that both lie
# on vss. The via sits 1 um out from the MIM, and the TopMetal1 tab ends
# 0.42 um past it (TV1.d), well clear of the 0.6 um to MIM (MIM.e). Magic's
# via5 is the cut with its 0.1 um Metal5 border, 0.62 um a side.
proc kit::tie {unit side} {
    lassign [dict get $unit mim] x0 y0 x1 y1
    lassign [dict get $unit extent] e0 f0 e1 f1
    set xc [expr {($x0 + $x1) / 2.0}]
    set yc [expr {($y0 + $y1) / 2.0}]
    set half 1.0
    switch -- $side {
        w {set edge $x0; set sign -1; set axis x; set extent $e0}
        e {set edge $x1; set sign 1; set axis x; set extent $e1}
        s {set edge $y0; set sign -1; set axis y; set extent $f0}
        n {set edge $y1; set sign 1; set axis y; set extent $f1}
        default {error "kit::tie: side is w, e, s or n, not \"$side\""}
    }
    set near [expr {$edge + $sign * 1.0}]
    set far [expr {$near + $sign * 0.42}]
    set tab [expr {$far + $sign * 0.42}]
    set pad [expr {$far + $sign * 0.1}]
    if {$axis eq "x"} {
        rect metal6 $xc [expr {$yc - $half}] $tab [expr {$yc + $half}]
        rect metal5 $extent [expr {$yc - $half}] $pad [expr {$yc + $half}]
        rect via5 [expr {$near - $sign * 0.1}] [expr {$yc - 0.31}] $pad [expr {$yc + 0.31}]
    } else {
        rect metal6 [expr {$xc - $half}] $yc [expr {$xc + $half}] $tab
        rect metal5 [expr {$xc - $half}] $extent [expr {$xc + $half}] $pad
        rect via5 [expr {$xc - 0.31}] [expr {$near - $sign * 0.1}] [expr {$xc + 0.31}] $pad
    }
}

# Bounds of the rectangles that share an x span, left to right
proc kit::columns {rectangles} {
    set columns {}
    foreach rectangle $rectangles {
        lassign $rectangle x0 - x1
        dict lappend columns [format "%.4f %.4f" $x0 $x1] $rectangle
    }
    return [lmap key [lsort -real -index 0 [dict keys $columns]] {
        bounds [dict get $columns $key]
    }]
}

proc kit::bounds {rectangles} {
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

# Rectangles that overlap or share an edge, as Magic splits metal1 around
# a contact into pieces that only touch it
proc kit::touches {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    set eps 1e-6
    return [expr {$ax1 >= $bx0 - $eps && $ax0 <= $bx1 + $eps && $ay1 >= $by0 - $eps && $ay0 <= $by1 + $eps}]
}

# What the generator drew, in um about its own origin: the bounds of the
# diffusion, each strip's contact and metal1 from left to right, each
# gate's centre, and the bounds of the gate pads and their metal1 on each side
proc kit::geometry {type shapes} {
    variable types
    dict with types $type {}
    foreach needed [list $diffusion $contact $gate polycont metal1] {
        if {![dict exists $shapes $needed]} {
            error "the $type generator drew no $needed"
        }
    }
    set area [bounds [concat [dict get $shapes $diffusion] [dict get $shapes $contact] \
        [dict get $shapes $gate]]]
    lassign $area - bottom - top

    # contacts and gates, joined where Magic split them
    set strips {}
    foreach bounds [columns [dict get $shapes $contact]] {
        set metal [lmap rectangle [dict get $shapes metal1] {
            if {![touches $rectangle $bounds]} continue
            set rectangle
        }]
        lappend strips [dict create contact $bounds metal1 [bounds [concat [list $bounds] $metal]]]
    }
    set gates [lmap bounds [columns [dict get $shapes $gate]] {
        lassign $bounds x0 - x1
        expr {($x0 + $x1) / 2.0}
    }]

    set pads {}
    foreach side {top bottom} {
        set contacts [lmap rectangle [dict get $shapes polycont] {
            lassign $rectangle - y0 - y1
            if {$side eq "top" ? $y0 < $top : $y1 > $bottom} continue
            set rectangle
        }]
        if {[llength $contacts] != [llength $gates]} {
            error "the $type generator drew [llength $contacts] gate pads at the $side for [llength $gates] gates"
        }
        set metal {}
        foreach rectangle [dict get $shapes metal1] {
            foreach pad $contacts {
                if {[touches $rectangle $pad]} {
                    lappend metal $rectangle
                    break
                }
            }
        }
        dict set pads $side [bounds [concat $contacts $metal]]
    }
    return [dict create area $area strips $strips gates $gates pads $pads]
}

# A two-finger device of length l, drawn once in a cell of its own and then
# thrown away, for the pitch, the diffusion's ends and the gate offset
proc kit::probe {l} {
    variable probes
    set key [format %.4f $l]
    if {[dict exists $probes $key]} {
        return [dict get $probes $key]
    }
    set parent [cellname list self]
    set name kit_probe_[string map {. p} $key]
    load $name -silent
    generate nfet 2 $l 2
    set geometry [geometry nfet [shapes $name]]
    load $parent -silent
    cellname delete $name
    file delete [file join [pwd] $name.mag]

    set strips [dict get $geometry strips]
    if {[llength $strips] != 3} {
        error "the generator drew [llength $strips] strips for two fingers"
    }
    set centres [lmap strip $strips {
        lassign [dict get $strip contact] x0 - x1
        expr {($x0 + $x1) / 2.0}
    }]
    lassign [dict get $geometry area] left - right
    set pitch [expr {[lindex $centres 1] - [lindex $centres 0]}]
    set probe [dict create pitch $pitch \
        ends [expr {$right - $left - 2 * $pitch}] \
        gate [expr {[lindex [dict get $geometry gates] 0] - [lindex $centres 0]}]]
    dict set probes $key $probe
    return $probe
}

proc kit::pitch {l} {
    return [dict get [probe $l] pitch]
}

# Width of a device's diffusion, fingers side by side
proc kit::width {l nf} {
    set probe [probe $l]
    return [expr {$nf * [dict get $probe pitch] + [dict get $probe ends]}]
}

proc kit::key {type x y} {
    return [format "%s %.4f %.4f" $type $x $y]
}

# A device of nf fingers drawn by the kit's generator and flattened into
# the edit cell with its diffusion centred at (x, y). Its geometry is kept
# in cell coordinates, and the strips must lie where kit::strips puts them.
proc kit::mos {type w l nf x y} {
    variable count
    variable devices
    set parent [cellname list self]
    set name ${parent}_dev[incr count]

    load $name -silent
    generate $type $w $l $nf
    set geometry [geometry $type [shapes $name]]
    internal {
        select top cell
        lassign [box values] llx lly
        select clear
    }

    # shift that puts the diffusion's centre on (x, y), on the internal grid
    lassign [dict get $geometry area] left bottom right top
    set dx [magic::i2u [expr {round(($x - ($left + $right) / 2.0) / [magic::i2u 1])}]]
    set dy [magic::i2u [expr {round(($y - ($bottom + $top) / 2.0) / [magic::i2u 1])}]]
    set geometry [move $geometry $dx $dy]

    set expected [strips $l $nf $x]
    set drawn [lmap strip [dict get $geometry strips] {
        lassign [dict get $strip contact] x0 - x1
        expr {($x0 + $x1) / 2.0}
    }]
    if {[llength $drawn] != [llength $expected]} {
        error "the generator drew [llength $drawn] strips for $nf fingers"
    }
    foreach at $drawn want $expected {
        if {abs($at - $want) > 0.006} {
            error "the generator drew a strip at x = $at um, where kit::strips puts it at $want um"
        }
    }
    dict set geometry size [list $w $l $nf]
    dict set devices [key $type $x $y] $geometry

    load $parent -silent
    internal {
        set xi [expr {round($dx / [magic::i2u 1]) + $llx}]
        set yi [expr {round($dy / [magic::i2u 1]) + $lly}]
        box values $xi $yi $xi $yi
        set instance [getcell $name]
        flatten -doinplace $instance
        select clear
    }
}

proc kit::move {geometry dx dy} {
    set shift [list $dx $dy $dx $dy]
    set moved [dict create]
    dict set moved area [lmap value [dict get $geometry area] offset $shift {expr {$value + $offset}}]
    dict set moved strips [lmap strip [dict get $geometry strips] {
        dict map {layer rectangle} $strip {
            lmap value $rectangle offset $shift {expr {$value + $offset}}
        }
    }]
    dict set moved gates [lmap gate [dict get $geometry gates] {expr {$gate + $dx}}]
    dict set moved pads [dict map {side rectangle} [dict get $geometry pads] {
        lmap value $rectangle offset $shift {expr {$value + $offset}}
    }]
    return $moved
}

proc kit::device {type w l nf x y} {
    variable devices
    set key [key $type $x $y]
    if {![dict exists $devices $key]} {
        error "no $type is drawn with its centre at ($x, $y)"
    }
    set geometry [dict get $devices $key]
    lassign [dict get $geometry size] drawn_w drawn_l drawn_nf
    if {$drawn_w != $w || $drawn_l != $l || $drawn_nf != $nf} {
        error "the $type at ($x, $y) is drawn $nf x $w / $l, not $drawn_nf x $drawn_w / $drawn_l"
    }
    return $geometry
}

# x centres of the gates
proc kit::gates {l nf x} {
    set first [expr {[lindex [strips $l $nf $x] 0] + [dict get [probe $l] gate]}]
    set pitch [pitch $l]
    set centres {}
    for {set index 0} {$index < $nf} {incr index} {
        lappend centres [expr {$first + $index * $pitch}]
    }
    return $centres
}

# Metal1 strap over the gate pads on one side, returning its centre line.
# Every finger has a pad at both ends. The strap runs from the pad row's
# inner edge outwards, tall enough for the metal1 that the kit's via1
# drawing puts around a via, so a clock column may land anywhere along it.
proc kit::strap {type w l nf x y side} {
    if {$side ni {top bottom}} {
        error "unknown strap side \"$side\""
    }
    set geometry [device $type $w $l $nf $x $y]
    lassign [dict get $geometry pads $side] x0 y0 x1 y1
    set height [expr {max($y1 - $y0, [via_metal1])}]
    if {$side eq "top"} {
        set y1 [expr {$y0 + $height}]
    } else {
        set y0 [expr {$y1 - $height}]
    }
    rect m1 $x0 $y0 $x1 $y1
    return [expr {($y0 + $y1) / 2.0}]
}

# Height of the metal1 that sg13g2::via1_draw puts around a via of the
# kit's size, read back from a cell of its own
proc kit::via_metal1 {} {
    variable via_metal1
    if {[info exists via_metal1]} {
        return $via_metal1
    }
    set parent [cellname list self]
    set name kit_probe_via1
    load $name -silent
    via 1 0 0
    lassign [bounds [dict get [shapes $name] metal1]] - y0 - y1
    load $parent -silent
    cellname delete $name
    file delete [file join [pwd] $name.mag]
    set via_metal1 [expr {$y1 - $y0}]
    return $via_metal1
}

# A via of the kit's size at a point, drawn by the kit with its metals
proc kit::via {level x y {direction horz}} {
    set half [expr {[dict get $sg13g2::ruleset via_size] / 2.0}]
    box values [um [expr {$x - $half}]] [um [expr {$y - $half}]] \
        [um [expr {$x + $half}]] [um [expr {$y + $half}]]
    internal {
        if {$level == 1} {
            sg13g2::via1_draw $direction
        } else {
            sg13g2::via${level}_draw
        }
    }
}

# Via from a strip to the metal2 bus between y0 and y1. The via fills the
# whole span, because a staggered strip's kept contact overlaps its bus by
# little more than the 0.2 um via, and the kit's metal1 around it stays
# within 0.05 um of the span, inside the strip.
proc kit::strip_via {x y0 y1} {
    set half [expr {[dict get $sg13g2::ruleset via_size] / 2.0}]
    box values [um [expr {$x - $half}]] [um $y0] [um [expr {$x + $half}]] [um $y1]
    internal {
        sg13g2::via1_draw vert
    }
}

# metal1 to metal3 at a point, and metal2 to metal3. The metal2 that the
# kit draws around via1 and via2 is widened along x to 0.5 um for the
# minimum area (M2.d) but kept at its own height, since a stack on the
# strap of a narrow dummy sits 0.25 um from the row's metal2 bus.
proc kit::stack13 {x y} {
    via 1 $x $y
    stack23 $x $y
}

proc kit::stack23 {x y} {
    set half [expr {[dict get $sg13g2::ruleset via_size] / 2.0 + 0.045}]
    rect m2 [expr {$x - 0.25}] [expr {$y - $half}] [expr {$x + 0.25}] [expr {$y + $half}]
    via 2 $x $y
}

# metal3 to metal4 on a metal3 pad of the minimum area (M3.d)
proc kit::stack34 {x y} {
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    via 3 $x $y
}

# Staggered strips of the device at (x, y): each strip keeps its contact and
# metal1 over a third of the contact length at the end that ends names, or
# more where its metal1 would fall under the minimum area, and the diffusion
# stays whole. Returns each strip's kept contact span, left to right.
proc kit::stagger {type w l nf x y ends} {
    variable types
    variable share
    variable metal1_area
    set geometry [device $type $w $l $nf $x $y]
    set strips [dict get $geometry strips]
    if {[llength $ends] != [llength $strips]} {
        error "kit::stagger: $nf fingers have [llength $strips] strips, and [llength $ends] ends were given"
    }
    set diffusion [dict get $types $type diffusion]
    set contact [dict get $types $type contact]
    set unit [magic::i2u 1]

    foreach end $ends {
        if {$end ni {top bottom}} {
            error "kit::stagger: a strip's end is top or bottom, not \"$end\""
        }
    }

    set spans {}
    foreach strip $strips end $ends {
        lassign [lmap value [dict get $strip contact] {expr {round($value / $unit)}}] cx0 c0 cx1 c1
        lassign [lmap value [dict get $strip metal1] {expr {round($value / $unit)}}] mx0 m0 mx1 m1

        set whole [expr {$c1 - $c0}]
        set kept [expr {round($whole * $share)}]
        set least [expr {int(ceil($metal1_area / (($mx1 - $mx0) * $unit * $unit) - 1e-9))}]
        set kept [expr {max($kept, $least - ($c0 - $m0) - ($m1 - $c1))}]
        if {$kept > $whole} {
            set needed [expr {double([format %.4f [expr {$kept * $unit}]])}]
            set length [expr {double([format %.4f [expr {$whole * $unit}]])}]
            error "kit::stagger: a staggered strip needs $needed um of contact, and a $w um finger has $length um"
        }
        if {$end eq "top"} {
            set k0 [expr {$c1 - $kept}]
            set k1 $c1
        } else {
            set k0 $c0
            set k1 [expr {$c0 + $kept}]
        }

        internal {
            box values $mx0 $m0 $mx1 $m1
            erase m1
            box values $cx0 $c0 $cx1 $c1
            erase $contact
            paint $diffusion
            box values $cx0 $k0 $cx1 $k1
            paint $contact
            box values $mx0 [expr {$k0 - ($c0 - $m0)}] $mx1 [expr {$k1 + ($m1 - $c1)}]
            paint m1
        }
        lappend spans [lmap value [list $k0 $k1] {
            expr {double([format %.4f [expr {$value * $unit}]])}
        }]
    }
    return $spans
}

# Guard ring on the centre line of the box x0 y0 x1 y1, p+ in the
# substrate or n+ in an n-well, contacted and in metal1 all round
proc kit::ring {kind x0 y0 x1 y1} {
    set width [expr {$x1 - $x0}]
    set height [expr {$y1 - $y0}]
    if {$kind eq "p"} {
        set types {plus_diff_type psd plus_contact_type psc sub_type psub}
    } else {
        set types {plus_diff_type nsd plus_contact_type nsc sub_type nwell}
    }
    set parameters [dict merge $sg13g2::ruleset $types {full_metal 1}]
    box position [um [expr {($x0 + $x1) / 2.0}]] [um [expr {($y0 + $y1) / 2.0}]]
    box size 0 0
    internal {
        sg13g2::guard_ring [expr {round($width * 200.0) / 200.0}] \
            [expr {round($height * 200.0) / 200.0}] $parameters
    }
    property FIXED_BBOX {}
}

