package require json

namespace eval una {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
}

namespace eval una::util {}

# Tcl's own parsers accept nan, inf, hex and octal, so numbers are matched
# against plain decimal notation first and checked for overflow after.
proc una::util::number {value what} {
    set text [string trim $value]
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        error "$what: \"$value\" is not a finite number"
    }
    set number [scan $text %g]
    if {![string is double -strict $number] || $number != $number
            || abs($number) > 1.7976931348623157e308} {
        error "$what: \"$value\" is not a finite number"
    }
    return [expr {double($number)}]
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

# Atomic write
proc una::util::write {path text} {
    set path [file normalize $path]
    set folder [file dirname $path]
    file mkdir $folder
    set temporary [file join $folder .[file tail $path].[pid].[clock microseconds]]
    try {
        set channel [open $temporary {WRONLY CREAT EXCL}]
        try {
            fconfigure $channel -translation lf -encoding utf-8
            puts -nonewline $channel $text
        } finally {
            close $channel
        }
        file rename -force -- $temporary $path
    } on error {message options} {
        file delete -force -- $temporary
        return -options $options $message
    }
    return $path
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
import json, sys, tomllib
try:
    with open(sys.argv[1], "rb") as handle:
        data = tomllib.load(handle)
    text = json.dumps(data, allow_nan=False, default=str)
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
