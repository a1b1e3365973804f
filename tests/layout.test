lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require tcltest
namespace import ::tcltest::*

package require unagate

set realRoot $una::root
set fixtures [file join $realRoot tests cases layout]
set scratch [file join $realRoot build tests layout-[pid]]

# Scratch project whose kit files end in a small layout layer
proc scratch_project {{layer 1}} {
    file delete -force -- $::scratch
    foreach folder {kits signoff design/sky130 cells} {
        file mkdir [file join $::scratch $folder]
    }
    foreach file [glob -directory [file join $::realRoot signoff] *.limits.toml] {
        file copy $file [file join $::scratch signoff]
    }
    file copy [file join $::realRoot tests cases sky130 starting tgth.size.tcl] [file join $::scratch design sky130]
    foreach file {box_label.tcl assembly.tcl} {
        file copy [file join $::fixtures $file] [file join $::scratch cells]
    }
    foreach tag {sky130 sg13g2} {
        set text [una::util::contents [file join $::realRoot kits $tag.tcl]]
        set marker [string first "\n# Layout layer" $text]
        if {$marker >= 0} {
            set text [string range $text 0 $marker]
        }
        if {$layer} {
            append text "\n# Layout layer\nnamespace eval kit {\n    proc metal {} {return metal1}\n}\n"
        }
        una::util::write [file join $::scratch kits $tag.tcl] $text
    }
}

proc in_scratch {script} {
    set una::root $::scratch
    try {
        uplevel 1 $script
    } finally {
        set una::root $::realRoot
    }
}

proc outputs {tag} {
    set folder [file join $::scratch build $tag]
    lsort [lmap file [glob -nocomplain -directory $folder -tails mag/* gds/* mag/.* gds/.*] {
        if {[file tail $file] in {. ..}} continue
        set file
    }]
}

proc text {path} {
    una::util::contents [file join $::scratch $path]
}

# GDS files start with a HEADER record: length 6, type 0x0002
proc gds_header {path} {
    set channel [open [file join $::scratch $path] rb]
    set bytes [read $channel 4]
    close $channel
    binary scan $bytes H* hex
    return $hex
}

# drawing
test layout-box "a fixture cell is drawn, saved and written as GDS" -setup {
    scratch_project
} -body {
    set written [in_scratch {una::layout sky130 -cells $fixtures box_label}]
    set mag [text build/sky130/mag/box_label.mag]
    list $written [outputs sky130] \
        [regexp {<< metal1 >>\nrect 0 0 500 100\n} $mag] \
        [regexp {rlabel metal1 0 0 500 100 0 out} $mag] \
        [gds_header build/sky130/gds/box_label.gds]
} -result {{build/sky130/gds/box_label.gds build/sky130/mag/box_label.mag} {gds/box_label.gds mag/box_label.mag} 1 1 00060002}

test layout-default-cells "with no names, every cell file in the folder is drawn, used cells first" -setup {
    scratch_project
} -body {
    in_scratch {una::layout sky130}
    list [outputs sky130] [regexp -all -line {^use box_label } [text build/sky130/mag/assembly.mag]]
} -result {{gds/assembly.gds gds/box_label.gds mag/assembly.mag mag/box_label.mag} 2}

test layout-used-cells-added "a cell that uses another brings it along" -setup {
    scratch_project
} -body {
    in_scratch {una::layout sky130 -cells $fixtures assembly}
    outputs sky130
} -result {gds/assembly.gds gds/box_label.gds mag/assembly.mag mag/box_label.mag}

test layout-stale "an old view at the output path is replaced" -setup {
    scratch_project
    una::util::write [file join $scratch build sky130 mag box_label.mag] "stale\n"
} -body {
    in_scratch {una::layout sky130 -cells $fixtures box_label}
    string match "magic\n*" [text build/sky130/mag/box_label.mag]
} -result 1

test layout-sg13g2 "the SG13G2 set-up draws the same fixture" -setup {
    scratch_project
} -body {
    in_scratch {
        una::kit ihp-sg13g2
        # the fixture reads the finger width from the kit's own sizing
        una::util::write [file join $scratch design sg13g2 tgth.size.tcl] \
            "set sizing {kit ihp-sg13g2 topology plain ln 0.13 lp 0.13 wn 12 wp 12 finger 2 kdn 0.5 kdp 0.5}\n"
        una::layout ihp-sg13g2 -cells $fixtures box_label
    }
    list [outputs sg13g2] [regexp {<< metal1 >>} [text build/sg13g2/mag/box_label.mag]] \
        [gds_header build/sg13g2/gds/box_label.gds]
} -result {{gds/box_label.gds mag/box_label.mag} 1 00060002}

# failures
test layout-broken "an error in a cell is raised with Magic's message and nothing is written" -setup {
    scratch_project
} -body {
    list [catch {in_scratch {una::layout sky130 -cells $fixtures box_label broken}} message] \
        [string match {Magic: broken fixture: no metal to draw with (log build/runs/layout_sky130-*/magic.log)} $message] \
        [outputs sky130]
} -result {1 1 {}}

test layout-bad-layer "a layer Magic does not know fails the run, though Magic raises no error" -setup {
    scratch_project
} -body {
    list [catch {in_scratch {una::layout sky130 -cells $fixtures box_label bad_layer}} message] \
        [string match {Magic: "Unrecognized layer: nolayer" (log build/runs/layout_sky130-*/magic.log)} $message] \
        [outputs sky130]
} -result {1 1 {}}

test layout-no-layer "a kit file without a layout layer is refused" -setup {
    scratch_project 0
} -body {
    in_scratch {una::layout sky130 -cells $fixtures box_label}
} -returnCodes error -result {kit sky130 has no layout layer yet}

test layout-missing-cell "a cell without a file is refused" -setup {
    scratch_project
} -body {
    in_scratch {una::layout sky130 -cells $fixtures box_label nothere}
} -returnCodes error -match glob -result {cell "nothere" has no file in */tests/cases/layout}

test layout-bad-sizing "a bad sizing is refused before Magic starts" -setup {
    scratch_project
    una::util::write [file join $scratch design sky130 tgth.size.tcl] \
        "set sizing {kit sky130 topology plain ln 0.17 lp 0.17 wn 50 wp 100 finger 3 kdn 0.45 kdp 0.45}\n"
} -body {
    list [catch {in_scratch {una::layout sky130 -cells $fixtures box_label}} message] $message \
        [file exists [file join $scratch build runs]]
} -result {1 {design/sky130/tgth.size.tcl: finger 3 is not in the kit's finger grid (1, 2, 5, 10)} 0}

test layout-tswitch "the switch cell refuses a T-switch, which it cannot draw" -setup {
    scratch_project
    una::util::write [file join $scratch design sky130 tgth.size.tcl] \
        "set sizing {kit sky130 topology tswitch style standard ln 0.17 lp 0.17 wn 50 wp 100 finger 5 kdn 0.45 kdp 0.45 driver 8}\n"
} -body {
    list [catch {in_scratch {una::layout sky130 -cells [file join $realRoot cells] tgth_switch}} message] $message \
        [outputs sky130]
} -match glob -result {1 {Magic: tgth_switch draws only the plain gate, and the sizing asks for a tswitch*} {}}

# Staggered strips, drawn with the real SKY130 layer on a 2 um two-finger
# nMOS: the contact runs 0.94 um either side of the centre, and a third of
# its 1.88 um, on the 5 nm grid, is 0.63 um.
proc stagger {ends} {
    set call [list apply {{ends} {
        una::kit sky130
        namespace eval :: [list source [una::layout::layer sky130]]
        cellname create stagger_test
        load stagger_test
        kit::mos nfet 2 0.17 2 0 0
        set spans [kit::stagger nfet 2 0.17 2 0 0 $ends]
        lmap span $spans {lmap value $span {format %.3f $value}}
    }} $ends]
    lindex [una::layout::magic layout_stagger $call] 1
}

test layout-staggered "each strip keeps a third of its contact at the end asked for" -body {
    stagger {top bottom top}
} -result {{0.310 0.940} {-0.940 -0.310} {0.310 0.940}}

test layout-staggered-count "a list of ends that misses a strip is refused" -body {
    stagger {top bottom}
} -returnCodes error -match glob -result {Magic: kit::stagger: 2 fingers have 3 strips, and 2 ends were given (log *)}

test layout-staggered-end "an end that is neither top nor bottom is refused" -body {
    stagger {top middle top}
} -returnCodes error -match glob -result {Magic: kit::stagger: a strip's end is top or bottom, not "middle" (log *)}

# The same on SG13G2, with the kit's generator: a 2 um finger's contact runs
# 0.93 um either side of the centre, so a third of it is 0.62 um. Under
# 1.19 um the third would leave less Metal1 than its minimum area of
# 0.09 um2 on the 0.26 um strip, and the kept contact grows to 0.35 um.
proc stagger_sg13g2 {w ends} {
    set call [list apply {{w ends} {
        una::kit ihp-sg13g2
        namespace eval :: [list source [una::layout::layer sg13g2]]
        cellname create stagger_test
        load stagger_test
        kit::mos nfet $w 0.13 2 0 0
        set spans [kit::stagger nfet $w 0.13 2 0 0 $ends]
        lmap span $spans {lmap value $span {format %.3f $value}}
    }} $w $ends]
    set before [una::kit::get name]
    una::kit ihp-sg13g2
    try {
        lindex [una::layout::magic layout_stagger $call] 1
    } finally {
        una::kit $before
    }
}

test layout-staggered-sg13g2 "an SG13G2 strip keeps a third of its contact at the end asked for" -body {
    stagger_sg13g2 2 {top bottom top}
} -result {{0.310 0.930} {-0.930 -0.310} {0.310 0.930}}

test layout-staggered-sg13g2-area "a narrow SG13G2 strip keeps enough contact for the Metal1 minimum area" -body {
    stagger_sg13g2 0.8 {bottom top bottom}
} -result {{-0.330 0.020} {-0.020 0.330} {-0.330 0.020}}

test layout-staggered-sg13g2-short "an SG13G2 finger too short for the kept contact is refused" -body {
    stagger_sg13g2 0.4 {top bottom top}
} -returnCodes error -match glob -result {Magic: kit::stagger: a staggered strip needs 0.35 um of contact, and a 0.4 um finger has 0.26 um (log *)}

test layout-staggered-sg13g2-count "a list of ends that misses an SG13G2 strip is refused" -body {
    stagger_sg13g2 2 {top bottom}
} -returnCodes error -match glob -result {Magic: kit::stagger: 2 fingers have 3 strips, and 2 ends were given (log *)}

test layout-unknown-option "an unknown option is refused" -body {
    una::layout sky130 -cell $fixtures
} -returnCodes error -result {una::layout: unknown option "-cell": the only option is -cells}

test layout-command-line "una layout reports a bad cell on stderr and exits 1" -body {
    set status [catch {exec [info nameofexecutable] [file join $realRoot bin una] layout sky130 \
        -cells $fixtures nothere} message options]
    list $status [lindex [dict get $options -errorcode] 0] $message
} -result {1 CHILDSTATUS {una: cell "nothere" has no file in tests/cases/layout}}

file delete -force -- $scratch
cleanupTests
