package require json

namespace eval una {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
}

namespace eval una::util {
    # Plain decimal notation, the only form a figure or value may take
    variable numeral {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

# Tcl's own parsers accept nan, inf, hex and octal, so numbers are matched
# against plain decimal notation first and checked for overflow after.
proc una::util::number {value what} {
    variable numeral
    set text [string trim $value]
    if {![regexp "^$numeral\$" $text]} {
        error "$what: \"$value\" is not a finite number"
    }
    set number [scan $text %g]
    if {![string is double -strict $number] || $number != $number
            || abs($number) > 1.7976931348623157e308} {
        error "$what: \"$value\" is not a finite number"
    }
    return [expr {double($number)}]
}

# A number with an optional SPICE scale suffix, as in 1p or 10meg
proc una::util::quantity {value what} {
    variable numeral
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set text [string tolower [string trim $value]]
    if {![regexp "^($numeral)(t|g|meg|k|m|u|n|p|f)?\$" $text -> number suffix]} {
        error "$what: \"$value\" is not a finite number"
    }
    set number [number $number $what]
    if {$suffix ne ""} {
        set number [expr {$number * [dict get $scales $suffix]}]
    }
    return $number
}

proc una::util::decimal {value} {
    return [format %.12g $value]
}

proc una::util::relative {path} {
    set path [file normalize $path]
    set prefix $una::root/
    if {[string first $prefix $path] == 0} {
        return [string range $path [string length $prefix] end]
    }
    return $path
}

proc una::util::path {path} {
    if {[file pathtype $path] eq "absolute"} {
        return [file normalize $path]
    }
    return [file normalize [file join $una::root $path]]
}

# Calls COMMAND with a fresh file name beside PATH appended, then renames that
# file onto PATH. On an error the temporary file is removed.
proc una::util::replace {path command} {
    set path [file normalize $path]
    set folder [file dirname $path]
    file mkdir $folder
    set temporary [file join $folder .[file tail $path].[pid].[clock microseconds]]
    try {
        {*}$command $temporary
        file rename -force -- $temporary $path
    } on error {message options} {
        file delete -force -- $temporary
        return -options $options $message
    }
    return $path
}

# Atomic write
proc una::util::write {path text} {
    return [replace $path [list una::util::put $text]]
}

proc una::util::put {text file} {
    set channel [open $file {WRONLY CREAT EXCL}]
    try {
        fconfigure $channel -translation lf -encoding utf-8
        puts -nonewline $channel $text
    } finally {
        close $channel
    }
}

proc una::util::contents {path} {
    set channel [open $path r]
    try {
        fconfigure $channel -encoding utf-8
        return [::read $channel]
    } finally {
        close $channel
    }
}

# TOML through Python
proc una::util::toml {path} {
    if {![file isfile $path]} {
        error "TOML file \"$path\" does not exist"
    }
    set script {
import json, math, sys, tomllib

# TOML allows nan and inf. They are passed on as text, so that the reader
# refuses them with the name of the key.
def clean(value):
    if isinstance(value, float) and not math.isfinite(value):
        return repr(value)
    if isinstance(value, dict):
        return {key: clean(item) for key, item in value.items()}
    if isinstance(value, list):
        return [clean(item) for item in value]
    return value

try:
    with open(sys.argv[1], "rb") as handle:
        data = tomllib.load(handle)
    text = json.dumps(clean(data), allow_nan=False, default=str)
except Exception as problem:
    sys.stderr.write(f"{type(problem).__name__}: {problem}\n")
    sys.exit(1)
sys.stdout.write(text)
}
    if {[auto_execok python3] eq ""} {
        error "cannot read TOML file \"$path\": python3 is not on PATH"
    }
    try {
        set text [exec python3 -c $script $path]
    } trap CHILDSTATUS {message} {
        set message [string map {"\nchild process exited abnormally" ""} $message]
        error "cannot read TOML file \"$path\": [string trim $message]"
    }
    return [json::json2dict $text]
}

# Options of the form -name value, checked against a dict of defaults
proc una::util::options {command arguments defaults} {
    set options $defaults
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments option]
        if {![dict exists $defaults $option]} {
            error "$command: unknown option \"$option\": known options are [join [dict keys $defaults] {, }]"
        }
        if {[llength $arguments] == 0} {
            error "$command: option $option has no value"
        }
        set arguments [lassign $arguments value]
        dict set options $option $value
    }
    return $options
}

# A list of names chosen on OPTION, each known and given once. ABOUT is put
# before "NAME" where a name is unknown.
proc una::util::chosen {command option chosen known noun plural {about {}}} {
    if {$about eq ""} {
        set about $noun
    }
    if {[llength $chosen] == 0} {
        error "$command: $option names no $noun: known $plural are [join $known {, }]"
    }
    foreach name $chosen {
        if {$name ni $known} {
            error "$command: unknown $about \"$name\": known $plural are [join $known {, }]"
        }
        if {[llength [lsearch -all -exact $chosen $name]] > 1} {
            error "$command: $noun \"$name\" is given twice"
        }
    }
    return $chosen
}

# Fresh folder build/runs/NAME-N holding FILES (a dict of name and text). The
# files are written under a temporary folder name first. Tcl's file rename
# moves a folder into one that already exists instead of failing, so each N is
# first claimed by creating build/claims/NAME-N exclusively, and two processes
# can never end up with the same folder. The claim goes once the folder
# stands, because the folder itself then keeps N taken.
proc una::util::folder {name files} {
    if {![regexp {^[A-Za-z0-9_.+-]+$} $name]} {
        error "run name \"$name\" may hold only letters, digits and _ . + -"
    }
    if {[dict size $files] == 0} {
        error "a run folder needs at least one file"
    }
    set runs [path build/runs]
    set claims [path build/claims]
    file mkdir $claims
    set temporary [file join $runs .$name.[pid].[clock microseconds]]
    file mkdir $temporary
    try {
        dict for {file text} $files {
            write [file join $temporary $file] $text
        }
        for {set attempt 0} {$attempt < 100} {incr attempt} {
            set last 0
            foreach existing [concat [glob -nocomplain -directory $runs -tails -- $name-*] \
                    [glob -nocomplain -directory $claims -tails -- $name-*]] {
                if {[regexp {^(.*)-([0-9]+)$} $existing -> prefix number]
                        && $prefix eq $name && [scan $number %d] > $last} {
                    set last [scan $number %d]
                }
            }
            set folder [file join $runs $name-[incr last]]
            if {[catch {open [file join $claims $name-$last] {WRONLY CREAT EXCL}} channel]} {
                continue
            }
            close $channel
            if {[file exists $folder]} {
                file delete -- [file join $claims $name-$last]
                continue
            }
            file rename -- $temporary $folder
            file delete -- [file join $claims $name-$last]
            return $folder
        }
        error "cannot make a run folder for \"$name\" under [relative $runs]"
    } on error {message options} {
        file delete -force -- $temporary
        return -options $options $message
    }
}

# Runs COMMAND in FOLDER with extra environment variables, its output going to
# LOG, or straight through when LOG is "-", and returns its exit status.
proc una::util::spawn {folder environment log command} {
    set program [lindex $command 0]
    if {[auto_execok $program] eq ""} {
        error "$program is not on PATH"
    }
    set saved [setenv $environment]
    set here [pwd]
    cd $folder
    try {
        if {$log eq "-"} {
            flush stdout
            flush stderr
            exec {*}$command < /dev/null >@ stdout 2>@ stderr
        } else {
            exec {*}$command < /dev/null > $log 2>@1
        }
        set status 0
    } trap CHILDSTATUS {message options} {
        set status [lindex [dict get $options -errorcode] 2]
    } trap CHILDKILLED {message options} {
        error "$program was killed by [lindex [dict get $options -errorcode] 2]"
    } finally {
        cd $here
        restoreenv $saved
    }
    return $status
}

# Sets the environment variables of a dict and returns what restoreenv needs to
# put the old values back
proc una::util::setenv {environment} {
    set saved {}
    foreach {name value} $environment {
        if {[info exists ::env($name)]} {
            dict set saved $name [list $::env($name)]
        } else {
            dict set saved $name {}
        }
        set ::env($name) $value
    }
    return $saved
}

proc una::util::restoreenv {saved} {
    dict for {name value} $saved {
        if {[llength $value] == 0} {
            unset -nocomplain ::env($name)
        } else {
            set ::env($name) [lindex $value 0]
        }
    }
}

# Copies a file into place through a temporary name in the target folder
proc una::util::install {source path} {
    return [replace $path [list file copy -- $source]]
}

proc una::util::tail {path lines} {
    if {![file isfile $path]} {
        return "(no log)"
    }
    set text [string trimright [contents $path]]
    return [join [lrange [split $text \n] end-[expr {$lines - 1}] end] \n]
}

# The value of NAME that a data file sets. The file runs in a safe
# interpreter with a command budget.
proc una::util::data {path name} {
    set child [interp create -safe]
    try {
        interp limit $child command -value 10000
        interp eval $child [contents $path]
        if {![interp eval $child [list info exists $name]]} {
            error "it does not set \"$name\""
        }
        return [interp eval $child [list set $name]]
    } finally {
        interp delete $child
    }
}
