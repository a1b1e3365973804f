# Kit table, read by una::kit
# The MIM device follows models_capacitors.spice, which grows each side by
# 0.15 um at nominal and has no sidewall term. The hold capacitor tgth_cap
# is active x active such units with ring rows of dummies round them. The
# capacitor factors are that array's at the MIM corners of the kit's models,
# where parameters_cap_high and _low move the area term by +0.23 and
# -0.22 fF/um2 and the growth by +0.095 and -0.095 um: 16 units of 5.44 um
# hold 2.23 x 5.685^2 and 1.78 x 5.495^2 fF each against 2.0 x 5.59^2. A
# passive corner loads the kit's parameter files after the process section,
# whose nominal values they replace. The kit's models take no drain and source areas of their own, so
# each finger is given half of a shared strip (strip um wide) on either
# side. The wiring of the drawn switch is not here: una::wiring fits it per
# finger from the extraction into design/sky130/tgth.wiring.tcl.
# The low-threshold devices are listed for studies only, and the block keeps
# the ones that nmos and pmos name. The models of pfet_01v8_lvt start at
# L 0.35 um, so that device is characterised from 0.35 um up.
# Our own layout rules (una::rule) read the GDS layers under rules. The
# guard-ring rule takes li1 as the first metal, since licon joins tap to it
# directly and metal1 lies above it through mcon; pitch is the generator's
# contact pitch along a ring (0.17 um licon at 0.34 um), the largest that
# counts as no gap. It follows each ring's net up stack, each via with the
# metal above it from mcon to met5, to a text on labels, where each label
# layer is paired with its metal. The centroid rule follows a unit's top
# plate from capm through its via3 to metal4, where out is labelled.
# The clock generator's stages (una::netlist::clkgen_devices) are shares
# of the sizing's driver in fingers of finger um; inverter 0.7 and ratio 2.5
# were chosen on the skew bench with the committed switch at every corner
# (tests/cases/study/clkgen.tcl; design review, Clock generator).
namespace eval una::kits::sky130 {
    variable table {
        name sky130
        tag sky130
        devices {
            nfet_01v8 {model sky130_fd_pr__nfet_01v8 type nmos}
            pfet_01v8 {model sky130_fd_pr__pfet_01v8 type pmos}
            nfet_01v8_lvt {model sky130_fd_pr__nfet_01v8_lvt type nmos}
            pfet_01v8_lvt {model sky130_fd_pr__pfet_01v8_lvt type pmos}
        }
        nmos nfet_01v8
        pmos pfet_01v8
        units {}
        fingerparam nf
        strip 0.29
        model sky130A/libs.tech/combined/sky130.lib.spice
        sections {tt tt ss ss ff ff sf sf fs fs}
        spiceinit {}
        environment {}
        magicrc sky130A/libs.tech/magic/sky130A.magicrc
        lengths {0.15 0.17 0.25 0.35 0.5}
        fingers {1 2 5 10}
        crossings {
            ss_cold {process ss vdd 1.62 temp -40}
            tt_cold {process tt vdd 1.8 temp -40}
            ff_hot_low {process ff vdd 1.62 temp 125}
        }
        short {lengths {0.17} fingers {5}}
        reference {nmos 50 pmos 100}
        hold 1e-12
        capacitor {nominal 1.0 high 1.153 low 0.860}
        mim {model sky130_fd_pr__cap_mim_m3_1 area 2.0 growth 0.15 sidewall 0 active 4 ring 1}
        passives {
            res {
                nominal {}
                high {include sky130A/libs.tech/combined/continuous/parameters_res_high.spice}
                low {include sky130A/libs.tech/combined/continuous/parameters_res_low.spice}
            }
            cap {
                nominal {}
                high {include sky130A/libs.tech/combined/continuous/parameters_cap_high.spice}
                low {include sky130A/libs.tech/combined/continuous/parameters_cap_low.spice}
            }
        }
        testbench {source 50 clock 10e6 edge 100e-12}
        clkgen {finger 2 input 0.5 pass 0.5 inverter 0.7 ratio 2.5}
        points 33
        lmin 0.15
        vdd 1.8
        margin 0.1
        rules {
            guard_ring {
                poly 66/20 diffusion 65/20 tap 65/44 nwell 64/20
                nplus 93/44 pplus 94/20 contact 66/44 metal 67/20
                stack {67/44 68/20 68/44 69/20 69/44 70/20 70/44 71/20 71/44 72/20}
                labels {67/5 67/20 68/5 68/20 69/5 69/20 70/5 70/20 71/5 71/20 72/5 72/20}
                pitch 0.34
            }
            centroid {mim 89/44 stack {70/44 71/20} labels {71/5 71/20}}
        }
    }
}

# Layout layer

source [file join [file dirname [file normalize [info script]]] layout.tcl]

namespace eval kit {
    # gate pad rows above the strip ends, from the generator
    variable pad {nfet {0.16 0.39} pfet {0.205 0.435}}
    variable strap_height 0.45
    variable count 0

    # hold capacitor: plate metals, the generator's spacing between units,
    # the width of the out wiring and of the bottom plate straps, and the
    # extra height of the lane that out leaves by
    variable capacitor {
        bottom m3 top m4 gap_x 1.2 gap_y 1.2 bar 1.0 strap 2.0 lane 1.0
    }

    # a strip's stack as the generator draws it, from the contact's ends
    # inside the diffusion, and the minimum areas of its layers
    variable stack {
        inset 0.06 contact_width 0.17 li_reach 0.08 m1_width 0.23 m1_reach 0.06
        li_area 0.0561 m1_area 0.083
    }
}

# Finger pitch of the generator, as read back from its devices at every L of
# the characterisation grid: 0.29 um of diffusion between gates, and never
# under 0.48 um.
proc kit::pitch {l} {
    return [expr {max($l + 0.29, 0.48)}]
}

# Width of a device's diffusion, fingers side by side
proc kit::width {l nf} {
    return [expr {$nf * [pitch $l] + 0.29}]
}

# A device of nf fingers drawn by the kit's generator and flattened into
# the edit cell with its centre at (x, y). The generator draws around the
# origin of a cell of its own, so it is placed as a subcell first.
proc kit::mos {type w l nf x y} {
    variable count
    set parent [cellname list self]
    set name ${parent}_dev[incr count]

    load $name -silent
    box values 0 0 0 0
    set parameters [dict merge [sky130::sky130_fd_pr__${type}_01v8_defaults] \
        [dict create w $w l $l nf $nf guard 0 full_metal 1 \
            viasrc 100 viadrn 100 viagate 100 topc 1 botc 1]]
    sky130::sky130_fd_pr__${type}_01v8_draw $parameters
    select top cell
    lassign [box values] llx lly
    select clear

    load $parent -silent
    set xi [expr {[magic::u2i $x] + $llx}]
    set yi [expr {[magic::u2i $y] + $lly}]
    box values $xi $yi $xi $yi
    set instance [getcell $name]
    flatten -doinplace $instance
    select clear
}

# x centres of the gates, even fingers have their pads at the bottom
proc kit::gates {l nf x} {
    set pitch [pitch $l]
    set first [expr {$x - ($nf - 1) * $pitch / 2.0}]
    set centres {}
    for {set index 0} {$index < $nf} {incr index} {
        lappend centres [expr {$first + $index * $pitch}]
    }
    return $centres
}

# Staggered strips of a device drawn by kit::mos at (x, y). Each strip keeps
# its contact, local interconnect, mcon and metal1 over one end only, given
# by ends (top or bottom, one word a strip), and the diffusion stays whole.
# The kept contact is a third of the whole, as in the finger pairs of
# una::fingers, or more where the local interconnect or metal1 would fall
# under its minimum area. Returns the kept contact span of each strip.
proc kit::stagger {type w l nf x y ends} {
    variable stack
    set strips [strips $l $nf $x]
    if {[llength $ends] != [llength $strips]} {
        error "kit::stagger: $nf fingers have [llength $strips] strips, and [llength $ends] ends were given"
    }
    dict with stack {}
    set diffusion [string index $type 0]diff
    set contact ${diffusion}c

    set c0 [expr {$y - $w / 2.0 + $inset}]
    set c1 [expr {$y + $w / 2.0 - $inset}]
    set whole [expr {$c1 - $c0}]
    set kept [expr {max($whole / 3.0, \
        $li_area / $contact_width - 2 * $li_reach, \
        $m1_area / $m1_width - 2 * $m1_reach)}]
    set kept [expr {ceil($kept * 200.0 - 1e-6) / 200.0}]
    if {$kept > $whole} {
        error "kit::stagger: a staggered strip needs $kept um of contact, and a $w um finger has $whole um"
    }

    set spans {}
    foreach centre $strips end $ends {
        if {$end eq "top"} {
            set k0 [expr {$c1 - $kept}]
            set k1 $c1
        } elseif {$end eq "bottom"} {
            set k0 $c0
            set k1 [expr {$c0 + $kept}]
        } else {
            error "kit::stagger: a strip's end is top or bottom, not \"$end\""
        }

        # whole stack away, diffusion back under the old contact
        set half [expr {$m1_width / 2.0 + 0.005}]
        foreach layer [list metal1 viali locali $contact] {
            rect $layer [expr {$centre - $half}] [expr {$y - $w / 2.0 - $li_reach}] \
                [expr {$centre + $half}] [expr {$y + $w / 2.0 + $li_reach}] erase
        }
        set half [expr {$contact_width / 2.0}]
        rect $diffusion [expr {$centre - $half}] $c0 [expr {$centre + $half}] $c1

        # kept part
        rect $contact [expr {$centre - $half}] $k0 [expr {$centre + $half}] $k1
        rect viali [expr {$centre - $half}] $k0 [expr {$centre + $half}] $k1
        rect locali [expr {$centre - $half}] [expr {$k0 - $li_reach}] \
            [expr {$centre + $half}] [expr {$k1 + $li_reach}]
        set half [expr {$m1_width / 2.0}]
        rect metal1 [expr {$centre - $half}] [expr {$k0 - $m1_reach}] \
            [expr {$centre + $half}] [expr {$k1 + $m1_reach}]
        lappend spans [list $k0 $k1]
    }
    return $spans
}

# Metal1 strap over the gate pads on one side, returning its centre line.
# Even fingers have their pads at the bottom and odd ones at the top, and a
# single finger has one at each end. The strap runs over every gate, so a
# clock column may land anywhere along it.
proc kit::strap {type w l nf x y side} {
    variable pad
    variable strap_height
    set gates [gates $l $nf $x]

    set low [expr {$w / 2.0 + [lindex [dict get $pad $type] 0]}]
    set high [expr {$low + $strap_height}]
    if {$side eq "bottom"} {
        lassign [list [expr {-$high}] [expr {-$low}]] low high
    }
    rect m1 [expr {[lindex $gates 0] - 0.145}] [expr {$y + $low}] \
        [expr {[lindex $gates end] + 0.145}] [expr {$y + $high}]
    return [expr {$y + ($low + $high) / 2.0}]
}

# Via from a strip to the metal2 bus between y0 and y1
proc kit::strip_via {x y0 y1} {
    rect m1 [expr {$x - 0.13}] [expr {$y0 - 0.1}] [expr {$x + 0.13}] [expr {$y1 + 0.1}]
    rect m2contact [expr {$x - 0.13}] [expr {$y0 + 0.05}] [expr {$x + 0.13}] [expr {$y1 - 0.05}]
}

# metal1 to metal3 at a point, and metal2 to metal3
proc kit::stack13 {x y} {
    rect m2contact [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    stack23 $x $y
}

proc kit::stack23 {x y} {
    rect m2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect m3contact [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc kit::stack34 {x y} {
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# One MIM unit of the given side, in the edit cell at the box. The
# generator brings each unit's bottom plate up to a metal4 strip at its
# right, beside the top plate.
proc kit::mim_draw {side} {
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge \
        [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [dict create w $side l $side]]
}

# A dummy unit's top plate joined to its own bottom plate strip, so that
# both lie on vss. The strip is always at the right, whatever the side.
proc kit::tie {unit side} {
    lassign [dict get $unit mim] x0 y0 x1 y1
    lassign [dict get $unit extent] - - right
    set quarter [expr {($y1 - $y0) / 4.0}]
    set middle [expr {($y0 + $y1) / 2.0}]
    rect m4 [expr {($x0 + $x1) / 2.0}] [expr {$middle - $quarter}] [expr {$right - 0.1}] [expr {$middle + $quarter}]
}

# Guard ring on the centre line of the box x0 y0 x1 y1, p+ in the
# substrate or n+ in an n-well. Only its top and bottom sides get metal1,
# because side contacts collide with them at the corners.
proc kit::ring {kind x0 y0 x1 y1} {
    set width [expr {$x1 - $x0}]
    set height [expr {$y1 - $y0}]
    if {$kind eq "p"} {
        set types {plus_diff_type psd plus_contact_type psc sub_type psub}
    } else {
        set types {plus_diff_type nsd plus_contact_type nsc sub_type nwell}
    }
    set parameters [dict merge $sky130::ruleset $types \
        {full_metal 1 viagt 100 viagb 100 viagl 0 viagr 0}]
    box position [um [expr {($x0 + $x1) / 2.0}]] [um [expr {($y0 + $y1) / 2.0}]]
    box size 0 0
    sky130::guard_ring [expr {round($width * 200.0) / 200.0}] \
        [expr {round($height * 200.0) / 200.0}] $parameters
    property FIXED_BBOX {}
}

