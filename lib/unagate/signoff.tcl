# Runs sign-off from the project root with its output passed straight through,
# and returns its exit status.
proc una::signoff {kit args} {
    una::kit $kit
    set config signoff/tgth_[una::kit::get tag].toml
    if {[auto_execok signoff] eq ""} {
        error "signoff is not on PATH"
    }
    flush stdout
    flush stderr
    set here [pwd]
    cd $una::root
    try {
        exec signoff run $config {*}$args >@ stdout 2>@ stderr
        set status 0
    } trap CHILDSTATUS {message options} {
        set status [lindex [dict get $options -errorcode] 2]
    } trap CHILDKILLED {message options} {
        error "signoff was killed by [lindex [dict get $options -errorcode] 2]"
    } finally {
        cd $here
    }
    return $status
}
