namespace eval una::run {
    # Folder of the latest run that passed, for callers that want its files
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
        {\mfailed!$}
        {^Undefined parameter}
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
    set corner [corner [dict get $options -corner]]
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

    # Parameters: the corner's supply, then the caller's values
    set parameters [dict create vdd [dict get $corner vdd]]
    set given [dict get $options -params]
    if {[llength $given] % 2 != 0} {
        error "una::run::deck: -params needs name and value pairs, got \"$given\""
    }
    foreach {parameter value} $given {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $parameter]} {
            error "una::run::deck: \"$parameter\" is not a parameter name"
        }
        dict set parameters [string tolower $parameter] [una::util::number $value "parameter $parameter"]
    }

    set text [una::util::contents $path]
    set split [string first \n $text]
    if {[string trim $text] eq "" || $split < 0} {
        error "deck \"$where\" has no title line and body"
    }
    set title [string range $text 0 $split]
    set body [includes [string range $text [expr {$split + 1}] end] [file dirname $path]]
    lassign [edit $body $parameters] body missing

    # The supply goes into the header when the deck does not set it itself.
    set header {}
    foreach parameter $missing {
        if {$parameter ne "vdd"} {
            error "deck \"$where\" has no parameter \"$parameter\" in its top-level .param lines"
        }
        append header ".param vdd=[una::util::decimal [dict get $parameters vdd]]\n"
    }
    append header ".temp [una::util::decimal [dict get $corner temp]]\n"
    append header ".lib \"[una::kit::get model]\" [una::kit::section [dict get $corner process]]\n"
    append header ".include \"$cells\"\n"

    # Run folder
    set init "set num_threads=1\nset rndseed=1\n"
    set kitinit [una::kit::get spiceinit]
    if {$kitinit ne ""} {
        append init [una::util::contents $kitinit] \n
    }
    set file [file tail $path]
    set folder [una::util::folder $name [dict create .spiceinit $init $file $title$header$body]]

    # A failed run leaves no folder, so its message carries what the log showed.
    try {
        set log [file join $folder ngspice.log]
        set status [una::util::spawn $folder [una::kit::get environment] $log [list ngspice -b $file]]
        set figures [figures $where $log $status $required]
    } on error {message options} {
        file delete -force -- $folder
        return -options $options $message
    }
    set last $folder
    return $figures
}

# A corner of the specification by name, or any other as a dict of process,
# vdd and temp
proc una::run::corner {corner} {
    if {[llength $corner] == 1} {
        return [una::kit::corner $corner]
    }
    if {[llength $corner] % 2 != 0} {
        error "corner \"$corner\" is neither a corner name nor a list of process, vdd and temp"
    }
    foreach key [dict keys $corner] {
        if {$key ni {process vdd temp}} {
            error "corner \"$corner\": unknown key \"$key\": a corner has process, vdd and temp"
        }
    }
    foreach key {process vdd temp} {
        if {![dict exists $corner $key]} {
            error "corner \"$corner\" has no $key"
        }
    }
    una::kit::section [dict get $corner process]
    set vdd [una::util::number [dict get $corner vdd] "corner vdd"]
    if {$vdd <= 0} {
        error "corner \"$corner\": vdd must be above 0"
    }
    return [dict create process [dict get $corner process] vdd $vdd \
        temp [una::util::number [dict get $corner temp] "corner temp"]]
}

# Relative .include and .lib paths point into the deck's own folder, since the
# copy runs elsewhere.
proc una::run::includes {body folder} {
    set lines {}
    foreach line [split $body \n] {
        set section {}
        if {[regexp -nocase {^(\s*\.(?:include|inc)\s+)"?([^"\s]+)"?\s*$} $line -> command file]
                || [regexp -nocase {^(\s*\.lib\s+)"?([^"\s]+)"?(\s+\S+)\s*$} $line -> command file section]} {
            if {[file pathtype $file] eq "relative"} {
                set line "$command\"[file normalize [file join $folder $file]]\"$section"
            }
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# Sets each parameter wherever the deck's top-level .param lines assign it.
# A .param inside a subcircuit is local to it and is left alone. Returns the
# new body and the names that no top-level .param line assigns.
proc una::run::edit {body parameters} {
    set found {}
    set lines {}
    set depth 0
    set inside 0
    foreach line [split $body \n] {
        if {[regexp -nocase {^\s*\.subckt\s} $line]} {
            incr depth
        } elseif {[regexp -nocase {^\s*\.ends\M} $line]} {
            incr depth -1
        }
        if {[regexp -nocase {^\s*\.param\s} $line]} {
            set inside [expr {$depth == 0}]
        } elseif {!($inside && [regexp {^\s*\+} $line])} {
            set inside 0
        }
        if {$inside} {
            dict for {parameter value} $parameters {
                set pattern "(^|\[\\s,+\])($parameter)\\s*=\\s*(\\{\[^\}\]*\\}|'\[^'\]*'|\[^\\s,\]+)"
                if {[regsub -all -nocase -- $pattern $line "\\1\\2=[una::util::decimal $value]" line]} {
                    dict set found $parameter 1
                }
            }
        }
        lappend lines $line
    }
    set missing [lmap parameter [dict keys $parameters] {
        if {[dict exists $found $parameter]} continue
        set parameter
    }]
    return [list [join $lines \n] $missing]
}

# Figures printed as "name = value", after the log is searched for errors. A
# measure's result may carry more "word= value" pairs, as in "t = 2e-09 at= 1e-09".
proc una::run::figures {where log status required} {
    variable errors
    if {![file isfile $log]} {
        error "ngspice left no log for $where"
    }
    set figures {}
    set problems {}
    set garbled {}
    foreach line [split [una::util::contents $log] \n] {
        set line [string trim $line]
        if {[string match "Circuit: *" $line]} {
            continue
        }
        if {[regexp {^([A-Za-z_][A-Za-z0-9_.]*)\s*=(.*)$} $line -> figure rest]} {
            if {![regexp "^\\s*(\\S+)((?:\\s+\[a-z\]+=\\s*$una::util::numeral)*)\\s*\$" $rest -> value]} {
                lappend garbled "$where printed a line that is not a figure: \"$line\""
            } elseif {[dict exists $figures $figure]} {
                lappend garbled "$where prints $figure twice"
            } elseif {[catch {una::util::number $value $figure} parsed]} {
                lappend garbled "$where: $parsed in line \"$line\""
            } else {
                dict set figures $figure $parsed
            }
            continue
        }
        foreach pattern $errors {
            if {[regexp -- $pattern $line]} {
                lappend problems $line
                break
            }
        }
    }

    # ngspice's own errors first, since they usually explain the rest
    if {[llength $problems] > 0} {
        error "ngspice failed on $where: [join [lrange $problems 0 2] { / }]"
    }
    if {[llength $garbled] > 0} {
        error [lindex $garbled 0]
    }
    if {$status != 0} {
        error "ngspice exited with status $status on $where, ending:\n[una::util::tail $log 10]"
    }
    if {[dict size $figures] == 0} {
        error "$where printed no figure"
    }
    foreach figure $required {
        if {![dict exists $figures $figure]} {
            error "$where did not print $figure"
        }
    }
    return $figures
}
