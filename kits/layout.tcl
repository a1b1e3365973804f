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
