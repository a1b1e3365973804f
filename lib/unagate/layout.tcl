namespace eval una::layout {
    variable library [file dirname [file dirname [file normalize [info script]]]]

    # Magic reports a bad layer, box or argument on its console and goes on
    # without a Tcl error, so such lines in its log fail the run.
    variable complaints {^(Unrecognized|Unknown|Usage|Error|Cannot)|error|can't|must be at least|not in the edit cell|isn't in a window|No cell use|segmentation}

    # Magic prints this note when a cell is saved twice within one second of
    # the clock, which is harmless.
    variable harmless {^Magic error: writing out-of-date timestamp for \S+\.$}
}

proc una::layout {kit args} {
    una::kit $kit
    set tag [una::kit::get tag]

    # Options and cell names
    set cells cells
    set names {}
    while {[llength $args] > 0} {
        set args [lassign $args argument]
        if {$argument eq "-cells"} {
            if {[llength $args] == 0} {
                error "una::layout: option -cells has no value"
            }
            set args [lassign $args cells]
        } elseif {[string match -* $argument]} {
            error "una::layout: unknown option \"$argument\": the only option is -cells"
        } else {
            lappend names $argument
        }
    }
    set cells [una::util::path $cells]
    if {![file isdirectory $cells]} {
        error "cell folder \"[una::util::relative $cells]\" does not exist"
    }
    if {[llength $names] == 0} {
        set names [lsort [lmap file [glob -nocomplain -directory $cells *.tcl] {
            file rootname [file tail $file]
        }]]
        if {[llength $names] == 0} {
            error "cell folder \"[una::util::relative $cells]\" holds no cell"
        }
    }
    foreach name $names {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
            error "\"$name\" is not a cell name"
        }
        if {![file isfile [file join $cells $name.tcl]]} {
            error "cell \"$name\" has no file in [una::util::relative $cells]"
        }
    }

    # Checked here as well, so that bad input never starts Magic
    layout::layer $tag
    netlist::sizing

    lassign [layout::magic layout_$tag [list una::layout::draw $kit $cells $names]] folder drawn
    set logname [una::util::relative [file join $folder magic.log]]

    # Outputs, installed only once every one of them is there
    set outputs {}
    foreach file [glob -nocomplain -directory $folder *.mag] {
        dict set outputs $file build/$tag/mag/[file tail $file]
    }
    foreach name $drawn {
        foreach {file target} [list $name.mag build/$tag/mag/$name.mag $name.gds build/$tag/gds/$name.gds] {
            set file [file join $folder $file]
            if {![file isfile $file] || [file size $file] == 0} {
                error "Magic did not write [file tail $file] (log $logname)"
            }
            dict set outputs $file $target
        }
    }
    set written {}
    dict for {file target} $outputs {
        lappend written [una::util::relative [una::util::install $file [una::util::path $target]]]
    }
    return [lsort $written]
}

proc una::layout::layer {tag} {
    set path [una::util::path kits/$tag.tcl]
    if {![file isfile $path]} {
        error "kit table \"[una::util::relative $path]\" does not exist"
    }
    foreach line [split [una::util::contents $path] \n] {
        if {[regexp {^# Layout layer} $line]} {
            return $path
        }
    }
    error "kit [una::kit::get name] has no layout layer yet"
}

# Cells in drawing order. A cell that places others names them in its own
# namespace variable "uses"; they are drawn first, and added when not asked for.
proc una::layout::order {names} {
    set order {}
    set visiting {}
    foreach name $names {
        visit $name order visiting
    }
    return $order
}

proc una::layout::visit {name orderName visitingName} {
    upvar 1 $orderName order $visitingName visiting
    if {$name in $order} {
        return
    }
    if {$name in $visiting} {
        error "cell $name uses itself through [join $visiting { and }]"
    }
    lappend visiting $name
    if {[info exists ::${name}::uses]} {
        foreach used [set ::${name}::uses] {
            if {![namespace exists ::$used]} {
                error "cell $name uses $used, which has no cell file loaded"
            }
            visit $used order visiting
        }
    }
    set visiting [lrange $visiting 0 end-1]
    lappend order $name
}

# Runs inside Magic, in the run folder
proc una::layout::draw {kit cells names} {
    una::kit $kit
    set tag [una::kit::get tag]
    namespace eval :: [list source [layer $tag]]
    set sizing [una::netlist::sizing]

    # Cell files, with the files of the cells they use
    set loaded {}
    set pending $names
    while {[llength $pending] > 0} {
        set pending [lassign $pending name]
        if {$name in $loaded} {
            continue
        }
        set file [file join $cells $name.tcl]
        if {![file isfile $file]} {
            error "cell \"$name\" has no file in [una::util::relative $cells]"
        }
        namespace eval :: [list source $file]
        if {[info commands ::${name}::draw] eq ""} {
            error "cell file [una::util::relative $file] defines no ${name}::draw"
        }
        lappend loaded $name
        if {[info exists ::${name}::uses]} {
            lappend pending {*}[set ::${name}::uses]
        }
    }

    # Each cell is started empty, so a stale view can never be picked up.
    set order [order $names]
    foreach name $order {
        if {[cellname list exists $name] ne "0"} {
            error "a cell named $name is already loaded"
        }
        cellname create $name
        magic::load $name
        ::${name}::draw $sizing
        magic::save $name
        magic::gds write $name.gds
    }

    # Generated device cells
    set new {}
    foreach cell [cellname list modified] {
        if {$cell ne "(UNNAMED)" && $cell ni $order && [cellname list filepath $cell] eq "default"} {
            lappend new $cell
        }
    }
    if {[llength $new] > 0} {
        writeall force {*}$new
    }
    return $order
}

# Runs CALL in Magic in batch, with the kit's set-up, in a fresh run folder
# NAME-N, and returns the folder and what CALL returned. Every error, Magic's
# own included, ends up in status.txt, and Magic always quits, so it never
# waits at its prompt.
proc una::layout::magic {name call} {
    variable library
    variable complaints
    variable harmless
    set script [string map [list \
        @library@ [list $library] \
        @root@ [list $una::root] \
        @call@ $call] {
set status [catch {
    lappend ::auto_path @library@
    package require unagate
    set ::una::root @root@
    @call@
} message options]
set channel [open status.txt w]
if {$status == 0} {
    puts $channel "ok $message"
} else {
    puts $channel "error [string map {\n { }} $message]"
    puts $channel [dict get $options -errorinfo]
}
close $channel
quit -noprompt
}]
    set folder [una::util::folder $name [dict create magic.tcl $script]]
    set log [file join $folder magic.log]
    set command [list magic -dnull -noconsole -rcfile [una::kit::get magicrc] magic.tcl]
    set status [una::util::spawn $folder [una::kit::get environment] $log $command]

    # Result
    set report [file join $folder status.txt]
    set logname [una::util::relative $log]
    if {![file isfile $report]} {
        error "Magic stopped before it finished (exit status $status, log $logname):\n[una::util::tail $log 15]"
    }
    set lines [split [string trimright [una::util::contents $report]] \n]
    set first [lindex $lines 0]
    if {[string match "error *" $first]} {
        error "Magic: [string range $first 6 end] (log $logname)"
    }
    if {![string match "ok *" $first] || $status != 0} {
        error "Magic ended with exit status $status and report \"$first\" (log $logname)"
    }
    foreach line [split [una::util::contents $log] \n] {
        if {[regexp -nocase -- $complaints $line] && ![regexp -- $harmless $line]} {
            error "Magic: \"[string trim $line]\" (log $logname)"
        }
    }
    return [list $folder [string range $first 3 end]]
}
