# The project's own layout rules, each a KLayout Python script in rules/
# that reads a built GDS with the layers of the kit table

namespace eval una::rule {
    # each rule and the cell that it judges by default
    variable rules {centroid tgth_cap guard_ring tgth_switch}
}

# Runs rule NAME on kit KIT's built cell, or on GDS and CELL, and returns
# what the script printed. A script that ends non-zero, or that cannot
# start, is an error that carries its output.
proc una::rule {name kit args} {
    variable rule::rules
    if {![dict exists $rules $name]} {
        error "una::rule: unknown rule \"$name\": known rules are [join [dict keys $rules] { and }]"
    }
    if {[llength $args] > 2} {
        error "wrong # args: should be \"una::rule name kit ?gds? ?cell?\""
    }
    una::kit $kit
    set tag [una::kit::get tag]
    lassign $args gds cell
    if {$cell eq ""} {
        set cell [dict get $rules $name]
    }
    if {$gds eq ""} {
        set gds build/$tag/gds/$cell.gds
    }
    set gds [una::util::path $gds]
    if {![file isfile $gds]} {
        error "una::rule $name: GDS \"[una::util::relative $gds]\" does not exist; make views KIT=$kit draws it"
    }

    set command [list [rule::python] [una::util::path rules/$name.py] --gds $gds --cell $cell]
    foreach {key value} [rule::settings $name] {
        lappend command --set $key=[join $value ,]
    }
    try {
        set output [exec {*}$command 2>@1]
    } trap CHILDSTATUS {output} {
        regsub {\n?child process exited abnormally$} $output {} output
        error "una::rule $name on [una::util::relative $gds]: [string trimright $output]"
    } trap POSIX {message} {
        error "una::rule $name: [lindex $command 0] did not start: $message"
    }
    return $output
}

# The rule's keys from the kit table, each a layer (L/D), a list of layers
# or a number
proc una::rule::settings {name} {
    set rules [una::kit::get rules]
    if {![dict exists $rules $name]} {
        error "kit [una::kit::get name] has no $name entry under rules"
    }
    set settings [dict get $rules $name]
    if {[llength $settings] % 2 != 0} {
        error "kit [una::kit::get name] rules $name: \"$settings\" is not a list of keys and values"
    }
    return $settings
}

# KLayout's Python: PYTHON_EXE where it is set, else python3
proc una::rule::python {} {
    if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
        return $::env(PYTHON_EXE)
    }
    set found [auto_execok python3]
    if {$found eq ""} {
        error "una::rule: neither PYTHON_EXE nor python3 names a Python with the klayout module"
    }
    return [lindex $found 0]
}
