# Source-to-drain coupling and series resistance of each finger style, from Magic

namespace eval una::fingers {
    variable here [file dirname [file normalize [info script]]]
    variable styles {standard staggered}

    # Magic's run folder of the last table that was written
    variable last {}

    # Magic reports a bad layer, box or argument on its console and goes on
    # without a Tcl error, so such lines in its log fail the run.
    variable complaints {^(Unrecognized|Unknown|Usage|Error|Cannot)|error|can't|must be at least|not in the edit cell|isn't in a window|No cell use|segmentation}

    # Magic prints this note when a cell is saved twice within one second of
    # the clock. The cell is saved once to read its shapes and once when done.
    variable harmless {^Magic error: writing out-of-date timestamp for \S+\.$}

    # Keywords that a .ext file may hold. Of these only cap, device, node,
    # substrate and scale lines are read, and any other keyword fails the run.
    variable keywords {version tech style scale resistclasses parameters node substrate
        cap device equiv port attr killnode merge subcap use timestamp distance}
}

source [file join $una::fingers::here fingers_draw.tcl]

proc una::fingers {args} {
    variable fingers::styles
    variable fingers::here
    variable fingers::last

    set options [una::util::options una::fingers $args [dict create -into char -styles $styles]]
    set kit [una::kit]
    set tag [una::kit::get tag]

    # Styles and grid
    set chosen [dict get $options -styles]
    if {[llength $chosen] == 0} {
        error "una::fingers: -styles names no style: known styles are [join $styles {, }]"
    }
    foreach style $chosen {
        if {$style ni $styles} {
            error "una::fingers: unknown finger style \"$style\": known styles are [join $styles {, }]"
        }
        if {[llength [lsearch -all -exact $chosen $style]] > 1} {
            error "una::fingers: style \"$style\" is given twice"
        }
    }
    set widths [una::kit::get fingers]
    set length [una::kit::get lmin]
    set target [file join [una::util::path [dict get $options -into]] $tag fingers.tsv]

    # Magic run, reported through status.txt as in una::layout
    set script [string map [list \
        @library@ [list [file dirname $here]] \
        @root@ [list $una::root] \
        @fingers@ [list [file join $here fingers.tcl]] \
        @call@ [list una::fingers::draw $kit $chosen $widths $length]] {
set status [catch {
    lappend ::auto_path @library@
    package require unagate
    set ::una::root @root@
    if {[info commands una::fingers::draw] eq ""} {
        source @fingers@
    }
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
    set folder [una::util::folder fingers_$tag [dict create magic.tcl $script]]
    set log [file join $folder magic.log]
    set command [list magic -dnull -noconsole -rcfile [una::kit::get magicrc] magic.tcl]
    set status [una::util::spawn $folder [una::kit::get environment] $log $command]
    set drawn [fingers::magic_result $folder $status]

    # Extractions, and one deck that measures the on-resistance of every
    # pair with and without Magic's resistor network. One ngspice run saves
    # loading the models 16 times.
    set rows {}
    set cells "* Finger pairs extracted by Magic for una::fingers\n"
    set body {}
    set control {}
    set figures {}
    foreach style $chosen {
        foreach width $widths {
            set name [fingers::cell_name $style $width]
            if {![dict exists $drawn $name]} {
                error "Magic did not report cell $name (log [una::util::relative $log])"
            }
            set coupling [fingers::coupling [file join $folder $name.ext] $tag]
            foreach variant {plain rc} suffix {{} _rc} {
                lassign [fingers::netlist [file join $folder $name$suffix.spice] $name $name$suffix $variant] text ports
                append cells $text
                append body [fingers::bench $name$suffix $ports]
                append control "let ron_$name$suffix = -1e-3/i(vdrain_$name$suffix)\nprint ron_$name$suffix\n"
                lappend figures ron_$name$suffix
            }
            lappend rows [dict create name $name style $style width $width coupling $coupling \
                share [dict get $drawn $name]]
        }
    }
    set deck [file join $folder pairs.sp]
    una::util::write [file join $folder pairs.spice] $cells
    una::util::write $deck "Finger pairs of kit $kit: on-resistance in deep triode at tt
* Each pair has 1 mV across it, its gates at VDD and its sources joined outside the cell.
.options reltol=1e-6
$body
.control
op
$control.endc
.end
"
    set results [una::run::deck $deck -cells [file join $folder pairs.spice] -corner tt \
        -name fingers_ron_$tag -require $figures]

    # Table
    set text "# generated by una::fingers (tclsh bin/una fingers $kit)\n"
    append text [join {kit style l_um w_um fingers c_sd_fF c_sd_fF_per_um r_series_ohm r_series_covers ron_device_ohm contact_share strips} \t] \n
    foreach row $rows {
        set plain [dict get $results ron_[dict get $row name]]
        set rc [dict get $results ron_[dict get $row name]_rc]
        set width [dict get $row width]
        set femto [expr {[dict get $row coupling] / 1000.0}]
        set added [expr {$rc - $plain}]
        if {$added < 0} {
            error "Magic's resistor network lowers the on-resistance of [dict get $row name] from $plain to $rc ohm"
        }
        set style [dict get $row style]
        set stack [dict get $fingers::layers $tag [expr {$style eq "standard" ? "strips" : "staggered"}]]
        append text [join [list $kit $style [una::util::decimal $length] [una::util::decimal $width] 2 \
            [format %.4g $femto] [format %.4g [expr {$femto / (2 * $width)}]] \
            [format %.4g $added] [dict get $fingers::layers $tag resistance] [format %.4g $plain] [format %.2f [dict get $row share]] \
            [join $stack +]] \t] \n
    }
    set last $folder
    return [una::util::write $target $text]
}

proc una::fingers::cell_name {style width} {
    return pair_${style}_[string map {. p} [una::util::decimal $width]]
}

# Cells that Magic drew, as a dict of name and contacted share, once its
# status and log show a clean run
proc una::fingers::magic_result {folder status} {
    variable complaints
    variable harmless
    set log [file join $folder magic.log]
    set logname [una::util::relative $log]
    set report [file join $folder status.txt]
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
    set drawn [string range $first 3 end]
    if {![string is list $drawn] || [llength $drawn] % 2 != 0} {
        error "Magic reported \"$drawn\" instead of cells and shares (log $logname)"
    }
    return $drawn
}

# Coupling in aF between the drain and both sources of a pair, from its
# .ext file, once every net and both devices are found where they belong
proc una::fingers::coupling {path tag} {
    variable keywords
    variable layers
    set where [una::util::relative $path]
    if {![file isfile $path]} {
        error "Magic wrote no extraction $where"
    }
    set gates gate
    if {[dict get $layers $tag gates] eq "separate"} {
        set gates {gate1 gate2}
    }
    set expected [lsort [list drain source1 source2 body {*}$gates]]

    set scale {}
    set nodes {}
    set devices {}
    set coupling 0.0
    set number 0
    foreach line [split [una::util::contents $path] \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![string is list $line]} {
            error "$where line $number cannot be read: \"$line\""
        }
        set keyword [lindex $line 0]
        if {$keyword ni $keywords} {
            error "$where line $number has an unknown keyword: \"$line\""
        }
        switch -- $keyword {
            scale {
                if {[llength $line] != 4} {
                    error "$where line $number: \"$line\" is not a scale line"
                }
                set scale [una::util::number [lindex $line 2] "$where line $number capacitance scale"]
            }
            node - substrate {
                lappend nodes [lindex $line 1]
            }
            cap {
                if {[llength $line] != 4} {
                    error "$where line $number: \"$line\" is not a cap line"
                }
                lassign $line - first second value
                set value [una::util::number $value "$where line $number capacitance"]
                set pair [lsort [list $first $second]]
                if {$pair in {{drain source1} {drain source2}}} {
                    set coupling [expr {$coupling + $value}]
                }
            }
            device {
                lappend devices [terminals $line "$where line $number"]
            }
        }
    }

    if {$scale eq ""} {
        error "$where has no scale line"
    }
    foreach net $expected {
        if {$net ni $nodes} {
            error "$where has no net $net: Magic found [join [lsort $nodes] {, }]"
        }
    }
    if {[llength $devices] != 2} {
        error "$where holds [llength $devices] devices instead of the 2 fingers"
    }
    set found [lsort -unique [concat {*}$devices]]
    if {$found ne $expected} {
        error "$where connects its devices to [join $found {, }] instead of [join $expected {, }]"
    }
    if {$coupling <= 0} {
        error "$where has no capacitance between drain and source"
    }
    return [expr {$coupling * $scale}]
}

# Nets of a device line: substrate, then name, length and attributes of
# each terminal, after the model, its box and any parameters
proc una::fingers::terminals {line where} {
    set words [lrange $line 7 end]
    while {[llength $words] > 0 && [regexp {^[A-Za-z_]\w*=} [lindex $words 0]]} {
        set words [lrange $words 1 end]
    }
    if {[llength $words] < 4 || ([llength $words] - 1) % 3 != 0} {
        error "$where: \"$line\" is not a device line"
    }
    set nets [list [lindex $words 0]]
    foreach {net length attributes} [lrange $words 1 end] {
        lappend nets $net
    }
    return $nets
}

# An extracted netlist with its subcircuit renamed, and its ports. Every line
# must be a comment, the subcircuit's own lines, a device, resistor or capacitor.
proc una::fingers::netlist {path cell name variant} {
    set where [una::util::relative $path]
    if {![file isfile $path]} {
        error "Magic wrote no netlist $where"
    }
    set lines {}
    foreach line [split [una::util::contents $path] \n] {
        if {[string match +* $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set ports {}
    set text {}
    set counts [dict create X 0 R 0 C 0]
    set state before
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [string match {\**} $line]} {
            continue
        }
        set first [string toupper [string index $line 0]]
        if {$state eq "before" && [regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> found list]} {
            if {$found ne $cell} {
                error "$where holds subcircuit $found instead of $cell"
            }
            set ports [regexp -all -inline {\S+} $list]
            append text ".subckt $name $ports\n"
            set state inside
        } elseif {$state eq "inside" && [regexp -nocase {^\.ends\M} $line]} {
            append text ".ends\n"
            set state after
        } elseif {$state eq "inside" && $first in {X R C} && [llength [regexp -all -inline {\S+} $line]] >= 4} {
            dict incr counts $first
            append text $line \n
        } else {
            error "$where holds a line that is no part of an extracted pair: \"$line\""
        }
    }
    if {$state ne "after"} {
        error "$where holds no whole subcircuit"
    }
    if {[dict get $counts X] != 2} {
        error "$where holds [dict get $counts X] devices instead of the 2 fingers"
    }
    if {$variant eq "rc" && [dict get $counts R] == 0} {
        error "$where holds no resistor, so Magic found no resistance on the source and drain nets"
    }
    if {$variant eq "plain" && [dict get $counts R] > 0} {
        error "$where holds resistors, though it was extracted without them"
    }
    return [list $text $ports]
}

# Instance and sources of one pair in the resistance deck, on nodes of its own
proc una::fingers::bench {name ports} {
    set nodes [lmap port $ports {
        switch -regexp -- $port {
            {^drain$} {string cat drain}
            {^source[12]$} {string cat source}
            {^gate[12]?$} {string cat gate}
            {^body$} {string cat body}
            default {
                error "pair $name has a port \"$port\" that a finger pair does not have"
            }
        }
    }]
    foreach node {drain source gate body} {
        if {$node ni $nodes} {
            error "pair $name has no $node port"
        }
    }
    set nodes [lmap node $nodes {string cat ${node}_$name}]
    return "
x$name $nodes $name
vgate_$name gate_$name 0 {vdd}
vbody_$name body_$name 0 0
vsource_$name source_$name 0 0
vdrain_$name drain_$name 0 1m
"
}
