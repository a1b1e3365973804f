#!/usr/bin/env tclsh
# SG13G2 gates whose pMOS well is switched, wider than make size's short
# list, held to their benches on their schematics as una::size -verify holds
# its candidates: each takes its dummies, driver, edge, well switches and
# wait from the search's full prediction, then two rounds of trim on
# simulated pedestal curves, then every row.
#
# usage: tclsh tests/cases/study/well.tcl ?LN LP WN WP FINGER ...?
# Without arguments it runs the three wide gates that the design review's
# fourth attempt quotes (Sizing on the benches, SG13G2).
set root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
lappend auto_path [file join $root lib]
package require unagate

set gates $argv
if {[llength $gates] == 0} {
    set gates {0.25 0.13 12 16 2  0.25 0.13 16 22 2  0.25 0.13 10 20 2}
}
if {[llength $gates] % 5 != 0} {
    puts stderr "usage: tclsh tests/cases/study/well.tcl ?LN LP WN WP FINGER ...?"
    exit 1
}

una::kit ihp-sg13g2
set char [una::util::path char]
set problem [una::size::problem {-vdd 1.2 -ch 1p -fclk 10meg -range {0.2 1} -thd -60}]
set limits [una::size::limits $problem]
set edges [dict get [una::size::edges $char $limits] edges]
set entries {}
foreach {ln lp wn wp finger} $gates {
    set sizing [dict create kit ihp-sg13g2 topology well style staggered ln $ln lp $lp \
        wn $wn wp $wp finger $finger kdn 0.5 kdp 0.5 driver 8 edge 100]
    lassign [una::size::complete $char $sizing $limits $edges] sizing figures
    lappend entries [list 0.0 [una::size::scores $figures $limits] $sizing $figures]
}
una::size::verify $char $entries $limits [llength $entries] \
    [una::util::path build/size/sg13g2/study-well-[pid]]
