lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require tcltest
package require json
namespace import ::tcltest::*

package require unagate
source [file join [file dirname [file normalize [info script]]] verdicts.tcl]

set realRoot $una::root
set scratch [file join $realRoot build tests fingers-[pid]]
file mkdir $scratch

# Strip conductors on each plane of Magic's extraction, as the layers whose
# image lies on that plane
set planes {
    sky130 {locali {locali ndiffc viali} metal1 {metal1 viali}}
    ihp-sg13g2 {metal1 {metal1 ndiffc}}
}

# Each kit's table is built once, with Magic's run folder kept for its cells.
set built {}

proc built {kit} {
    una::kit $kit
    if {![dict exists $::built $kit]} {
        set table [una::fingers -into [file join $::scratch built]]
        dict set ::built $kit [dict create table $table folder $una::fingers::last]
    }
    return [dict get $::built $kit]
}

proc rows {path} {
    set lines [split [string trimright [una::util::contents $path] \n] \n]
    set names [split [lindex $lines 1] \t]
    return [lmap line [lrange $lines 2 end] {
        set row {}
        foreach name $names value [split $line \t] {
            dict set row $name $value
        }
        set row
    }]
}

proc row {rows style width} {
    foreach row $rows {
        if {[dict get $row style] eq $style && [dict get $row w_um] == $width} {
            return $row
        }
    }
    error "no $style row at $width um"
}

# Every file under a folder, hidden ones included, so that a partial file
# left by a failed write shows up
proc files {folder} {
    set found {}
    foreach path [glob -nocomplain -directory $folder -types {f hidden} *] {
        lappend found $path
    }
    foreach path [glob -nocomplain -directory $folder -types f *] {
        lappend found $path
    }
    foreach path [concat [glob -nocomplain -directory $folder -types d *] \
            [glob -nocomplain -directory $folder -types {d hidden} *]] {
        if {[file tail $path] ni {. ..}} {
            lappend found {*}[files $path]
        }
    }
    return [lsort -unique $found]
}

proc magic_folders {tag} {
    lsort [glob -nocomplain -tails -directory [file join $una::root build runs] -- fingers_$tag-*]
}

# Tech file lines with their includes in place
proc tech_lines {path} {
    set lines {}
    foreach line [split [una::util::contents $path] \n] {
        if {[regexp {^\s*include\s+(\S+)\s*$} $line -> name]} {
            set included [file join [file dirname $path] $name]
            if {![file isfile $included]} {
                set included $included.tech
            }
            lappend lines {*}[tech_lines $included]
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Sidewall coupling of the nominal extraction style by plane, as its
# capacitance in aF/um and offset in um, read from the kit's Magic tech file
proc sidewall {} {
    set magicrc [una::kit::get magicrc]
    set tech [file join [file dirname $magicrc] [file rootname [file tail $magicrc]].tech]
    set coefficients {}
    set inside 0
    set styles 0
    set variants *
    foreach line [tech_lines $tech] {
        set words [regexp -all -inline {\S+} [lindex [split $line #] 0]]
        if {[llength $words] == 0} {
            continue
        }
        if {!$inside} {
            set inside [expr {$words eq "extract"}]
            continue
        }
        switch -- [lindex $words 0] {
            end {
                break
            }
            style {
                if {[incr styles] > 1} {
                    break
                }
                set variants *
            }
            variants {
                set variants [split [lindex $words 1] ,]
            }
            defaultsidewall {
                if {"()" ni $variants && $variants ne "*"} {
                    continue
                }
                lassign $words - types plane capacitance offset
                if {$offset eq ""} {
                    set offset 0
                }
                if {[dict exists $coefficients $plane]} {
                    error "$tech gives the sidewall of plane $plane twice"
                }
                dict set coefficients $plane [list \
                    [una::util::number $capacitance "sidewall of $plane"] \
                    [una::util::number $offset "sidewall offset of $plane"]]
            }
        }
    }
    return $coefficients
}

# Source, drain and source strip on each plane of a saved pair, in um, as
# the bounds of the plane's layers beside the channel
proc strips {path planes width} {
    set shapes {}
    set layer {}
    foreach line [split [una::util::contents $path] \n] {
        if {[regexp {^<< (\S+) >>$} $line -> layer]} {
            continue
        }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x0 y0 x1 y1]} {
            dict lappend shapes $layer [list $x0 $y0 $x1 $y1]
        }
    }
    lassign [bounds [dict get $shapes nmos]] - bottom - top
    lassign [bounds [dict get $shapes ndiff]] left - right
    set scale [expr {$width / double($top - $bottom)}]

    set result {}
    dict for {plane layers} $planes {
        set spans {}
        foreach layer $layers {
            foreach rectangle [expr {[dict exists $shapes $layer] ? [dict get $shapes $layer] : {}}] {
                lassign $rectangle x0 y0 x1 y1
                if {$y1 > $bottom && $y0 < $top && $x0 >= $left && $x1 <= $right} {
                    lappend spans $rectangle
                }
            }
        }
        set merged {}
        foreach rectangle [lsort -integer -index 0 $spans] {
            if {[llength $merged] > 0 && [lindex $rectangle 0] <= [lindex $merged end 2]} {
                lset merged end [bounds [list [lindex $merged end] $rectangle]]
            } else {
                lappend merged $rectangle
            }
        }
        if {[llength $merged] != 3} {
            error "[file tail $path] has [llength $merged] strips on plane $plane"
        }
        dict set result $plane [lmap rectangle $merged {
            lmap value $rectangle {expr {$value * $scale}}
        }]
    }
    return $result
}

proc bounds {rectangles} {
    lassign [lindex $rectangles 0] left bottom right top
    foreach rectangle $rectangles {
        lassign $rectangle x0 y0 x1 y1
        set left [expr {min($left, $x0)}]
        set bottom [expr {min($bottom, $y0)}]
        set right [expr {max($right, $x1)}]
        set top [expr {max($top, $y1)}]
    }
    return [list $left $bottom $right $top]
}

# Parallel-strip estimate in fF/um of device width: each facing pair of
# strips couples cap * length / (spacing + offset) on every plane
proc estimate {strips coefficients width} {
    set total 0.0
    dict for {plane list} $strips {
        lassign [dict get $coefficients $plane] capacitance offset
        foreach {first second} [list {*}[lrange $list 0 1] {*}[lrange $list 1 2]] {
            set spacing [expr {[lindex $second 0] - [lindex $first 2]}]
            set length [expr {min([lindex $first 3], [lindex $second 3]) - max([lindex $first 1], [lindex $second 1])}]
            set total [expr {$total + $capacitance * $length / ($spacing + $offset)}]
        }
    }
    return [expr {$total / 1000.0 / (2 * $width)}]
}

# Scratch project whose SKY130 layout layer ends in PLANTED
proc scratch_project {name planted} {
    set root [file join $::scratch $name]
    file delete -force -- $root
    foreach folder {kits signoff} {
        file mkdir [file join $root $folder]
    }
    foreach file [glob -directory [file join $::realRoot signoff] *.limits.toml] {
        file copy $file [file join $root signoff]
    }
    set text [una::util::contents [file join $::realRoot kits sky130.tcl]]
    una::util::write [file join $root kits sky130.tcl] "$text\n$planted\n"
    file copy [file join $::realRoot kits layout.tcl] [file join $root kits]
    return $root
}

# Signoff's drc verdict on each pair of a Magic run folder, from a scratch
# project at ROOT that holds the pairs' GDS under a configuration named like
# the kit's
proc judge {folder root} {
    set name tgth_[una::kit::get tag]
    foreach sub {signoff pairs} {
        file mkdir [file join $root $sub]
    }
    file copy -force [file join $::realRoot signoff $name.limits.toml] [file join $root signoff]
    set config "include = \"signoff/$name.limits.toml\"\n"
    set cells {}
    foreach style $una::fingers::styles {
        foreach width [una::kit::get fingers] {
            set cell [una::fingers::cell_name $style $width]
            file copy -force [file join $folder $cell.gds] [file join $root pairs]
            append config "\n\[\[cell\]\]\nname = \"$cell\"\nlayout = \"pairs/{cell}.gds\"\n"
            lappend cells $cell
        }
    }
    una::util::write [file join $root signoff $name.toml] $config

    # Sign-off run
    set log [file join $root signoff.log]
    set status [una::util::spawn $root {} $log [list signoff run signoff/$name.toml --only drc]]
    set last [una::util::tail $log 8]
    if {$status ni {0 1}} {
        error "signoff exited with status $status:\n$last"
    }

    # Verdicts from the report
    set path [file join $root build signoff $name report.json]
    if {![file isfile $path]} {
        error "signoff exited with status $status and wrote no report.json:\n$last"
    }
    try {
        set report [json::json2dict [una::util::contents $path]]
        set verdicts [verdicts $report drc $cells]
    } on error {message} {
        error "cannot judge the pairs from signoff's report.json: $message\n$last"
    }
    if {($status != 0) != ("fail" in [dict values $verdicts])} {
        error "signoff exited with status $status on drc verdicts $verdicts:\n$last"
    }
    return $verdicts
}

proc in_root {root script} {
    set una::root $root
    try {
        uplevel 1 $script
    } finally {
        set una::root $::realRoot
    }
}

# the tables
foreach kit {sky130 ihp-sg13g2} {
    test fingers-table-$kit "the $kit table holds every style and finger width at the minimum L" -body {
        set table [dict get [built $kit] table]
        set lines [split [una::util::contents $table] \n]
        set grid {}
        set bad {}
        foreach row [rows $table] {
            lappend grid [dict get $row style] [dict get $row w_um]
            if {[dict get $row kit] ne $kit || [dict get $row l_um] != [una::kit::get lmin]
                    || [dict get $row fingers] != 2} {
                lappend bad $row
            }
            foreach column {c_sd_fF c_sd_fF_per_um r_series_ohm ron_device_ohm contact_share} {
                if {[una::util::number [dict get $row $column] $column] <= 0} {
                    lappend bad "$column [dict get $row $column]"
                }
            }
        }
        list [lindex $lines 0] [lindex $lines 1] $grid $bad
    } -result [list "# generated by una::fingers (tclsh bin/una fingers $kit)" \
        [join {kit style l_um w_um fingers c_sd_fF c_sd_fF_per_um r_series_ohm r_series_covers ron_device_ohm contact_share strips} \t] \
        {standard 1 standard 2 standard 5 standard 10 staggered 1 staggered 2 staggered 5 staggered 10} {}]

    test fingers-committed-$kit "the committed $kit table is the one that a rerun builds" -body {
        set tag [dict get $una::kit::known $kit]
        set committed [file join $realRoot char $tag fingers.tsv]
        expr {[una::util::contents [dict get [built $kit] table]] eq [una::util::contents $committed]}
    } -result 1

    # Each plane's sidewall term over the drawn strips. The fringe to other
    # layers is left out, so the estimate comes out a little low.
    test fingers-hand-$kit "standard $kit fingers couple within a factor of 1.5 of a parallel-strip estimate" -body {
        set run [built $kit]
        set coefficients [sidewall]
        set misses {}
        foreach width [una::kit::get fingers] {
            set extracted [dict get [row [rows [dict get $run table]] standard $width] c_sd_fF_per_um]
            set path [file join [dict get $run folder] [una::fingers::cell_name standard $width].mag]
            set ratio [expr {$extracted / [estimate [strips $path [dict get $planes $kit] $width] $coefficients $width]}]
            if {!($ratio >= 1 / 1.5 && $ratio <= 1.5)} {
                lappend misses $width [format %.3g $ratio]
            }
        }
        set misses
    } -result {}

    test fingers-signoff-$kit "every $kit pair passes signoff's drc" -body {
        set run [built $kit]
        set verdicts [judge [dict get $run folder] [file join $scratch signoff-$kit]]
        dict filter $verdicts value fail
    } -result {}

    test fingers-staggered-$kit "staggered $kit fingers couple less per um than standard ones" -body {
        set rows [rows [dict get [built $kit] table]]
        set misses {}
        foreach width [una::kit::get fingers] {
            set standard [dict get [row $rows standard $width] c_sd_fF_per_um]
            set staggered [dict get [row $rows staggered $width] c_sd_fF_per_um]
            if {!($staggered < $standard)} {
                lappend misses $width $staggered $standard
            }
        }
        set misses
    } -result {}
}

# the extraction reader
test fingers-ext-unparsed "a line of the extraction that cannot be read fails the run" -body {
    set run [built sky130]
    set copy [file join $scratch unparsed.ext]
    una::util::write $copy "[una::util::contents [file join [dict get $run folder] pair_standard_5.ext]]mystery 1 2 3\n"
    una::fingers::coupling $copy sky130
} -returnCodes error -match glob -result {build/tests/fingers-*/unparsed.ext line * has an unknown keyword: "mystery 1 2 3"}

test fingers-ext-missing-net "an extraction without one of the nets fails the run" -body {
    set run [built sky130]
    set copy [file join $scratch missing.ext]
    set text [una::util::contents [file join [dict get $run folder] pair_standard_5.ext]]
    una::util::write $copy [string map {\"source2\" \"a_100_n500#\"} $text]
    una::fingers::coupling $copy sky130
} -returnCodes error -match glob -result {build/tests/fingers-*/missing.ext has no net source2: Magic found *}

# bad input
test fingers-no-kit "una::fingers needs a kit and writes nothing without one" -setup {
    set saved $una::kit::state
    set una::kit::state {}
} -body {
    list [catch {una::fingers -into [file join $scratch no-kit]} message] $message \
        [files [file join $scratch no-kit]]
} -cleanup {
    set una::kit::state $saved
} -match glob -result {1 {no kit selected*} {}}

test fingers-nokit "the made-up kit nokit is refused on the command line and nothing is written" -body {
    set status [catch {exec [info nameofexecutable] [file join $realRoot bin una] fingers \
        nokit -into [file join $scratch nokit]} message options]
    list $status [lindex [dict get $options -errorcode] 0] $message [files [file join $scratch nokit]]
} -result {1 CHILDSTATUS {una: unknown kit "nokit": known kits are sky130 and ihp-sg13g2} {}}

test fingers-unknown-style "an unknown style is refused before Magic starts" -body {
    una::kit sky130
    set before [magic_folders sky130]
    list [catch {una::fingers -styles {standard wavy} -into [file join $scratch style]} message] $message \
        [files [file join $scratch style]] [expr {[magic_folders sky130] eq $before}]
} -result {1 {una::fingers: unknown finger style "wavy": known styles are standard, staggered} {} 1}

test fingers-no-value "an option without a value is refused" -body {
    una::kit sky130
    una::fingers -into
} -returnCodes error -result {una::fingers: option -into has no value}

test fingers-magic-setup "a Magic set-up that loads no technology fails the run and writes nothing" -setup {
    set pdk [file join $scratch pdk]
    file mkdir [file join $pdk sky130A libs.tech magic]
    file link -symbolic [file join $pdk sky130A libs.tech combined] \
        [file join $env(PDK_ROOT) sky130A libs.tech combined]
    una::util::write [file join $pdk sky130A libs.tech magic sky130A.magicrc] "puts {no technology here}\n"
    set savedPdk $env(PDK_ROOT)
    set env(PDK_ROOT) $pdk
} -body {
    una::kit sky130
    list [catch {una::fingers -into [file join $scratch setup]} message] $message \
        [files [file join $scratch setup]]
} -cleanup {
    set env(PDK_ROOT) $savedPdk
    una::kit sky130
} -match glob -result {1 {Magic: invalid command name "sky130::*" (log build/runs/fingers_sky130-*/magic.log)} {}}

test fingers-magic-error "an error inside Magic fails the run and writes nothing" -setup {
    set root [scratch_project planted {proc kit::mos {args} {error "planted: no device today"}}]
} -body {
    in_root $root {
        una::kit sky130
        list [catch {una::fingers -into [file join $root out]} message] $message [files [file join $root out]]
    }
} -cleanup {
    una::kit sky130
} -match glob -result {1 {Magic: planted: no device today (log build/runs/fingers_sky130-*/magic.log)} {}}

# Every pair holds the sliver, which is narrower than metal1's minimum width
# on the kit's own rules.
test fingers-drc "a pair with a 0.05 um metal1 sliver is built, and fails signoff's drc" -setup {
    set root [scratch_project sliver {
rename kit::mos kit::generated_mos
proc kit::mos {args} {
    kit::generated_mos {*}$args
    kit::rect m1 -4 0 -3.95 0.05
}}]
} -body {
    in_root $root {
        una::kit sky130
        set table [una::fingers -into [file join $root out]]
        set verdicts [judge $una::fingers::last $root]
    }
    list [una::util::relative $table] [dict get $verdicts pair_standard_1] [dict filter $verdicts value pass]
} -cleanup {
    una::kit sky130
} -match glob -result {build/tests/fingers-*/sliver/out/sky130/fingers.tsv fail {}}

test fingers-shapes-lambda "a cell that Magic saves in lambda, with no magscale line, is refused" -body {
    una::kit sky130
    set call [list apply {{} {
        cellname create even_box
        load even_box
        units internal
        box values 0 0 200 100
        paint ndiff
        box values 40 0 60 100
        paint poly
        una::fingers::shapes
    }}]
    una::layout::magic fingers_lambda $call
} -returnCodes error -match glob -result {Magic: Magic saved even_box without a magscale line, so its coordinates are not in internal units (log *)}

file delete -force -- $scratch
cleanupTests
