# Testbench decks of a block, typed out from the templates in benches/

namespace eval una::bench {
    variable blocks {tg}
    variable benches {ron settle pedestal droop feedthrough thd noise ktc capacitance skew bias}

    # Benches of the gate whose pMOS well is switched, and of no other
    variable welled {bias}
}

proc una::bench {block args} {
    variable bench::blocks
    variable bench::benches

    if {$block ni $blocks} {
        error "una::bench: unknown block \"$block\": known blocks are [join $blocks {, }]"
    }
    variable bench::welled

    set options [una::util::options una::bench $args [dict create -into tests/cases -benches {} -sizing {}]]
    set sizing [dict get $options -sizing]
    if {$sizing eq ""} {
        set sizing [bench::sizing]
    } else {
        set sizing [una::netlist::check $sizing "una::bench -sizing"]
    }
    set topology [expr {$sizing eq "" ? "plain" : [dict get $sizing topology]}]
    set own [lmap name $benches {
        if {$name in $welled && $topology ne "well"} continue
        set name
    }]
    # Without -benches, every bench of the sizing's topology
    set chosen $own
    if {[dict exists $args -benches]} {
        set chosen [dict get $options -benches]
    }
    set chosen [una::util::chosen una::bench -benches $chosen $benches bench benches]
    foreach name $chosen {
        if {$name ni $own} {
            error "una::bench: bench $name is for the gate with a switched well, and the sizing's topology is $topology"
        }
    }

    # Every deck is typed out before the first is written, so that a bad
    # template or kit value leaves no deck behind.
    set values [bench::values $block $sizing]
    set decks {}
    foreach name $chosen {
        dict set decks $name [bench::deck $block $name $values]
    }
    set folder [file join [una::util::path [dict get $options -into]] [una::kit::get tag]]
    set written {}
    dict for {name text} $decks {
        lappend written [una::util::write [file join $folder $name.sp] $text]
    }
    return $written
}

# What the templates take from the kit table: the input range margin, the
# source resistance, the clock and the THD amplitude, which spans the range
# at the nominal supply. Every deck holds out with the tgth_cap cell.
proc una::bench::values {block {sizing {}}} {
    set kit [una::kit]
    set margin [una::kit::get margin]
    set testbench [una::kit::get testbench]

    # The range must lie inside the supply at every corner.
    foreach corner [una::kit::corners] {
        lassign [una::kit::range $corner] bottom top
        if {$bottom <= 0 || $top <= $bottom} {
            error "una::bench: the input range $bottom to $top V lies outside the $corner supply of [una::util::decimal [dict get [una::kit::corner $corner] vdd]] V"
        }
    }

    # The decks drive clk with the testbench's edge into the clock
    # generator, which makes the switch's own edges. A sizing whose pMOS
    # well is switched gives the switch its well windows, which the decks
    # drive from clk's timing.
    set edge [dict get $testbench edge]
    set topology [expr {$sizing eq "" ? "plain" : [dict get $sizing topology]}]
    set well [expr {$topology eq "well"}]
    set ports [dict get $una::netlist::ports $topology]
    set values [dict create \
        @generator@ "una::bench $block (tclsh bin/una bench $kit)" \
        @well@ $well \
        @ports@ $ports \
        @margin@ [una::util::decimal $margin] \
        @source@ [spice [dict get $testbench source]] \
        @period@ [spice [expr {1.0 / [dict get $testbench clock]}]] \
        @edge@ [spice $edge] \
        @amplitude@ [una::util::decimal [expr {[una::kit::get vdd] / 2.0 - $margin}]] \
        @hold@ "xhold out vss tgth_cap"]

    # Only a gate whose pMOS well is switched has a wait, so a template that
    # names it outside a well block fails for any other.
    if {$well} {
        dict set values @wait@ [spice [expr {[dict get $sizing wait] * 1e-9}]]
    }
    return $values
}

# The committed sizing, checked, or none in a project with no sizing yet
proc una::bench::sizing {} {
    set path [una::util::path design/[una::kit::get tag]/tgth.size.tcl]
    if {![file exists $path]} {
        return {}
    }
    return [una::netlist::check [una::netlist::read $path] [una::util::relative $path]]
}

# One deck from its template. A placeholder that is left over means that the
# template and this file disagree.
proc una::bench::deck {block name values} {
    set template benches/$block/$name.sp
    set path [una::util::path $template]
    if {![file isfile $path]} {
        error "una::bench: template \"$template\" does not exist"
    }
    set text [una::util::contents $path]
    if {![regexp {^[a-z]+: [^\n]*@generator@[^\n]*\n} $text]} {
        error "una::bench: template \"$template\" does not begin with a title line that names @generator@"
    }
    dict append values @generator@ " from $template"
    set text [blocks $text [dict get $values @well@] $template]
    set deck [string map [dict remove $values @well@] $text]
    if {[regexp {@[A-Za-z]+@} $deck placeholder]} {
        error "una::bench: template \"$template\" holds the unknown placeholder $placeholder"
    }
    return $deck
}

# The template's text with its well blocks kept, without their marker
# lines, for a gate whose pMOS well is switched (WELL 1), or left out. A
# block runs from a line "*@well" to a line "*@end".
proc una::bench::blocks {text well template} {
    set kept {}
    set inside 0
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq "*@well"} {
            if {$inside} {
                error "una::bench: template \"$template\" opens a well block at line $number inside another"
            }
            set inside 1
            continue
        }
        if {[string trim $line] eq "*@end"} {
            if {!$inside} {
                error "una::bench: template \"$template\" closes a well block at line $number that it did not open"
            }
            set inside 0
            continue
        }
        if {!$inside || $well} {
            lappend kept $line
        }
    }
    if {$inside} {
        error "una::bench: template \"$template\" leaves a well block open at its end"
    }
    return [join $kept \n]
}

# A value in SPICE's scale suffixes, as in 100n or 5meg
proc una::bench::spice {value} {
    if {$value == 0} {
        return 0
    }
    foreach {suffix scale} {meg 1e6 k 1e3 {} 1 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15} {
        if {abs($value) >= $scale * 0.999999999} {
            return [format %.6g [expr {$value / $scale}]]$suffix
        }
    }
    return [una::util::decimal $value]
}

# Distortion of the records that the thd deck wrote into FOLDER: the held
# samples and the tracked ones taken at the start of each hold edge, each
# through una::dft::analyse. Returns the held figures under their own names
# and the tracked ones with _track before the unit.
proc una::bench::distortion {folder} {
    set record [record [file join $folder samples.txt]]
    set cycles [dict get $record cycles]
    set figures {}
    foreach {kind suffix} {held {} tracked _track} {
        set result [una::dft::analyse [dict get $record $kind] $cycles]
        foreach {stem unit} {thd dbc hd2 dbc hd3 dbc sndr db} {
            dict set figures ${stem}${suffix}_$unit [dict get $result ${stem}_$unit]
        }
    }
    return $figures
}

# The thd deck's samples file: "cycles = N" and "count = N", then one
# "tracked = V" and one "held = V" line for each sample, in that order
proc una::bench::record {path} {
    set where [una::util::relative $path]
    if {![file isfile $path]} {
        error "una::bench: there is no samples file $where"
    }
    set lines [split [string trim [una::util::contents $path]] \n]
    set header {}
    foreach key {cycles count} line [lrange $lines 0 1] {
        if {![regexp "^\\s*$key\\s*=\\s*(\\S+)\\s*\$" $line -> value]} {
            error "una::bench: line \"$line\" of $where is not the \"$key = N\" line of the record"
        }
        dict set header $key [una::dft::whole [una::util::number $value "$where: $key"] "$key of $where"]
    }
    set record [dict create cycles [dict get $header cycles] tracked {} held {}]
    set expected tracked
    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        if {![regexp {^\s*(tracked|held)\s*=\s*(\S+)\s*$} $line -> kind value] || $kind ne $expected} {
            error "una::bench: line $number of $where, \"$line\", is not the $expected sample that comes next"
        }
        dict lappend record $kind [una::util::number $value "$where line $number"]
        set expected [expr {$kind eq "tracked" ? "held" : "tracked"}]
    }
    set count [dict get $header count]
    foreach kind {tracked held} {
        set found [llength [dict get $record $kind]]
        if {$found != $count} {
            error "una::bench: $where holds $found $kind samples where its header gives $count"
        }
    }
    return $record
}

# One run of the droop deck, JOB being una::run::deck's deck and options.
# The deck fails when a first reading lies more than 20 mV from the tracked
# level, which the sign-off row needs, after it has printed both directions.
# The change over the window is still measured then, so a refused run's
# figures are read from the end of the log that the failure quotes. Returns
# the figures and the run folder, none for a refused run.
proc una::bench::droop {job} {
    if {![catch {una::run::deck {*}$job} figures]} {
        return [dict create figures $figures folder $una::run::last]
    }
    if {[string first "droop: a first reading lies more than 20 mV from the tracked level" $figures] < 0} {
        error $figures
    }
    set found {}
    foreach line [split $figures \n] {
        if {[regexp {^\s*(droop_\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set found $name [una::util::number $value "refused droop run: $name"]
        }
    }
    foreach name {droop_up_mv droop_up_start_mv droop_down_mv droop_down_start_mv} {
        if {![dict exists $found $name]} {
            error "una::bench: the refused droop run did not print $name before it ended"
        }
    }
    return [dict create figures $found folder {}]
}
