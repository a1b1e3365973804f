# Post script of the thd bench: the DFT of the held and tracked samples that
# the deck wrote into its run folder ($SIGNOFF_DIR), printed as figures
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root lib]
package require unagate

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "thd: SIGNOFF_DIR is not set, so there is no run folder to read"
    exit 1
}
try {
    set figures [una::bench::distortion $env(SIGNOFF_DIR)]
} on error {message} {
    puts stderr "thd: $message"
    exit 1
}
dict for {name value} $figures {
    puts "$name = [format %.4f $value]"
}
