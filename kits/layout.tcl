# Layout procedures that the layout layer of every kit shares

namespace eval kit {}

proc kit::um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc kit::rect {layer x0 y0 x1 y1 {action paint}} {
    box values [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] \
        [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    $action $layer
}

# x centres of the source and drain strips of a device centred at x
proc kit::strips {l nf x} {
    set pitch [pitch $l]
    set first [expr {$x - $nf * $pitch / 2.0}]
    set centres {}
    for {set index 0} {$index <= $nf} {incr index} {
        lappend centres [expr {$first + $index * $pitch}]
    }
    return $centres
}

# metal1 to metal4, and metal3 to metal4
proc kit::stack14 {x y} {
    stack13 $x $y
    stack34 $x $y
}

# Port label on metal; the index sets the port order
proc kit::pin {name index layer x y} {
    box values [um [expr {$x - 0.05}]] [um [expr {$y - 0.05}]] [um [expr {$x + 0.05}]] [um [expr {$y + 0.05}]]
    label $name center $layer
    port make $index
}

# Runs a script with Magic in internal units, which via procedures and raw
# box values need, and restores the units after it
proc kit::internal {script} {
    set saved [units]
    units internal
    try {
        uplevel 1 $script
    } finally {
        units {*}$saved
    }
}

# A unit MIM capacitor of the given side from the kit's generator
# (kit::mim_draw), flattened into the edit cell with its MIM centred at
# (x, y). Returns the unit's extent and its MIM, each x0 y0 x1 y1 in um.
proc kit::mim {side x y} {
    variable count
    set parent [cellname list self]
    set name ${parent}_cap[incr count]

    load $name -silent
    internal {
        box values 0 0 0 0
        mim_draw $side
        select top cell
        lassign [box values] llx lly urx ury
        select clear
        select area mimcap
        lassign [select bbox] mx0 my0 mx1 my1
        select clear
    }
    if {($mx0 + $mx1) % 2 != 0 || ($my0 + $my1) % 2 != 0} {
        error "kit::mim: a $side um unit has no MIM centre on the internal grid"
    }

    # origin that puts the MIM's centre on (x, y)
    set xo [expr {[magic::u2i $x] - ($mx0 + $mx1) / 2}]
    set yo [expr {[magic::u2i $y] - ($my0 + $my1) / 2}]
    load $parent -silent
    internal {
        box values [expr {$xo + $llx}] [expr {$yo + $lly}] [expr {$xo + $llx}] [expr {$yo + $lly}]
        set instance [getcell $name]
        flatten -doinplace $instance
        select clear
    }

    set extent [list [expr {$xo + $llx}] [expr {$yo + $lly}] [expr {$xo + $urx}] [expr {$yo + $ury}]]
    set mim [list [expr {$xo + $mx0}] [expr {$yo + $my0}] [expr {$xo + $mx1}] [expr {$yo + $my1}]]
    return [dict create extent [lmap value $extent {magic::i2u $value}] mim [lmap value $mim {magic::i2u $value}]]
}
