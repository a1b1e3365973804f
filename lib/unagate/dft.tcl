package require math::fourier

namespace eval una::dft {
    variable shortest 64

    # Harmonic orders that count towards THD
    variable orders {2 3 4 5 6 7 8 9}

    # A fundamental under this share of the largest sample is rounding noise
    # rather than a tone, so it is refused instead of giving a THD figure.
    variable floor 1e-9
}

# Distortion figures of a coherent record of held samples
proc una::dft::analyse {samples bin} {
    variable shortest
    variable floor

    set count [llength $samples]
    if {$count < $shortest} {
        error "una::dft::analyse: $count samples, at least $shortest are needed"
    }
    set values {}
    set index 0
    foreach sample $samples {
        lappend values [una::util::number $sample "una::dft::analyse: sample $index"]
        incr index
    }
    set harmonics [bins $count $bin]
    set bin [whole $bin]

    # Mean-square power of each bin from 1 to N/2. Bin N/2 has no mirror
    # image, so it counts once.
    set spectrum [math::fourier::dft $values]
    set power {}
    for {set k 1} {2 * $k <= $count} {incr k} {
        lassign [lindex $spectrum $k] real imaginary
        set weight [expr {2 * $k == $count ? 1.0 : 2.0}]
        dict set power $k [expr {$weight * ($real * $real + $imaginary * $imaginary) / double($count * $count)}]
    }

    # Fundamental
    lassign [lindex $spectrum $bin] real imaginary
    set amplitude [expr {2.0 * hypot($real, $imaginary) / $count}]
    set largest 0.0
    foreach value $values {
        set largest [expr {max($largest, abs($value))}]
    }
    if {$amplitude <= $floor * $largest} {
        error "una::dft::analyse: no fundamental at bin $bin (amplitude [format %.3g $amplitude] V)"
    }
    set carrier [dict get $power $bin]

    # Harmonics
    set table {}
    set distortion 0.0
    set levels {}
    foreach pair $harmonics {
        lassign $pair order place
        set share [dict get $power $place]
        set distortion [expr {$distortion + $share}]
        set level [decibels $share $carrier "harmonic $order at bin $place"]
        dict set levels $order $level
        lappend table [list $order $place $level]
    }

    # Noise and distortion: every bin but DC and the fundamental
    set rest 0.0
    dict for {k share} $power {
        if {$k != $bin} {
            set rest [expr {$rest + $share}]
        }
    }

    return [dict create \
        thd_dbc [decibels $distortion $carrier "harmonics 2 to 9"] \
        hd2_dbc [dict get $levels 2] \
        hd3_dbc [dict get $levels 3] \
        sndr_db [expr {-[decibels $rest $carrier "noise and distortion"]}] \
        fundamental_v $amplitude \
        samples $count \
        harmonics $table]
}

# Folded bin of each harmonic, as a list of {order bin}. Every harmonic must
# land in a bin of its own, away from DC and the fundamental.
proc una::dft::bins {count bin} {
    variable orders
    set count [whole $count "record length"]
    set refusal "una::dft: fundamental bin \"$bin\" is not a coherent bin for $count samples"
    if {[catch {una::util::number $bin bin} number]} {
        error "$refusal: it is not a finite number"
    }
    if {$number != floor($number)} {
        error "$refusal: it must be a whole number"
    }
    if {$number <= 0 || 2 * $number >= $count} {
        error "$refusal: it must lie above 0 and below [una::util::decimal [expr {$count / 2.0}]]"
    }
    set bin [expr {entier($number)}]
    set factor [divisor $bin $count]
    if {$factor != 1} {
        error "$refusal: it shares the factor $factor with the record length"
    }

    set taken [dict create 0 DC $bin "the fundamental"]
    set result {}
    foreach order $orders {
        set place [expr {($order * $bin) % $count}]
        if {2 * $place > $count} {
            set place [expr {$count - $place}]
        }
        if {[dict exists $taken $place]} {
            error "una::dft: harmonic $order of bin $bin in $count samples folds onto bin $place, which already holds [dict get $taken $place]"
        }
        dict set taken $place "harmonic $order"
        lappend result [list $order $place]
    }
    return $result
}

# COUNT samples of a sine of BIN cycles in the record, with harmonics given as
# triples of order, level in dBc and phase in radians
proc una::dft::tone {count bin amplitude {harmonics {}}} {
    set count [whole $count "record length"]
    if {$count < 1} {
        error "una::dft::tone: record length $count must be at least 1"
    }
    set bin [una::util::number $bin "una::dft::tone: bin"]
    set amplitude [una::util::number $amplitude "una::dft::tone: amplitude"]
    if {[llength $harmonics] % 3 != 0} {
        error "una::dft::tone: harmonics \"$harmonics\" are not triples of order, dBc and phase"
    }
    set terms {}
    foreach {order level phase} $harmonics {
        set order [una::util::number $order "una::dft::tone: harmonic order"]
        set level [una::util::number $level "una::dft::tone: harmonic $order level"]
        set phase [una::util::number $phase "una::dft::tone: harmonic $order phase"]
        lappend terms $order [expr {$amplitude * 10.0 ** ($level / 20.0)}] $phase
    }

    set step [expr {2.0 * acos(-1.0) * $bin / $count}]
    set samples {}
    for {set index 0} {$index < $count} {incr index} {
        set value [expr {$amplitude * sin($step * $index)}]
        foreach {order size phase} $terms {
            set value [expr {$value + $size * sin($order * $step * $index + $phase)}]
        }
        lappend samples $value
    }
    return $samples
}

# Helpers
proc una::dft::whole {value {what "fundamental bin"}} {
    set number [una::util::number $value "una::dft: $what"]
    if {$number != floor($number)} {
        error "una::dft: $what $value is not a whole number"
    }
    return [expr {entier($number)}]
}

proc una::dft::divisor {a b} {
    while {$b != 0} {
        lassign [list $b [expr {$a % $b}]] a b
    }
    return $a
}

proc una::dft::decibels {power reference what} {
    if {$power <= 0.0} {
        error "una::dft::analyse: the power of $what is exactly zero, so it has no level in dB"
    }
    return [expr {10.0 * log10($power / $reference)}]
}
