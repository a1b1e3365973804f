namespace eval una::kit {
    variable known {sky130 sky130 ihp-sg13g2 sg13g2}
    variable state {}
}

proc una::kit {args} {
    variable kit::known
    variable kit::state

    if {[llength $args] == 0} {
        return [kit::get name]
    }
    if {[llength $args] != 1} {
        error "wrong # args: should be \"una::kit ?name?\""
    }
    set name [lindex $args 0]
    if {![dict exists $known $name]} {
        error "unknown kit \"$name\": known kits are [join [dict keys $known] { and }]"
    }
    set tag [dict get $known $name]
    set table [kit::table $tag]

    # PDK files
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set: kit $name needs it to find its models and Magic set-up"
    }
    set pdk $::env(PDK_ROOT)
    set kit $table
    foreach key {model magicrc spiceinit} {
        set file [dict get $table $key]
        if {$file eq ""} {
            continue
        }
        set file [file join $pdk $file]
        if {![file isfile $file]} {
            error "kit $name: $key file \"$file\" does not exist (PDK_ROOT is \"$pdk\")"
        }
        dict set kit $key $file
    }

    # Numbers
    foreach key {vdd margin lmin} {
        dict set kit $key [una::util::number [dict get $table $key] "kit $name $key"]
    }
    foreach key {lengths fingers} {
        set values {}
        foreach value [dict get $table $key] {
            lappend values [una::util::number $value "kit $name $key"]
        }
        dict set kit $key $values
    }
    if {[dict get $table strip] eq ""} {
        dict unset kit strip
    } else {
        dict set kit strip [una::util::number [dict get $table strip] "kit $name strip"]
    }
    dict set kit hold [una::util::number [dict get $table hold] "kit $name hold"]
    dict set kit mim [kit::mim $name [dict get $table mim]]
    dict set kit testbench [kit::testbench $name [dict get $table testbench]]
    dict set kit passives [kit::passives $name $pdk [dict get $table passives]]
    set factors {}
    dict for {corner factor} [dict get $table capacitor] {
        dict set factors $corner [una::util::number $factor "kit $name capacitor $corner"]
    }
    dict set kit capacitor $factors
    set points [dict get $table points]
    if {![string is digit -strict $points] || $points < 5} {
        error "kit $name points: \"$points\" is not a whole number of 5 or more"
    }
    dict set kit points [scan $points %d]
    foreach type {nmos pmos} {
        dict set kit reference $type [una::util::number \
            [dict get $table reference $type] "kit $name reference $type width"]
    }

    # The short grid is a part of the whole one
    foreach key {lengths fingers} {
        set values {}
        foreach value [dict get $table short $key] {
            set value [una::util::number $value "kit $name short $key"]
            if {$value ni [dict get $kit $key]} {
                error "kit $name: short $key value [una::util::decimal $value] is not in its $key [dict get $table $key]"
            }
            lappend values $value
        }
        dict set kit short $key $values
    }

    # Corners from the locked limits
    set limits signoff/tgth_$tag.limits.toml
    dict set kit limits $limits
    dict set kit corners [kit::read_corners $name [una::util::path $limits] [dict get $table sections]]
    dict for {corner values} [dict get $kit corners] {
        foreach kind {res cap} {
            if {![dict exists $kit passives $kind [dict get $values $kind]]} {
                error "kit $name: corner $corner has $kind \"[dict get $values $kind]\", which the kit's passives do not give"
            }
        }
    }


    # Crossings, the corners that the range allows and sign-off leaves out
    set crossings {}
    dict for {crossing corner} [dict get $table crossings] {
        if {[dict exists $kit corners $crossing]} {
            error "kit $name: crossing \"$crossing\" has the name of a corner of the specification"
        }
        set where "kit $name crossing $crossing"
        foreach key {process vdd temp} {
            if {![dict exists $corner $key]} {
                error "$where has no $key"
            }
        }
        if {![dict exists [dict get $table sections] [dict get $corner process]]} {
            error "$where has unknown process \"[dict get $corner process]\""
        }
        dict set crossings $crossing [dict create name $crossing \
            process [dict get $corner process] \
            vdd [una::util::number [dict get $corner vdd] "$where vdd"] \
            temp [una::util::number [dict get $corner temp] "$where temp"] \
            res nominal cap nominal]
    }
    dict set kit crossings $crossings

    set state $kit
    return $name
}

proc una::kit::table {tag} {
    set path [una::util::path kits/$tag.tcl]
    if {![file isfile $path]} {
        error "kit table \"[una::util::relative $path]\" does not exist"
    }

    # The layout layer at the end of the file needs Magic, so only the table
    # part above it is evaluated here.
    set text {}
    foreach line [split [una::util::contents $path] \n] {
        if {[regexp {^# Layout layer} $line]} {
            break
        }
        append text $line \n
    }
    set child [interp create -safe]
    try {
        interp eval $child $text
        set table [interp eval $child [list set ::una::kits::${tag}::table]]
    } on error {message} {
        error "kit table \"[una::util::relative $path]\": $message"
    } finally {
        interp delete $child
    }
    foreach key {name tag devices nmos pmos units model sections spiceinit
            environment magicrc lengths fingers short reference hold capacitor points
            crossings fingerparam strip mim passives testbench
            lmin vdd margin} {
        if {![dict exists $table $key]} {
            error "kit table \"[una::util::relative $path]\" has no \"$key\""
        }
    }
    return $table
}

# The hold capacitor's device: model name, area and sidewall capacitance in
# fF/um2 and fF/um, and the growth of each side in um
proc una::kit::mim {kit table} {
    set where "kit $kit mim"
    set mim {}
    foreach key {model area growth sidewall active ring} {
        if {![dict exists $table $key]} {
            error "$where has no $key"
        }
    }
    set model [dict get $table model]
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $model]} {
        error "$where model: \"$model\" is not a model name"
    }
    dict set mim model $model
    foreach key {area growth sidewall} {
        set value [una::util::number [dict get $table $key] "$where $key"]
        if {$value < 0 || ($key eq "area" && $value == 0)} {
            error "$where $key: [una::util::decimal $value] is out of range"
        }
        dict set mim $key $value
    }

    # The hold capacitor's array: active units per side, and rings of dummies
    foreach key {active ring} {
        set value [dict get $table $key]
        if {![string is digit -strict $value] || $value < 1} {
            error "$where $key: \"$value\" is not a whole number of 1 or more"
        }
        dict set mim $key [scan $value %d]
    }
    return $mim
}

# The testbench around the block: source resistance in ohm, clock frequency
# in Hz and clock edge in s
proc una::kit::testbench {kit table} {
    set where "kit $kit testbench"
    set bench {}
    foreach key {source clock edge} {
        if {![dict exists $table $key]} {
            error "$where has no $key"
        }
        set value [una::util::number [dict get $table $key] "$where $key"]
        if {$value <= 0} {
            error "$where $key: [una::util::decimal $value] is not above 0"
        }
        dict set bench $key $value
    }
    if {[dict get $bench edge] >= 0.5 / [dict get $bench clock]} {
        error "$where edge: [una::util::decimal [dict get $bench edge]] s does not fit in half a clock period"
    }
    return $bench
}

# Model lines of each resistor and capacitor corner, as {} or {include FILE}
# or {lib FILE SECTION} with FILE under PDK_ROOT
proc una::kit::passives {kit pdk table} {
    set passives {}
    foreach kind {res cap} {
        if {![dict exists $table $kind] || [dict size [dict get $table $kind]] == 0} {
            error "kit $kit passives has no $kind corners"
        }
        dict for {corner line} [dict get $table $kind] {
            set where "kit $kit passives $kind $corner"
            if {[llength $line] == 0} {
                dict set passives $kind $corner {}
                continue
            }
            lassign $line command file section
            if {!($command eq "include" && [llength $line] == 2)
                    && !($command eq "lib" && [llength $line] == 3)} {
                error "$where: \"$line\" is neither include FILE nor lib FILE SECTION"
            }
            set file [file join $pdk $file]
            if {![file isfile $file]} {
                error "$where: file \"$file\" does not exist (PDK_ROOT is \"$pdk\")"
            }
            dict set passives $kind $corner [lreplace $line 1 1 $file]
        }
    }
    return $passives
}

proc una::kit::read_corners {kit path sections} {
    set data [una::util::toml $path]
    set where [una::util::relative $path]
    if {![dict exists $data kit] || [dict get $data kit] ne $kit} {
        error "$where is not the limits file of kit $kit"
    }
    if {![dict exists $data corner] || [llength [dict get $data corner]] == 0} {
        error "$where has no \[\[corner\]\] tables"
    }
    set corners {}
    foreach row [dict get $data corner] {
        foreach key {name process vdd temp} {
            if {![dict exists $row $key]} {
                error "$where: a corner has no \"$key\""
            }
        }
        set name [dict get $row name]
        if {[dict exists $corners $name]} {
            error "$where: corner \"$name\" is given twice"
        }
        set process [dict get $row process]
        if {![dict exists $sections $process]} {
            error "$where: corner $name has unknown process \"$process\""
        }
        set corner [dict create name $name process $process \
            vdd [una::util::number [dict get $row vdd] "$where corner $name vdd"] \
            temp [una::util::number [dict get $row temp] "$where corner $name temp"] \
            res nominal cap nominal]
        foreach key {res cap} {
            if {[dict exists $row $key]} {
                dict set corner $key [dict get $row $key]
            }
        }
        dict set corners $name $corner
    }
    return $corners
}

proc una::kit::current {} {
    variable state
    if {$state eq ""} {
        error "no kit selected: call una::kit sky130 or una::kit ihp-sg13g2 first"
    }
    return $state
}

proc una::kit::get {key} {
    set kit [current]
    if {![dict exists $kit $key]} {
        error "unknown kit key \"$key\": known keys are [join [lsort [dict keys $kit]] {, }]"
    }
    return [dict get $kit $key]
}

proc una::kit::known {} {
    variable known
    return [dict keys $known]
}

proc una::kit::device {type} {
    set devices [get devices]
    if {![dict exists $devices $type]} {
        error "unknown device \"$type\" for kit [get name]: known devices are [join [dict keys $devices] { and }]"
    }
    return [dict get $devices $type model]
}

proc una::kit::section {process} {
    set sections [get sections]
    if {![dict exists $sections $process]} {
        error "unknown process \"$process\" for kit [get name]: known processes are [join [dict keys $sections] {, }]"
    }
    return [dict get $sections $process]
}

proc una::kit::corners {} {
    return [dict keys [get corners]]
}

proc una::kit::corner {name} {
    set corners [get corners]
    if {![dict exists $corners $name]} {
        error "unknown corner \"$name\" for kit [get name]: known corners are [join [dict keys $corners] {, }]"
    }
    return [dict get $corners $name]
}

# Input range, referenced to the corner's rails
proc una::kit::range {name} {
    set vdd [dict get [corner $name] vdd]
    set margin [get margin]
    return [list [una::util::decimal $margin] [una::util::decimal [expr {$vdd - $margin}]]]
}
