# Verdicts of cells in one check of a signoff report.json, shared by the
# tests that judge drawn variants through signoff

# Each cell's verdict in one check. A failing cell's items are named
# CELL/RULE, one for each rule it breaks, and a passing cell's item is named
# CELL. A pass stands only when the whole check passed, so that a failing
# item beside the cells is not lost.
proc verdicts {report check cells} {
    if {![dict exists $report checks $check]} {
        error "no $check check"
    }
    set found {}
    foreach item [dict get $report checks $check items] {
        set status [dict get $item status]
        if {$status ni {pass fail}} {
            error "$check item [dict get $item name] has the verdict \"$status\""
        }
        set cell [lindex [split [dict get $item name] /] 0]
        if {![dict exists $found $cell] || $status eq "fail"} {
            dict set found $cell $status
        }
    }
    set verdicts {}
    foreach cell $cells {
        if {![dict exists $found $cell]} {
            error "no $cell item in the $check check"
        }
        dict set verdicts $cell [dict get $found $cell]
    }
    set status [dict get $report checks $check status]
    set failed [expr {"fail" in [dict values $verdicts]}]
    if {(!$failed && $status ne "pass") || ($failed && $status ne "fail")} {
        error "the $check check has the status \"$status\" on cell verdicts $verdicts"
    }
    return $verdicts
}
