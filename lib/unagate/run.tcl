namespace eval una::run {
    # Folder of the latest run, for callers that want its log
    variable last {}

    # ngspice error forms, matched against every line of the log
    variable errors {
        {(?i)\merror\M}
        {(?i)\mfatal\M}
        {could not find a valid modelname}
        {can't find model}
        {no such vector}
        {vector \S+ is not available}
        {(?i)timestep too small}
        {simulation\(s\) aborted}
        {Simulation interrupted}
    }
}

proc una::run::deck {deck args} {
    variable last
    set options [una::util::options una::run::deck $args \
        {-corner tt -cells {} -params {} -name {} -require {}}]
    set path [una::util::path $deck]
    set where [una::util::relative $path]
    if {![file isfile $path]} {
        error "deck \"$where\" does not exist"
    }

    # Corner and cells
    set corner [una::kit::corner [dict get $options -corner]]
    set cells [dict get $options -cells]
    if {$cells eq ""} {
        set cells design/[una::kit::get tag]/tgth.spice
    }
    set cells [una::util::path $cells]
    if {![file isfile $cells]} {
        error "cells file \"[una::util::relative $cells]\" does not exist"
    }
    set name [dict get $options -name]
    if {$name eq ""} {
        set name [file rootname [file tail $path]]
    }
    set required [dict get $options -require]

    # Header
    set parameters [dict create vdd [dict get $corner vdd]]
    set given [dict get $options -params]
    if {[llength $given] % 2 != 0} {
        error "una::run::deck: -params needs name and value pairs, got \"$given\""
    }
    foreach {parameter value} $given {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $parameter]} {
            error "una::run::deck: \"$parameter\" is not a parameter name"
        }
        dict set parameters $parameter [una::util::number $value "parameter $parameter"]
    }
    set header {}
    dict for {parameter value} $parameters {
        append header ".param $parameter=[una::util::decimal $value]\n"
    }
    append header ".temp [una::util::decimal [dict get $corner temp]]\n"
    append header ".lib \"[una::kit::get model]\" [una::kit::section [dict get $corner process]]\n"
    append header ".include \"$cells\"\n"

    set text [una::util::contents $path]
    set split [string first \n $text]
    if {[string trim $text] eq "" || $split < 0} {
        error "deck \"$where\" has no title line and body"
    }
    set copy [string range $text 0 $split]$header[string range $text [expr {$split + 1}] end]

    # Run folder
    set init "set num_threads=1\nset rndseed=1\n"
    set kitinit [una::kit::get spiceinit]
    if {$kitinit ne ""} {
        append init [una::util::contents $kitinit] \n
    }
    set file [file tail $path]
    set folder [una::util::folder $name [dict create .spiceinit $init $file $copy]]
    set last $folder
    set log [file join $folder ngspice.log]
    set status [una::util::spawn $folder [una::kit::get environment] $log [list ngspice -b $file]]

    return [figures $where $log $status $required]
}

# Figures printed as "name = value", after the log is searched for errors
proc una::run::figures {where log status required} {
    variable errors
    set logname [una::util::relative $log]
    if {![file isfile $log]} {
        error "ngspice left no log for $where"
    }
    set figures {}
    set problems {}
    foreach line [split [una::util::contents $log] \n] {
        set line [string trim $line]
        if {[string match "Circuit: *" $line]} {
            continue
        }
        if {[regexp {^([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(\S+)$} $line -> figure value]} {
            if {[dict exists $figures $figure]} {
                error "$where prints $figure twice (log $logname)"
            }
            if {[catch {una::util::number $value $figure} number]} {
                error "$where: $number in line \"$line\" (log $logname)"
            }
            dict set figures $figure $number
            continue
        }
        foreach pattern $errors {
            if {[regexp -- $pattern $line]} {
                lappend problems $line
                break
            }
        }
    }
    if {[llength $problems] > 0} {
        error "ngspice failed on $where: [join [lrange $problems 0 2] { / }] (log $logname)"
    }
    if {$status != 0} {
        error "ngspice exited with status $status on $where (log $logname):\n[una::util::tail $log 10]"
    }
    if {[dict size $figures] == 0} {
        error "$where printed no figure (log $logname)"
    }
    foreach figure $required {
        if {![dict exists $figures $figure]} {
            error "$where did not print $figure (log $logname)"
        }
    }
    return $figures
}
