lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require tcltest
namespace import ::tcltest::*

package require unagate

set root $una::root
set una [file join $root bin una]
set scratch [file join $root build tests signoff-[pid]]
set stubs [file join $scratch bin]
set record [file join $scratch record.txt]
file mkdir $stubs

# Stub that records its folder and arguments, prints bytes that a text
# channel would alter, and exits with STUB_STATUS.
set stub [file join $stubs signoff]
set channel [open $stub w]
puts $channel {#!/bin/sh
pwd > "$STUB_RECORD"
printf '%s\n' "$@" >> "$STUB_RECORD"
printf 'report\r\n\ttab \342\202\254\000 end without newline'
printf 'stub stderr\r\n' >&2
exit "$STUB_STATUS"}
close $channel
file attributes $stub -permissions 0755
set expectedOut "report\r\n\ttab \xe2\x82\xac\x00 end without newline"
set expectedErr "stub stderr\r\n"

proc bytes {path} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    return $data
}

# Unsetting the whole env array would cut its link to the process
# environment, so names are restored one by one.
proc restore_env {saved} {
    foreach name [array names ::env] {
        if {![dict exists $saved $name]} {
            unset ::env($name)
        }
    }
    dict for {name value} $saved {
        set ::env($name) $value
    }
}

# Runs bin/una with the stub first on PATH; returns exit status, stdout and stderr
proc una_signoff {status args} {
    set saved [array get ::env]
    set ::env(PATH) $::stubs:$::env(PATH)
    set ::env(STUB_STATUS) $status
    set ::env(STUB_RECORD) $::record
    set out [file join $::scratch out]
    set err [file join $::scratch err]
    try {
        set code 0
        exec [info nameofexecutable] $::una signoff {*}$args > $out 2> $err
    } trap CHILDSTATUS {message options} {
        set code [lindex [dict get $options -errorcode] 2]
    } finally {
        restore_env $saved
    }
    return [list $code [bytes $out] [bytes $err]]
}

proc recorded {} {
    split [string trimright [una::util::contents $::record] \n] \n
}

test signoff-pass "a passing sign-off exits 0 and its output passes through byte for byte" -body {
    lassign [una_signoff 0 sky130] code out err
    list $code [expr {$out eq $expectedOut}] [expr {$err eq $expectedErr}] [recorded]
} -result [list 0 1 1 [list $root run signoff/tgth_sky130.toml]]

test signoff-fail "a failing sign-off exits 1 and its output passes through byte for byte" -body {
    lassign [una_signoff 1 sky130] code out err
    list $code [expr {$out eq $expectedOut}] [expr {$err eq $expectedErr}]
} -result {1 1 1}

test signoff-status "another exit status is passed on as it is" -body {
    lindex [una_signoff 3 sky130] 0
} -result 3

test signoff-arguments "extra arguments follow the configuration, and SG13G2 has its own" -body {
    una_signoff 0 ihp-sg13g2 --only lvs "two words"
    recorded
} -result [list $root run signoff/tgth_sg13g2.toml --only lvs {two words}]

test signoff-nokit "an unknown kit never reaches sign-off" -setup {
    file delete -force $record
} -body {
    lassign [una_signoff 0 nokit] code out err
    list $code $out $err [file exists $record]
} -result [list 1 {} "una: unknown kit \"nokit\": known kits are sky130 and ihp-sg13g2\n" 0]

test signoff-return "una::signoff returns the exit status" -setup {
    set saved [array get env]
    set env(PATH) $stubs:$env(PATH)
    set env(STUB_RECORD) $record
    set quiet [file join $scratch quiet]
    file mkdir $quiet
    set channel [open [file join $quiet signoff] w]
    puts $channel "#!/bin/sh\nexit \"\$STUB_STATUS\""
    close $channel
    file attributes [file join $quiet signoff] -permissions 0755
    set env(PATH) $quiet:$env(PATH)
} -body {
    set results {}
    foreach status {0 1} {
        set env(STUB_STATUS) $status
        lappend results [una::signoff sky130]
    }
    set results
} -cleanup {
    restore_env $saved
} -result {0 1}

test signoff-not-on-path "a missing signoff command is an error" -setup {
    set saved [array get env]
    set bare [file join $scratch bare]
    file mkdir $bare
    # the kit still needs Python to read its limits
    set python [exec python3 -c {import sys; print(sys.executable)}]
    file link -symbolic [file join $bare python3] $python
    set env(PATH) $bare
    auto_reset
} -body {
    una::signoff sky130
} -cleanup {
    restore_env $saved
    auto_reset
} -returnCodes error -result {signoff is not on PATH}

file delete -force -- $scratch
cleanupTests
