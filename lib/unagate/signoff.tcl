# Runs sign-off from the project root with its output passed straight through,
# and returns its exit status.
proc una::signoff {kit args} {
    una::kit $kit
    set config signoff/tgth_[una::kit::get tag].toml
    return [una::util::spawn $una::root {} - [list signoff run $config {*}$args]]
}
