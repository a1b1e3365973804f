lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require tcltest
namespace import ::tcltest::*

package require unagate
source [file join $una::root lib unagate fit.tcl]

set cases [file join $una::root tests cases fit]
set scratch [file join $una::root build tests fit-[pid]]
file mkdir $scratch

# Fixture folder copied to the scratch area, since a fit is written beside its table
proc stage {name {as {}}} {
    if {$as eq ""} {
        set as $name
    }
    set folder [file join $::scratch $as]
    file delete -force -- $folder
    file copy -- [file join $::cases $name] $folder
    return $folder
}

proc nmos {folder} {
    return [file join $folder sky130 nfet_01v8 tt 0.17_5.tsv]
}

proc pmos {folder} {
    return [file join $folder sky130 pfet_01v8 tt 0.17_5.tsv]
}

# Table read on its own: metadata and columns
proc table {path} {
    set channel [open $path r]
    set lines [split [string trimright [read $channel]] \n]
    close $channel
    set about [string range [lindex $lines 1] 2 end]
    set names [split [lindex $lines 2] \t]
    set columns [dict create]
    foreach line [lrange $lines 3 end] {
        foreach name $names value [split $line \t] {
            dict lappend columns $name $value
        }
    }
    return [list $about $columns]
}

# Model written out again, so that the fit is not checked against itself
proc model {fit vin {supply {}}} {
    dict with fit {}
    if {$supply eq ""} {
        set supply $vdd
    }
    if {$type eq "nmos"} {
        set vgs [expr {$supply - $vin}]
        set vsb $vin
    } else {
        set vgs $vin
        set vsb [expr {$supply - $vin}]
    }
    set ut [expr {1.380649e-23 * ($temp + 273.15) / 1.602176634e-19}]
    set vth [expr {$vt0 + $gamma * (sqrt($phi + $vsb) - sqrt($phi))}]
    set vov [expr {$n * $ut * log(1.0 + exp(($vgs - $vth) / ($n * $ut)))}]
    return [list $vov [expr {$kp * $w / $l * $vov / (1.0 + $theta * $vov)}]]
}

# Region of a pair: vin, measured gds and row of each point
proc region {path companion} {
    lassign [table $path] about columns
    lassign [table $companion] other others
    set w [dict get $about w]
    set own [expr {[dict get $about reference [dict get $about type]] / $w}]
    set far [expr {[dict get $about reference [dict get $other type]] / $w}]
    set points {}
    set row 0
    foreach vin [dict get $columns vin] a [dict get $columns gds_pos] b [dict get $columns gds_neg] \
            c [dict get $others gds_pos] d [dict get $others gds_neg] {
        set g [expr {($a + $b) / 2.0}]
        set mine [expr {$g * $own}]
        set total [expr {$mine + ($c + $d) / 2.0 * $far}]
        if {$total > 0 && $mine >= 0.1 * $total} {
            lappend points [list $vin $g $row]
        }
        incr row
    }
    return $points
}

# Largest relative error over the region, the vin where it occurs, the count
proc recompute {path companion fit} {
    set worst -1
    set at {}
    set points [region $path $companion]
    foreach point $points {
        lassign $point vin g
        set error [expr {abs([lindex [model $fit $vin] 1] - $g) / $g}]
        if {$error > $worst} {
            set worst $error
            set at $vin
        }
    }
    return [list $worst $at [llength $points]]
}

# Result of SCRIPT and what it printed
namespace eval capture {
    variable text {}
}

proc capture::transform {command channel args} {
    variable text
    switch -- $command {
        initialize {
            return {initialize finalize write}
        }
        write {
            append text [lindex $args 0]
            return {}
        }
    }
}

proc capture {script} {
    set capture::text {}
    flush stdout
    chan push stdout capture::transform
    try {
        set result [uplevel 1 $script]
        flush stdout
    } finally {
        chan pop stdout
    }
    return [list $result $capture::text]
}

proc quiet {script} {
    return [lindex [uplevel 1 [list capture $script]] 0]
}

# Fit files and temporary files left in a folder tree
proc leftovers {folder} {
    set found {}
    foreach path [glob -nocomplain -directory $folder -types hidden *] {
        if {[file tail $path] ni {. ..}} {
            lappend found [file tail $path]
        }
    }
    foreach path [glob -nocomplain -directory $folder *] {
        if {[file isdirectory $path]} {
            lappend found {*}[leftovers $path]
        } elseif {[string match *.fit.tcl $path]} {
            lappend found [file tail $path]
        }
    }
    return $found
}

# Two fits with the same values, whatever their layout as text
proc same {one two} {
    if {[lsort [dict keys $one]] ne [lsort [dict keys $two]]} {
        return 0
    }
    dict for {key value} $one {
        if {$key eq "split"} {
            set other [dict get $two split]
            if {[lsort [dict keys $value]] ne [lsort [dict keys $other]]} {
                return 0
            }
            dict for {slew pairs} $value {
                if {[list {*}$pairs] ne [list {*}[dict get $other $slew]]} {
                    return 0
                }
            }
        } elseif {$value ne [dict get $two $key]} {
            return 0
        }
    }
    return 1
}

# Figures outside their tolerance, as name and value
proc misses {args} {
    set missed {}
    foreach {name value expected tolerance} $args {
        if {!(abs($value - $expected) <= $tolerance)} {
            lappend missed $name $value
        }
    }
    return $missed
}

# Known answer

set known [stage known]
lassign [capture {una::fit [nmos $known]}] knownFit knownPrinted
set knownPmos [quiet {una::fit [pmos $known]}]

test fit-known-gds "a pair from known parameters gives gds back within 0.5 % over the region" -body {
    set missed {}
    foreach point [region [nmos $known] [pmos $known]] {
        lassign $point vin g
        set error [expr {abs([lindex [model $knownFit $vin] 1] - $g) / $g}]
        if {!($error < 0.005)} {
            lappend missed $vin $error
        }
    }
    list [llength [region [nmos $known] [pmos $known]]] $missed
} -result {19 {}}

test fit-known-gds-pmos "the known pMOS gives gds back within 0.5 % over the region" -body {
    set missed {}
    foreach point [region [pmos $known] [nmos $known]] {
        lassign $point vin g
        set error [expr {abs([lindex [model $knownPmos $vin] 1] - $g) / $g}]
        if {!($error < 0.005)} {
            lappend missed $vin $error
        }
    }
    set missed
} -result {}

test fit-known-error "the reported error, point and count agree with a recomputation" -body {
    lassign [recompute [nmos $known] [pmos $known] $knownFit] worst at count
    list {*}[misses error [dict get $knownFit error] $worst [expr {1e-5 * $worst}] \
        worst_at [dict get $knownFit worst_at] $at 0] [expr {[dict get $knownFit points] == $count}]
} -result 1

test fit-known-physical "every fitted parameter keeps to its physical range" -body {
    set outside {}
    foreach fit [list $knownFit $knownPmos] {
        dict with fit {
            if {!($kp > 0 && $gamma >= 0 && $phi > 0 && $theta >= 0 && $n >= 1)} {
                lappend outside $device
            }
        }
    }
    set outside
} -result {}

test fit-known-cov "cov is the mean of the column over the finger width" -body {
    list [dict get $knownFit cov] [dict get $knownPmos cov]
} -result {2.5e-16 7e-17}

test fit-known-cch "cch is the least-squares slope of qch against W L Vov over the region" -body {
    lassign [table [nmos $known]] about columns
    set top 0.0
    set bottom 0.0
    foreach point [region [nmos $known] [pmos $known]] {
        lassign $point vin g row
        set x [expr {5 * 0.17 * [lindex [model $knownFit $vin] 0]}]
        set q [lindex [dict get $columns qch] $row]
        set top [expr {$top + $q * $x}]
        set bottom [expr {$bottom + $x * $x}]
    }
    set expected [expr {-$top / $bottom}]
    misses cch [dict get $knownFit cch] $expected [expr {1e-5 * $expected}]
} -result {}

test fit-known-split "split holds the far share against Vov where the charge is at least 10 % of its peak" -body {
    lassign [table [nmos $known]] about columns
    set problems {}
    foreach slew {50 100 200} {
        set far [dict get $columns qfar_${slew}ps]
        set near [dict get $columns qnear_${slew}ps]
        set peak 0.0
        foreach a $far b $near {
            set peak [expr {max($peak, abs($a + $b))}]
        }
        set expected {}
        foreach vin [dict get $columns vin] a $far b $near {
            if {abs($a + $b) >= 0.1 * $peak} {
                lappend expected [list [lindex [model $knownFit $vin] 0] [expr {$a / ($a + $b)}]]
            }
        }
        set expected [lsort -real -index 0 $expected]
        set pairs [dict get $knownFit split $slew]
        if {[llength $pairs] != [llength $expected]} {
            lappend problems "$slew ps: [llength $pairs] pairs for [llength $expected]"
            continue
        }
        foreach pair $pairs want $expected {
            lassign $pair vov share
            lassign $want vovWanted shareWanted
            lappend problems {*}[misses "$slew ps vov" $vov $vovWanted [expr {1e-5 * $vovWanted}] \
                "$slew ps share" $share $shareWanted 1e-5]
        }
    }
    set problems
} -result {}

test fit-known-printed "the printed line gives the reported error, count and point" -body {
    set expected [format "fit sky130 nfet_01v8 tt L 0.17 w 5: largest gds error %.3g %% over %d points (at %s V)\n" \
        [expr {100.0 * [dict get $knownFit error]}] [dict get $knownFit points] [dict get $knownFit worst_at]]
    expr {$knownPrinted eq $expected}
} -result 1

test fit-known-file "the fit file names its command and reads back as the returned fit" -body {
    set path [file join $known sky130 nfet_01v8 tt 0.17_5.fit.tcl]
    set first [lindex [split [una::util::contents $path] \n] 0]
    list $first [same [una::fit::read $path] $knownFit]
} -result [list "# generated by una::fit on 0.17_5.tsv beside it" 1]

test fit-rerun "a rerun writes the same bytes" -body {
    set path [file join $known sky130 nfet_01v8 tt 0.17_5.fit.tcl]
    set before [una::util::contents $path]
    quiet {una::fit [nmos $known]}
    expr {[una::util::contents $path] eq $before}
} -result 1

test fit-gds-vdd "gds takes another supply, and agrees with the model written out" -body {
    set missed {}
    foreach fit [list $knownFit $knownPmos] {
        foreach vdd {1.62 1.8 1.98} {
            foreach vin {0.2 0.9 1.4} {
                set expected [lindex [model $fit $vin $vdd] 1]
                lappend missed {*}[misses "[dict get $fit type] $vdd $vin" \
                    [una::fit::gds $fit $vin $vdd] $expected [expr {1e-12 * $expected}]]
            }
        }
    }
    set missed
} -result {}

test fit-gds-default "gds without a supply uses the fit's own" -body {
    expr {[una::fit::gds $knownFit 0.5] == [una::fit::gds $knownFit 0.5 1.8]}
} -result 1

# Real pair

set real [stage real]

foreach {name path companion} [list nmos [nmos $real] [pmos $real] pmos [pmos $real] [nmos $real]] {
    test fit-real-$name "the real tt $name table fits with the error it reports" -body {
        lassign [capture {una::fit $path}] fit printed
        lassign [recompute $path $companion $fit] worst at count
        set line [format "fit sky130 %s tt L 0.17 w 5: largest gds error %.3g %% over %d points (at %s V)\n" \
            [dict get $fit device] [expr {100.0 * $worst}] $count [format %.6g $at]]
        list {*}[misses error [dict get $fit error] $worst [expr {1e-5 * $worst}]] \
            [expr {[dict get $fit worst_at] == $at}] [expr {$printed eq $line}]
    } -result {1 1}

    test fit-real-$name-bound "the real tt $name fit stays within 10 %" -body {
        set error [dict get [una::fit::read [file rootname $path].fit.tcl] error]
        expr {$error < 0.1 ? "within" : "error $error"}
    } -result within
}

# Region edge: 10.01 % at 1.0 V, 9.99 % at 1.05 V

set region [stage region]

test fit-region-edge "a point just over 10 % is in the region and one just under is not" -body {
    set data [una::fit::data [una::fit::load [nmos $region]] [una::fit::load [pmos $region]]]
    list [lindex [dict get $data vin] end] [llength [dict get $data vin]]
} -result {1.0 19}

# The weaker sweep keeps a point only where it still carries 10 % of the
# switch, so one set just over and one just under that share
test fit-region-weak "a weak-drive point just over 10 % of the switch is fitted and one just under is not" -body {
    set this [una::fit::load [nmos $known]]
    set that [una::fit::load [pmos $known]]
    set own [una::fit::conductance $this]
    set other [una::fit::conductance $that]
    set weak [dict get $this columns gds_weak_pos]
    set indices [una::fit::region $this $that]
    set marked {}
    foreach index [lrange $indices 2 3] share {0.1001 0.0999} {
        set total [expr {[lindex $own $index] * 10.0 + [lindex $other $index] * 20.0}]
        set value [expr {$share * $total / 10.0}]
        lset weak $index $value
        lappend marked $value
    }
    dict set this columns gds_weak_pos $weak
    dict set this columns gds_weak_neg $weak
    set kept [lmap point [dict get [una::fit::data $this $that] weak] {lindex $point 2}]
    list [expr {[lindex $marked 0] in $kept}] [expr {[lindex $marked 1] in $kept}]
} -result {1 0}

test fit-region-fit "the point just outside, 50 % off the model, stays out of the fit" -body {
    set fit [quiet {una::fit [nmos $region]}]
    list [dict get $fit points] [expr {[dict get $fit error] < 0.005}]
} -result {19 1}

# Worst pick: known parameters against tables bumped at both ends of the region
# (0.25 V and 1.0 V), by 4 % and 2 % in one order and the other. The relative
# error is taken on the measured value, so +4 % gives 0.0385 and -4 % 0.0417.

set truth {
    type nmos vdd 1.8 temp 27 l 0.17 w 5
    kp 2.5e-4 vt0 0.55 gamma 0.6 phi 0.8 theta 0.4 n 1.3
}

foreach {name error where} {first 0.0385 0.25 last 0.0417 1.0} {
    set folder [stage $name]

    test fit-worst-$name "the largest error is found at the $name point of the region" -body {
        set data [una::fit::data [una::fit::load [nmos $folder]] [una::fit::load [pmos $folder]]]
        lassign [una::fit::worst $truth $data] error at
        list [format %.4f $error] $at [lindex [dict get $data vin] 0] [lindex [dict get $data vin] end]
    } -result [list $error $where 0.25 1.0]

    test fit-worst-$name-fit "the fit of the $name case reports the error a recomputation finds" -body {
        set fit [quiet {una::fit [nmos $folder]}]
        lassign [recompute [nmos $folder] [pmos $folder] $fit] worst at count
        list {*}[misses error [dict get $fit error] $worst [expr {1e-5 * $worst}]] \
            [expr {[dict get $fit worst_at] == $at}] [dict get $fit points]
    } -result {1 16}
}

# Bad input: a clear error and nothing left behind

test fit-missing-table "a missing table is refused" -body {
    set folder [file join $scratch missing]
    file mkdir $folder
    list [catch {una::fit [nmos $folder]} message] $message [leftovers $folder]
} -match glob -result {1 {una::fit: table "*/missing/sky130/nfet_01v8/tt/0.17_5.tsv" does not exist} {}}

test fit-missing-companion "a missing companion is named" -body {
    set folder [stage known lone]
    file rename -- [pmos $folder] [file join [file dirname [pmos $folder]] 0.5_5.tsv]
    list [catch {quiet {una::fit [nmos $folder]}} message] $message [leftovers $folder]
} -match glob -result {1 {una::fit: companion table "*/lone/sky130/pfet_01v8/tt/0.17_5.tsv" does not exist} {}}

test fit-missing-companion-given "a missing companion given with -companion is named" -body {
    set folder [stage known given]
    list [catch {quiet {una::fit [nmos $folder] -companion [file join $folder nothing.tsv]}} message] \
        $message [leftovers $folder]
} -match glob -result {1 {una::fit: companion table "*/given/nothing.tsv" does not exist} {}}

test fit-no-companion-folder "a table with no device folder of the other type beside it is refused" -body {
    set folder [stage known alone]
    file delete -force -- [file join $folder sky130 pfet_01v8]
    list [catch {quiet {una::fit [nmos $folder]}} message] $message [leftovers $folder]
} -match glob -result {1 {una::fit: no pmos device folder beside */alone/sky130/nfet_01v8 *} {}}

test fit-two-companion-folders "two device folders of the other type are refused" -body {
    set folder [stage known twice]
    file copy -- [file join $folder sky130 pfet_01v8] [file join $folder sky130 pfet_other]
    list [catch {quiet {una::fit [nmos $folder]}} message] $message [leftovers $folder]
} -match glob -result {1 {una::fit: 2 pmos device folders beside */twice/sky130/nfet_01v8 (pfet_01v8, pfet_other)*} {}}

foreach {name message} {
    text {una::fit: */0.17_5.tsv line 9 column gds_pos: "volt" is not a finite number}
    nan {una::fit: */0.17_5.tsv line 9 column gds_pos: "nan" is not a finite number}
    column {una::fit: */0.17_5.tsv has no column qch}
    row {una::fit: */0.17_5.tsv line 9 has 16 values for 17 columns}
    about {una::fit: */0.17_5.tsv line 2 is not "# " followed by a Tcl dict of the table's metadata}
} {
    test fit-bad-$name "a table with bad input ($name) is refused" -body {
        set folder [stage known bad-$name]
        file copy -force -- [file join $cases bad $name.tsv] [nmos $folder]
        list [catch {quiet {una::fit [nmos $folder]}} message] $message [leftovers $folder]
    } -match glob -result [list 1 $message {}]
}

foreach {name message} {
    nmos {una::fit: companion */bad-nmos/companion.tsv is another nmos table, but */0.17_5.tsv needs one of the other type}
    corner {una::fit: companion */bad-corner/companion.tsv is for corner ss_hot, but */0.17_5.tsv is for corner tt}
} {
    test fit-bad-companion-$name "a companion that does not pair ($name) is refused" -body {
        set folder [stage known bad-$name]
        set companion [file join $folder companion.tsv]
        file copy -- [file join $cases bad $name.tsv] $companion
        list [catch {quiet {una::fit [nmos $folder] -companion $companion}} message] $message [leftovers $folder]
    } -match glob -result [list 1 $message {}]
}

# Reading a fit file

set good [una::util::contents [file join $known sky130 nfet_01v8 tt 0.17_5.fit.tcl]]

proc written {name text} {
    set path [file join $::scratch $name.fit.tcl]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test fit-read-missing "a missing fit file is refused" -body {
    una::fit::read [file join $scratch none.fit.tcl]
} -returnCodes error -match glob -result {una::fit::read: fit file "*/none.fit.tcl" does not exist}

test fit-read-nan "a fit file with nan for a number is refused" -body {
    una::fit::read [written nan [regsub {\n    kp [^\n]+} $good "\n    kp nan"]]
} -returnCodes error -match glob -result {una::fit::read: */nan.fit.tcl kp: "nan" is not a finite number}

test fit-read-range "a fit file with n under 1 is refused" -body {
    una::fit::read [written range [regsub {\n    n [^\n]+} $good "\n    n 0.9"]]
} -returnCodes error -match glob -result {una::fit::read: */range.fit.tcl: n 0.9 is out of its range}

test fit-read-key "a fit file without a key is refused" -body {
    una::fit::read [written key [regsub {\n    theta [^\n]+} $good ""]]
} -returnCodes error -match glob -result {una::fit::read: */key.fit.tcl has no theta}

test fit-read-split "a fit file with a broken split pair is refused" -body {
    una::fit::read [written split [regsub {\n        50 \{\{} $good "\n        50 \{\{1 2 3\} \{"]]
} -returnCodes error -match glob -result {una::fit::read: */split.fit.tcl: split 50 entry "1 2 3" is not a pair of Vov and share}

test fit-read-unsafe "a fit file that runs a command is refused" -body {
    una::fit::read [written unsafe "$good\nexec true\n"]
} -returnCodes error -match glob -result {una::fit::read: */unsafe.fit.tcl: invalid command name "exec"}

test fit-read-title "a fit file that does not say una::fit generated it is refused" -body {
    una::fit::read [written title [string map {"una::fit on" "someone on" } $good]]
} -returnCodes error -match glob -result {una::fit::read: */title.fit.tcl line 1 does not say that una::fit generated it}

# Devices that the kit lists beside its own pair are no companions of it
test fit-studied-sky130 "the SKY130 low-threshold devices are the study's, beside the kit's own pair" -body {
    una::kit sky130
    list [lsort [una::fit::studied sky130]] [una::fit::studied sg13g2]
} -result {{nfet_01v8_lvt pfet_01v8_lvt} {}}

test fit-studied-companion "the companion of a committed SKY130 nMOS table is the kit's own pMOS" -body {
    una::kit sky130
    file tail [file dirname [file dirname [una::fit::companion [file join $::una::root char sky130 nfet_01v8 tt 0.17_5.tsv] nmos]]]
} -result pfet_01v8

file delete -force -- $scratch
cleanupTests
