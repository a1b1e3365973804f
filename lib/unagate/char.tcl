namespace eval una::char {
    variable deck benches/char/device.sp

    # Gate edges of the split fixtures in ps, in the deck's order
    variable slews {50 100 200}

    # Forced drain-source voltage, the weaker sweep's drop in gate drive as a
    # share of VDD, and the testbench's source resistance
    variable vds 0.001
    variable weak 0.1
    variable source 50

    # Largest off current per um of finger width into a held terminal at the
    # first point of the range, where both terminals sit at the bottom of the
    # range and no channel current flows (A/um). What flows there is the
    # junction's reverse current and gmin's: the committed tables of both kits
    # hold at most 0.13 nA/um (SG13G2 pMOS at ff_hot). A DC point that did not
    # converge put 164 to 240 nA/um there.
    variable ioff_bound 1e-8

    # Junction tables: the deck, the step of reverse bias (V) and the ac
    # frequency (Hz)
    variable junction_deck benches/char/junction.sp
    variable junction_step 0.05
    variable junction_frequency 1e6

    # Columns of a table, after vin
    variable columns {
        gds_pos gds_neg gds_weak_pos gds_weak_neg cgg_on cgg_off cov qch ioff_lo ioff_hi
        qfar_50ps qnear_50ps qfar_100ps qnear_100ps qfar_200ps qnear_200ps
        qfar2x_50ps qfar2x_100ps qfar2x_200ps cout_off cout_on ileak_on
    }
}

proc una::char {args} {
    lassign [char::flag -short $args] short rest
    set options [una::util::options una::char $rest {-dev {} -L {} -corners {} -w {} -into char}]
    foreach option {-dev -L -corners} {
        if {[dict get $options $option] eq ""} {
            error "una::char: option $option is missing"
        }
    }
    set device [dict get $options -dev]
    una::kit::device $device
    set length [char::length [dict get $options -L]]
    set corners [char::corners [dict get $options -corners]]
    set widths [char::widths una::char $short [dict get $options -w]]
    set into [una::util::path [dict get $options -into]]
    return [char::run [list [char::plan $device $length $corners $widths $into]]]
}

# Both devices over the kit's whole grid, or its short one, at every corner
# of the specification
proc una::char::grid {args} {
    set kit [una::kit::current]
    lassign [flag -short $args] short rest
    set options [una::util::options una::char::grid $rest {-into char}]
    set into [una::util::path [dict get $options -into]]
    if {$short} {
        set lengths [dict get $kit short lengths]
        set widths [dict get $kit short fingers]
    } else {
        set lengths [dict get $kit lengths]
        set widths [dict get $kit fingers]
    }
    set corners [dict values [dict get $kit corners]]
    set plans {}
    foreach length $lengths {
        foreach device [list [dict get $kit nmos] [dict get $kit pmos]] {
            lappend plans [plan $device $length $corners $widths $into]
        }
    }
    return [run $plans]
}

# Runs and table paths for one device and L
proc una::char::plan {device length corners widths into} {
    set kit [una::kit::current]
    set model [una::kit::device $device]
    set type [dict get $kit devices $device type]
    set jobs {}
    set tables {}
    foreach corner $corners {
        foreach width $widths {
            lappend jobs [job $device $model $type $length $width $corner]
            lappend tables [dict create device $device model $model type $type \
                length $length width $width corner $corner \
                path [path $into [dict get $kit tag] $device [dict get $corner name] $length $width]]
        }
    }
    return [dict create jobs $jobs tables $tables]
}

# Every run of every plan in one batch. Tables are written only once every
# run has passed.
proc una::char::run {plans} {
    set jobs {}
    set tables {}
    foreach plan $plans {
        lappend jobs {*}[dict get $plan jobs]
        lappend tables {*}[dict get $plan tables]
    }
    set results [una::run::batch $jobs]

    # Every table is made before any is written, so a refused one leaves the
    # committed tables as they were.
    set texts {}
    foreach result $results table $tables {
        dict with table {
            lappend texts [table $result $device $model $type $length $width $corner]
        }
    }
    set written {}
    foreach table $tables text $texts {
        una::util::write [dict get $table path] $text
        lappend written [dict get $table path]
    }

    # Fits need the other device's table of the same corner, L and width,
    # so a table whose companion is not there yet waits for it.
    set kit [una::kit::current]
    set fitted {}
    foreach table $tables {
        set other [dict get $kit [expr {[dict get $table type] eq "nmos" ? "pmos" : "nmos"}]]
        set companion [path [file dirname [file dirname [file dirname [file dirname [dict get $table path]]]]] \
            [dict get $kit tag] $other [dict get $table corner name] [dict get $table length] [dict get $table width]]
        if {![file isfile $companion]} {
            puts "no fit for [una::util::relative [dict get $table path]] yet: [una::util::relative $companion] is not characterised"
            continue
        }

        # A device beside the kit's own pair, such as a low-threshold one, is
        # fitted against the pair's device of the other type, named in its
        # fit. That device keeps the fit it has with its own companion.
        if {[dict get $table device] ne [dict get $kit [dict get $table type]]} {
            una::fit [dict get $table path] -companion $companion
            lappend written [file rootname [dict get $table path]].fit.tcl
            continue
        }
        foreach path [list [dict get $table path] $companion] {
            if {$path ni $fitted} {
                una::fit $path
                lappend fitted $path
                lappend written [file rootname $path].fit.tcl
            }
        }
    }
    return $written
}

# Whether FLAG is among the arguments, and the arguments without it
proc una::char::flag {flag arguments} {
    set index [lsearch -exact $arguments $flag]
    if {$index < 0} {
        return [list 0 $arguments]
    }
    return [list 1 [lreplace $arguments $index $index]]
}

# Finger widths from -w, or the short grid's or the whole grid's
proc una::char::widths {command short value} {
    set kit [una::kit::current]
    if {$value eq "" && $short} {
        return [dict get $kit short fingers]
    }
    if {$value eq ""} {
        return [dict get $kit fingers]
    }
    if {$short} {
        error "$command: -short picks the short grid's finger widths, so it cannot go with -w"
    }
    set width [una::util::number $value "$command -w"]
    if {$width <= 0} {
        error "$command -w: finger width [una::util::decimal $width] must be above 0"
    }
    return [list $width]
}

# L in um, from the kit's minimum up
proc una::char::length {value} {
    set length [una::util::number $value "una::char -L"]
    set minimum [una::kit::get lmin]
    if {$length < $minimum - 1e-9} {
        error "una::char -L: L [una::util::decimal $length] um is under the minimum of kit [una::kit::get name], [una::util::decimal $minimum] um"
    }
    return $length
}

# Corner names, crossing names and process names, the last standing for every
# corner of that process
proc una::char::corners {names} {
    set kit [una::kit::current]
    set known [dict merge [dict get $kit corners] [dict get $kit crossings]]
    set corners {}
    foreach name $names {
        if {[dict exists $known $name]} {
            dict set corners $name [dict get $known $name]
            continue
        }
        set found 0
        dict for {corner values} [dict get $kit corners] {
            if {[dict get $values process] eq $name} {
                dict set corners $corner $values
                set found 1
            }
        }
        if {!$found} {
            error "una::char: unknown corner \"$name\" for kit [dict get $kit name]: known corners are [join [dict keys $known] {, }], and the processes [join [dict keys [dict get $kit sections]] {, }]"
        }
    }
    return [dict values $corners]
}

proc una::char::path {into tag device corner length width} {
    set name [una::util::decimal $length]_[una::util::decimal $width]
    return [file join $into $tag $device $corner $name.tsv]
}

# Number of fingers that brings the split fixture nearest the reference width
proc una::char::fingers {type width} {
    set reference [dict get [una::kit::get reference] $type]
    return [expr {max(1, int(round($reference / $width)))}]
}

# Load of one finger in the split fixtures: its share of the hold capacitor
# across the reference switch
proc una::char::split_load {type width} {
    return [expr {[una::kit::get hold] * $width / [dict get [una::kit::get reference] $type]}]
}

# Instance parameters of FINGERS fingers of WIDTH um. Where the kit's models
# take no drain and source areas of their own, each finger gets half of a
# shared strip on either side, as in a row of fingers.
proc una::char::device {model width length fingers} {
    set kit [una::kit::current]
    set units [dict get $kit units]
    set total [expr {$fingers * $width}]
    set line "$model w=[una::util::decimal $total]$units l=[una::util::decimal $length]$units"
    if {$fingers > 1} {
        append line " [dict get $kit fingerparam]=$fingers"
    }
    if {[dict exists $kit strip]} {
        set strip [dict get $kit strip]
        set area [una::util::decimal [expr {$total * $strip / 2.0}]]
        set perimeter [una::util::decimal [expr {$total + $fingers * $strip}]]
        append line " ad=$area as=$area pd=$perimeter ps=$perimeter"
    }
    return $line
}

# Run of the device deck for one corner and finger width
proc una::char::job {device model type length width corner} {
    variable deck
    variable slews
    variable vds
    variable weak
    variable source
    set kit [una::kit::current]
    set fingers [fingers $type $width]

    # Cells: one finger. The split fixtures stand for as many separate
    # fingers in parallel as the switch's netlist and layout hold, which
    # share the 50 ohm source and the load equally, so each runs one finger
    # from the source times that count into the load over it. One device of
    # as many fingers (nf) gave the SG13G2 nMOS at L 0.35 um 18 % less far
    # charge per finger at 0.2 V than separate fingers.
    set cells "* device cells for una::char\n"
    append cells ".subckt dut d g s b\n"
    append cells "xm d g s b [device $model $width $length 1]\n"
    append cells ".ends\n"
    append cells ".subckt ref d g s b\n"
    append cells "xm d g s b [device $model $width $length 1]\n"
    append cells ".ends\n"
    set name char_[dict get $kit tag]_${device}_[dict get $corner name]_[una::util::decimal $length]_[una::util::decimal $width]
    set folder [una::util::folder $name-cells [dict create cells.spice $cells]]

    # Bias by device type, range from the corner's own supply
    set vdd [dict get $corner vdd]
    set margin [dict get $kit margin]
    if {$type eq "nmos"} {
        set bias [list von $vdd voff 0 vbody 0]
    } else {
        set bias [list von 0 voff $vdd vbody $vdd]
    }
    set load [split_load $type $width]
    set parameters [list {*}$bias lo $margin hi [expr {$vdd - $margin}] \
        points [dict get $kit points] cload $load]
    foreach slew $slews index {1 2 3} {
        lappend parameters slew$index [expr {$slew * 1e-12}]
    }
    lappend parameters vds $vds weak $weak rsource [expr {$source * $fingers}]
    return [list $deck -corner [dict create process [dict get $corner process] \
        vdd $vdd temp [dict get $corner temp]] \
        -cells [file join $folder cells.spice] -params $parameters -name $name]
}

# The run's table.txt as the characterisation table: per finger, charges with
# the overlap part taken out
proc una::char::table {result device model type length width corner} {
    variable columns
    variable slews
    variable vds
    variable weak
    variable source
    set kit [una::kit::current]
    set folder [dict get $result folder]
    set data [read_data [file join $folder table.txt]]
    check_ioff [lindex $data 0] $device $length $width $corner
    set fingers [fingers $type $width]
    if {$type eq "nmos"} {
        set swing [expr {-[dict get $corner vdd]}]
    } else {
        set swing [dict get $corner vdd]
    }

    # Each split fixture is one finger into its share of the load. The far
    # charge that the fixture measures is what reached the load; the finger's
    # own far terminal (its junction and overlap, cout_off) kept the rest, and
    # a switch's hold node holds that too, so the far charge is scaled up by
    # it. The near terminal returns to the source, so its charge all passes.
    set load [split_load $type $width]
    set rows {}
    foreach row $data {
        set cov [dict get $row cov]
        set values [list vin [dict get $row vin]]
        foreach column {gds_pos gds_neg gds_weak_pos gds_weak_neg cgg_on cgg_off cov ioff_lo ioff_hi cout_off cout_on ileak_on} {
            dict set values $column [dict get $row $column]
        }
        dict set values qch [expr {[dict get $row qch] - 2.0 * $cov * $swing}]
        set own [dict get $row cout_off]
        foreach slew $slews index {1 2 3} double {4 5 6} {
            dict set values qfar_${slew}ps \
                [expr {[dict get $row qfar$index] * (1.0 + $own / $load) - $cov * $swing}]
            dict set values qnear_${slew}ps [expr {[dict get $row qnear$index] - $cov * $swing}]
            dict set values qfar2x_${slew}ps \
                [expr {[dict get $row qfar$double] * (1.0 + $own / (2.0 * $load)) - $cov * $swing}]
        }
        lappend rows $values
    }

    # Text
    set command "una::kit [dict get $kit name]; una::char -dev $device -L [una::util::decimal $length] -corners [dict get $corner name] -w [una::util::decimal $width]"
    set text "# generated by una::char ($command)\n"
    set about [dict create kit [dict get $kit name] device $device model $model type $type \
        corner [dict get $corner name] process [dict get $corner process] \
        vdd [una::util::decimal [dict get $corner vdd]] temp [una::util::decimal [dict get $corner temp]] \
        l [una::util::decimal $length] w [una::util::decimal $width] \
        split_fingers $fingers cload [format %.6g $load] \
        reference [dict get $kit reference] rsource [format %.6g [expr {$source * $fingers}]] vds $vds weak $weak slews_ps $slews]
    append text "# $about\n"
    append text [join [list vin {*}$columns] \t] \n
    foreach row $rows {
        set line [list [format %.6g [dict get $row vin]]]
        foreach column $columns {
            lappend line [format %.6g [dict get $row $column]]
        }
        append text [join $line \t] \n
    }
    return $text
}

# Refuses a first row whose ioff_lo, with both terminals at the same voltage,
# lies above the bound
proc una::char::check_ioff {row device length width corner} {
    variable ioff_bound
    if {![dict exists $row ioff_lo]} {
        error "una::char: the table of $device at [dict get $corner name], L [una::util::decimal $length] um, W [una::util::decimal $width] um has no ioff_lo column"
    }
    set current [dict get $row ioff_lo]
    set bound [expr {$ioff_bound * $width}]
    if {!(abs($current) <= $bound)} {
        error "una::char: $device at [dict get $corner name], L [una::util::decimal $length] um, W [una::util::decimal $width] um: ioff_lo at the first point, [format %.4g [dict get $row vin]] V on both terminals, is [format %.4g $current] A, above the bound of [format %.4g $bound] A ([format %.3g $ioff_bound] A per um of width), so that point is no DC solution"
    }
}

# Columns that ngspice's wrdata wrote, by name. The scale comes first and again
# under its own name, so a repeated name must repeat its values.
proc una::char::read_data {path} {
    if {![file isfile $path]} {
        error "the device deck left no table in [una::util::relative [file dirname $path]]"
    }
    set lines [split [string trim [una::util::contents $path]] \n]
    set names [lindex $lines 0]
    set rows {}
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != [llength $names]} {
            error "[una::util::relative $path]: row \"$line\" has [llength $line] values for [llength $names] columns"
        }
        set row {}
        foreach name $names value $line {
            set value [una::util::number $value "[una::util::relative $path] column $name"]
            if {[dict exists $row $name] && [dict get $row $name] != $value} {
                error "[una::util::relative $path]: column $name is written twice with different values"
            }
            dict set row $name $value
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        error "[una::util::relative $path] holds no rows"
    }
    return $rows
}

# The pMOS's drain junction against reverse bias: one finger of each finger
# width at the kit's minimum L, at every corner of the specification unless
# -corners names others
proc una::char::junction {args} {
    variable junction_deck
    variable junction_step
    variable junction_frequency
    set kit [una::kit::current]
    lassign [flag -short $args] short rest
    set options [una::util::options una::char::junction $rest \
        [list -dev [dict get $kit pmos] -corners {} -w {} -into char]]
    set device [dict get $options -dev]
    set model [una::kit::device $device]
    if {[dict get $kit devices $device type] ne "pmos"} {
        error "una::char::junction: $device is an nMOS, and the deck holds a pMOS off with its body above the drain"
    }
    if {[dict get $options -corners] eq ""} {
        set corners [dict values [dict get $kit corners]]
    } else {
        set corners [corners [dict get $options -corners]]
    }
    set widths [widths una::char::junction $short [dict get $options -w]]
    set length [dict get $kit lmin]
    set into [una::util::path [dict get $options -into]]

    # Runs. The last step of a supply off the 0.05 V grid, such as 1.62 V,
    # is the shorter one up to the supply.
    set jobs {}
    set tables {}
    foreach corner $corners {
        set vdd [dict get $corner vdd]
        set points [expr {int(ceil($vdd / $junction_step - 1e-9)) + 1}]
        foreach width $widths {
            set instance [device $model $width $length 1]
            set name junction_[dict get $kit tag]_${device}_[dict get $corner name]_[una::util::decimal $width]
            set cells "* device cell for una::char::junction\n.subckt dut d g s b\nxm d g s b $instance\n.ends\n"
            set folder [una::util::folder $name-cells [dict create cells.spice $cells]]
            lappend jobs [list $junction_deck -corner [dict create process [dict get $corner process] \
                vdd $vdd temp [dict get $corner temp]] -cells [file join $folder cells.spice] \
                -params [list step $junction_step points $points freq $junction_frequency] -name $name]
            lappend tables [dict create corner $corner width $width instance $instance points $points \
                path [junction_path $into [dict get $kit tag] $device [dict get $corner name] $width]]
        }
    }
    set results [una::run::batch $jobs]

    # Every table is made before any is written, so a refused run leaves the
    # committed tables as they were.
    set texts [lmap result $results table $tables {
        junction_text $result $device $model $length $table
    }]
    foreach table $tables text $texts {
        una::util::write [dict get $table path] $text
    }
    return [lmap table $tables {dict get $table path}]
}

proc una::char::junction_path {into tag device corner width} {
    return [file join $into $tag $device $corner junction_[una::util::decimal $width].tsv]
}

# The run's table.txt as a junction table, per um of finger width. A
# capacitance that is not above 0, or that does not fall as the reverse bias
# grows, is refused.
proc una::char::junction_text {result device model length table} {
    variable junction_step
    variable junction_frequency
    set kit [una::kit::current]
    dict with table {}
    set name [dict get $corner name]
    set where "una::char::junction: $device at $name, W [una::util::decimal $width] um"
    set rows [read_data [file join [dict get $result folder] table.txt]]
    if {[llength $rows] != $points} {
        error "$where: the deck wrote [llength $rows] points for $points"
    }
    foreach column {vr cj} {
        if {![dict exists [lindex $rows 0] $column]} {
            error "$where: the deck wrote no column $column"
        }
    }

    # Checks
    set previous {}
    foreach row $rows {
        set bias [dict get $row vr]
        set capacitance [dict get $row cj]
        if {!($capacitance > 0)} {
            error "$where: the capacitance at [format %.4g $bias] V of reverse bias is [format %.4g $capacitance] F, not above 0"
        }
        if {$previous ne "" && !($capacitance < [lindex $previous 1])} {
            error "$where: the capacitance at [format %.4g $bias] V of reverse bias, [format %.4g $capacitance] F, is not below the [format %.4g [lindex $previous 1]] F at [format %.4g [lindex $previous 0]] V"
        }
        set previous [list $bias $capacitance]
    }

    # Text
    set command "una::kit [dict get $kit name]; una::char::junction -dev $device -corners $name -w [una::util::decimal $width]"
    set text "# generated by una::char::junction ($command)\n"
    set about [dict create kit [dict get $kit name] device $device model $model \
        corner $name process [dict get $corner process] \
        vdd [una::util::decimal [dict get $corner vdd]] temp [una::util::decimal [dict get $corner temp]] \
        l [una::util::decimal $length] w [una::util::decimal $width] instance $instance \
        step_v $junction_step freq_hz [una::util::decimal $junction_frequency]]
    append text "# $about\n"
    append text "vr\tcj_per_um\n"
    foreach row $rows {
        append text "[format %.6g [dict get $row vr]]\t[format %.6g [expr {[dict get $row cj] / $width}]]\n"
    }
    return $text
}

# One junction table under ROOT as lists of reverse bias (V) and capacitance
# per um of finger width (F/um)
proc una::char::junction_table {root device corner width} {
    set width [una::util::number $width "una::char::junction_table width"]
    set path [junction_path [una::util::path $root] [una::kit::get tag] $device $corner $width]
    set where [una::util::relative $path]
    if {![file isfile $path]} {
        error "there is no junction table $where: run tclsh bin/una junction [una::kit::get name]"
    }
    set columns {}
    set biases {}
    set capacitances {}
    set number 0
    foreach line [split [una::util::contents $path] \n] {
        incr number
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set values [split $line \t]
        if {$columns eq ""} {
            foreach column {vr cj_per_um} {
                if {$column ni $values} {
                    error "$where line $number: the header \"$line\" has no column $column"
                }
            }
            set columns $values
            continue
        }
        if {[llength $values] != [llength $columns]} {
            error "$where line $number: \"$line\" has [llength $values] values for [llength $columns] columns"
        }
        set row {}
        foreach column $columns value $values {
            dict set row $column [una::util::number $value "$where line $number $column"]
        }
        set bias [dict get $row vr]
        if {[llength $biases] == 0 && $bias != 0} {
            error "$where line $number: the first vr is [una::util::decimal $bias], not 0"
        }
        if {[llength $biases] > 0 && $bias <= [lindex $biases end]} {
            error "$where line $number: vr [una::util::decimal $bias] is not above the [una::util::decimal [lindex $biases end]] before it"
        }
        lappend biases $bias
        lappend capacitances [dict get $row cj_per_um]
    }
    if {[llength $biases] < 2} {
        error "$where holds [llength $biases] points, and a table needs at least two"
    }
    return [dict create path $path vr $biases cj_per_um $capacitances]
}

# Charge per um of finger width (C/um) that the junction takes as its reverse
# bias goes from 0 to BIAS: trapezoids between the table's points, the last
# one cut at BIAS by linear interpolation
proc una::char::junction_charge {table bias} {
    set bias [una::util::number $bias "una::char::junction_charge"]
    set biases [dict get $table vr]
    set capacitances [dict get $table cj_per_um]
    if {$bias < 0 || $bias > [lindex $biases end]} {
        error "una::char::junction_charge: reverse bias [una::util::decimal $bias] V lies outside the table, 0 to [una::util::decimal [lindex $biases end]] V"
    }
    set charge 0.0
    for {set index 1} {$index < [llength $biases] && $bias > [lindex $biases $index-1]} {incr index} {
        set low [lindex $biases $index-1]
        set high [lindex $biases $index]
        set bottom [lindex $capacitances $index-1]
        set top [expr {min($bias, $high)}]
        set reached [expr {$bottom + ([lindex $capacitances $index] - $bottom) * ($top - $low) / ($high - $low)}]
        set charge [expr {$charge + ($bottom + $reached) / 2.0 * ($top - $low)}]
    }
    return $charge
}
