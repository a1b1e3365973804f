lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require tcltest
namespace import ::tcltest::*

package require unagate

set scratch [file join $una::root build tests util-[pid]]
file mkdir $scratch

proc put {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc hidden {} {
    lsearch -all -inline -not -exact [glob -nocomplain -directory $::scratch -tails .?*] ..
}

# number: accepted
foreach {name value expected} {
    integer 1 1.0
    negative -2.5e-3 -0.0025
    padded { 0.5 } 0.5
} {
    test util-number-$name "number accepts $value" -body {
        una::util::number $value test
    } -result $expected
}

# number: refused
foreach {name value} {
    nan nan
    inf inf
    minus-inf -Inf
    hex 0x10
    empty {}
    two-words {1 2}
    overflow 1e999
    word volt
} {
    test util-number-refuses-$name "number refuses \"$value\"" -body {
        una::util::number $value figure
    } -returnCodes error -result "figure: \"$value\" is not a finite number"
}

# toml
test util-toml-good "a good TOML file is read" -body {
    set data [una::util::toml [put good.toml "kit = \"sky130\"\n\[\[corner\]\]\nname = \"tt\"\nvdd = 1.8\n"]]
    list [dict get $data kit] [dict get [lindex [dict get $data corner] 0] vdd]
} -result {sky130 1.8}

test util-toml-missing "a missing TOML file is refused" -body {
    una::util::toml [file join $scratch missing.toml]
} -returnCodes error -match glob -result {TOML file "*missing.toml" does not exist}

test util-toml-garbled "a garbled TOML file is refused with the parser's message" -body {
    una::util::toml [put garbled.toml "kit = \"sky130\nvdd = = 1\n"]
} -returnCodes error -match glob -result {cannot read TOML file "*garbled.toml": TOMLDecodeError: *}

test util-toml-nan "nan in a TOML file comes through as text, so number refuses it" -body {
    set data [una::util::toml [put nan.toml "vdd = nan\ntemp = -inf\n"]]
    list [dict get $data vdd] [dict get $data temp] [catch {una::util::number [dict get $data vdd] vdd}]
} -result {nan -inf 1}

# atomic write
test util-write-replaces "write replaces a file and leaves no temporary file" -body {
    set path [put written.txt old]
    una::util::write $path new
    list [una::util::contents $path] [hidden]
} -result {new {}}

test util-write-fails-clean "a write that cannot finish leaves nothing behind" -body {
    set blocker [put blocker ""]
    set failed [catch {una::util::write [file join $blocker inside.txt] text}]
    list $failed [hidden] [file isfile $blocker]
} -result {1 {} 1}

# options
test util-options-no-value "an option without a value is refused" -body {
    una::util::options cmd {-corner} {-corner tt}
} -returnCodes error -result {cmd: option -corner has no value}

test util-options-unknown "an unknown option is refused" -body {
    una::util::options cmd {-colour red} {-corner tt}
} -returnCodes error -result {cmd: unknown option "-colour": known options are -corner}

file delete -force -- $scratch
# Four processes make 25 run folders each under one name at the same time.
# Every folder must be its own, holding only the one file its maker wrote.
test util-folder-race "run folders made at once by several processes never collide" -body {
    set root [file join $scratch race]
    file mkdir $root
    set script {
        lappend auto_path [lindex $argv 0]
        package require unagate
        set una::root [lindex $argv 1]
        for {set index 0} {$index < 25} {incr index} {
            una::util::folder race [dict create owner "[pid] $index"]
        }
    }
    set file [put race.tcl $script]
    set channels {}
    foreach worker {1 2 3 4} {
        lappend channels [open |[list [info nameofexecutable] $file [file join $una::root lib] $root 2>@1] r]
    }
    set output {}
    foreach channel $channels {
        append output [read $channel]
        close $channel
    }
    if {$output ne ""} {
        error "a worker printed: $output"
    }
    set folders [glob -directory [file join $root build runs] -types d race-*]
    set owners {}
    set strays {}
    foreach folder $folders {
        set contents [glob -nocomplain -directory $folder -tails * .*]
        set contents [lsearch -all -inline -not -regexp $contents {^\.\.?$}]
        if {$contents ne "owner"} {
            lappend strays [file tail $folder] $contents
        }
        lappend owners [una::util::contents [file join $folder owner]]
    }
    list [llength $folders] [llength [lsort -unique $owners]] $strays
} -result {100 100 {}}

# names chosen on an option
test util-chosen "known names given once come back in the order given" -body {
    una::util::chosen cmd -benches {droop ron} {ron droop} bench benches
} -result {droop ron}

test util-chosen-none "an empty choice is refused" -body {
    una::util::chosen cmd -benches {} {ron droop} bench benches
} -returnCodes error -result {cmd: -benches names no bench: known benches are ron, droop}

test util-chosen-unknown "an unknown name is refused with its own wording" -body {
    una::util::chosen cmd -styles {wavy} {standard} style styles "finger style"
} -returnCodes error -result {cmd: unknown finger style "wavy": known styles are standard}

test util-chosen-twice "a name given twice is refused" -body {
    una::util::chosen cmd -benches {ron droop ron} {ron droop} bench benches
} -returnCodes error -result {cmd: bench "ron" is given twice}

cleanupTests
