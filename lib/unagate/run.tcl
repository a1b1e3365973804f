namespace eval una::run {
    # Folder of the latest run that passed, for callers that want its files
    variable last {}

    # Jobs whose output has ended, as index and copy error, for each batch
    variable finished {}
    variable batches 0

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
    set run [lindex [pool [list [list $deck {*}$args]] 0] 0]
    set last [dict get $run folder]
    return [dict get $run figures]
}

# Each job is a deck and una::run::deck's options. Returns a dict of figures
# and folder for each job, in the order of JOBS.
proc una::run::batch {jobs} {
    return [pool $jobs 1]
}

proc una::run::workers {} {
    set count [processors]
    if {![info exists ::env(UNA_JOBS)]} {
        return $count
    }
    set jobs $::env(UNA_JOBS)
    if {![regexp {^[0-9]+$} $jobs] || [string trimleft $jobs 0] eq ""} {
        error "UNA_JOBS must be a whole number of 1 or more, not \"$jobs\""
    }

    # Leading zeros go first, since expr reads 08 as a bad octal number.
    set jobs [string trimleft $jobs 0]
    if {$jobs < $count} {
        return $jobs
    }
    return $count
}

proc una::run::processors {} {
    if {[auto_execok nproc] ne ""} {
        set count [string trim [exec nproc]]
    } elseif {[file readable /proc/cpuinfo]} {
        set count [regexp -all -line {^processor\s*:} [una::util::contents /proc/cpuinfo]]
    } else {
        error "cannot count the processors: nproc is not on PATH and /proc/cpuinfo cannot be read"
    }
    if {![regexp {^[0-9]+$} $count] || $count < 1} {
        error "cannot count the processors: found \"$count\""
    }
    return $count
}

# Runs the jobs on at most [workers] ngspice processes at once. Every job is
# checked and given its run folder before the first process starts. After a
# failure the running jobs finish and no new one starts.
proc una::run::pool {jobs numbered} {
    variable finished
    variable batches

    set workers [workers]
    set count [llength $jobs]
    if {$count == 0} {
        return {}
    }
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    set environment [una::kit::get environment]

    # Checks and run folders
    set runs {}
    try {
        foreach job $jobs {
            if {[llength $job] == 0} {
                error "a job needs at least a deck"
            }
            set run [prepare {*}$job]
            dict set run folder [una::util::folder [dict get $run name] [dict get $run files]]
            dict unset run files
            lappend runs $run
        }
    } on error {message options} {
        foreach run $runs {
            file delete -force -- [dict get $run folder]
        }
        if {$numbered} {
            set message "job [expr {[llength $runs] + 1}] of $count: $message"
        }
        return -code error -errorcode [dict get $options -errorcode] $message
    }

    # Runs
    set batch [incr batches]
    dict set finished $batch {}
    set results [lrepeat $count {}]
    set failures {}
    set running {}
    set next 0
    try {
        while 1 {
            while {[dict size $failures] == 0 && $next < $count && [dict size $running] < $workers} {
                try {
                    dict set running $next [start $batch $next [lindex $runs $next] $environment]
                } on error {message} {
                    dict set failures $next $message
                }
                incr next
            }
            if {[dict size $running] == 0} {
                break
            }
            if {[llength [dict get $finished $batch]] == 0} {
                vwait [namespace current]::finished
            }
            set ended [dict get $finished $batch]
            dict set finished $batch {}
            foreach end $ended {
                lassign $end index problem
                set run [lindex $runs $index]
                set channels [dict get $running $index]
                dict unset running $index
                try {
                    set log [file join [dict get $run folder] ngspice.log]
                    set status [reap [dict get $run where] $log {*}$channels $problem]
                    lset results $index [dict create \
                        figures [figures [dict get $run where] $log $status [dict get $run required]] \
                        folder [dict get $run folder]]
                } on error {message} {
                    dict set failures $index $message
                }
            }
        }
    } on error {message options} {
        # Only a fault of the pool itself gets here. Closing a pipe waits for
        # its ngspice, and every folder of the batch goes, as after a failed run.
        dict for {index channels} $running {
            foreach channel $channels {
                catch {chan configure $channel -blocking 1}
                catch {close $channel}
            }
        }
        foreach run $runs {
            file delete -force -- [dict get $run folder]
        }
        return -options $options $message
    } finally {
        dict unset finished $batch
    }

    # A failed or unstarted job leaves no folder, and the first failure in job
    # order is the one reported.
    if {[dict size $failures] == 0} {
        return $results
    }
    for {set index 0} {$index < $count} {incr index} {
        if {[dict exists $failures $index] || $index >= $next} {
            file delete -force -- [dict get [lindex $runs $index] folder]
        }
    }
    set first [lindex [lsort -integer [dict keys $failures]] 0]
    set message [dict get $failures $first]
    if {$count > 1} {
        append message "\n(other jobs: [expr {[dict size $failures] - 1}] failed, [expr {$count - $next}] not started)"
    }
    error $message
}

# The deck, header and .spiceinit of one run, and what its log is read for
proc una::run::prepare {deck args} {
    set options [una::util::options una::run::deck $args \
        {-corner tt -cells {} -params {} -name {} -require {} -header {}}]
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
    # A header file given with -header, such as sign-off's, brings the
    # models, the temperature and the supply of its corner in place of ours.
    set header {}
    set given [dict get $options -header]
    if {$given ne ""} {
        set given [una::util::path $given]
        if {![file isfile $given]} {
            error "header file \"[una::util::relative $given]\" does not exist"
        }
        append header ".include \"$given\"\n"
    } else {
        if {"vdd" in $missing} {
            append header ".param vdd=[una::util::decimal [dict get $parameters vdd]]\n"
        }
        append header ".temp [una::util::decimal [dict get $corner temp]]\n"
        append header ".lib \"[una::kit::get model]\" [una::kit::section [dict get $corner process]]\n"
        foreach kind {res cap} {
            set line [dict get [una::kit::get passives] $kind [dict get $corner $kind]]
            switch -- [lindex $line 0] {
                include {append header ".include \"[lindex $line 1]\"\n"}
                lib {append header ".lib \"[lindex $line 1]\" [lindex $line 2]\n"}
            }
        }
    }
    foreach parameter $missing {
        if {$parameter ne "vdd"} {
            error "deck \"$where\" has no parameter \"$parameter\" in its top-level .param lines"
        }
    }
    append header ".include \"$cells\"\n"

    # A deck that holds out with tgth_cap on a cells file of the switch alone,
    # such as a schematic of -verify or the proof or a known-answer fixture,
    # takes the hold capacitor's schematic.
    if {[regexp -nocase -line {^\s*x\S*\s.*\stgth_cap\s*$} $body]
            && ![regexp -nocase -line {^\s*\.subckt\s+tgth_cap\s} [una::util::contents $cells]]} {
        append header [una::netlist::capacitor]
    }

    # Likewise a deck that clocks the switch through tgth_clkgen takes the
    # clock generator's schematic of the committed sizing.
    if {[regexp -nocase -line {^\s*x\S*\s.*\stgth_clkgen\s*$} $body]
            && ![regexp -nocase -line {^\s*\.subckt\s+tgth_clkgen\s} [una::util::contents $cells]]} {
        append header [una::netlist::clkgen [una::netlist::sizing]]
    }

    # Run folder files
    set init "set num_threads=1\nset rndseed=1\n"
    set kitinit [una::kit::get spiceinit]
    if {$kitinit ne ""} {
        append init [una::util::contents $kitinit] \n
    }
    set file [file tail $path]
    return [dict create where $where name $name file $file required [dict get $options -require] \
        files [dict create .spiceinit $init $file $title$header$body]]
}

# Starts ngspice on one run in its folder, with the kit's environment, and
# copies its output to ngspice.log in the background. The caller's folder and
# environment are back in place before this returns.
proc una::run::start {batch index run environment} {
    set folder [dict get $run folder]
    set log [open [file join $folder ngspice.log] w]
    set saved [una::util::setenv $environment]
    set here [pwd]
    try {
        cd $folder
        set pipe [open |[list ngspice -b [dict get $run file] < /dev/null 2>@1] r]
    } on error {message options} {
        close $log
        return -options $options $message
    } finally {
        cd $here
        una::util::restoreenv $saved
    }
    chan configure $pipe -translation binary
    chan configure $log -translation binary
    chan copy $pipe $log -command [list una::run::ended $batch $index]
    return [list $pipe $log]
}

proc una::run::ended {batch index bytes {problem {}}} {
    variable finished
    dict lappend finished $batch [list $index $problem]
}

# Closes a finished run's channels and returns ngspice's exit status. The
# copy ends when ngspice closes its output, so the close that waits for the
# process is short.
proc una::run::reap {where log pipe channel problem} {
    set unwritten [catch {close $channel} written]
    chan configure $pipe -blocking 1
    try {
        close $pipe
        set status 0
    } trap CHILDSTATUS {message options} {
        set status [lindex [dict get $options -errorcode] 2]
    } trap CHILDKILLED {message options} {
        set message "ngspice was killed by [lindex [dict get $options -errorcode] 2] on $where"
        set ending [una::util::tail $log 10]
        if {$ending ne ""} {
            append message ", ending:\n$ending"
        }
        error $message
    }
    if {$problem ne ""} {
        error "cannot read the output of ngspice on $where: $problem"
    }
    if {$unwritten} {
        error "cannot write the log of $where: $written"
    }
    return $status
}

# A corner of the specification by name, or any other as a dict of process,
# vdd and temp, with res and cap nominal unless given
proc una::run::corner {corner} {
    if {[llength $corner] == 1} {
        return [una::kit::corner $corner]
    }
    if {[llength $corner] % 2 != 0} {
        error "corner \"$corner\" is neither a corner name nor a list of process, vdd and temp"
    }
    foreach key [dict keys $corner] {
        if {$key ni {process vdd temp res cap}} {
            error "corner \"$corner\": unknown key \"$key\": a corner has process, vdd and temp, and may have res and cap"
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
    set result [dict create process [dict get $corner process] vdd $vdd \
        temp [una::util::number [dict get $corner temp] "corner temp"] res nominal cap nominal]
    foreach kind {res cap} {
        if {[dict exists $corner $kind]} {
            set name [dict get $corner $kind]
            if {![dict exists [una::kit::get passives] $kind $name]} {
                error "corner \"$corner\": kit [una::kit] has no $kind corner \"$name\": known are [join [dict keys [dict get [una::kit::get passives] $kind]] {, }]"
            }
            dict set result $kind $name
        }
    }
    return $result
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
