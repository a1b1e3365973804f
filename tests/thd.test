lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require tcltest
namespace import ::tcltest::*

package require unagate

# The thd bench's post script, its runs on the SG13G2 schematic, and the
# noise and ktc benches against kT/C. The SG13G2 models load in a tenth of
# the time of SKY130's, and the decks come from the same templates.
set root $una::root
set post [file join $root benches tg thd.tcl]
set scratch [file join $root build tests thd-[pid]]
file mkdir $scratch
una::kit ihp-sg13g2
set decks [file join $root tests cases sg13g2]

# "ok", or what went wrong, so that a miss shows the value
proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value is not within $tolerance of $expected"
}

# A samples file as the thd deck writes it, the same values tracked and held
proc record {name cycles count samples} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    set text "cycles = $cycles\ncount = $count\n"
    foreach value $samples {
        append text "tracked = $value\nheld = $value\n"
    }
    una::util::write [file join $folder samples.txt] $text
    return $folder
}

# The post script on a folder: its exit status and its output
proc post {folder} {
    set saved [array get ::env]
    set ::env(SIGNOFF_DIR) $folder
    try {
        set status [catch {exec [info nameofexecutable] $::post 2>@1} output]
    } finally {
        unset ::env(SIGNOFF_DIR)
        array set ::env $saved
    }
    return [list $status [exited $output]]
}

# Output without the line that exec adds when the script exits non-zero
proc exited {output} {
    return [regsub {\nchild process exited abnormally$} $output {}]
}

proc printed {output} {
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# A 0.8 V tone around 0.9 V with the harmonics given, as the THD bench holds it
proc tone {count cycles harmonics} {
    lmap value [una::dft::tone $count $cycles 0.8 $harmonics] {format %.10e [expr {$value + 0.9}]}
}

# Hand value of THD with one harmonic at -60 dBc and one at -70 dBc
set pair [expr {10.0 * log10(1e-6 + 1e-7)}]

foreach {name second third} {hd2-above -60 -70 hd3-above -70 -60} {
    test thd-post-$name "the post script reads THD within 0.05 dB of the hand value, second at $second dBc and third at $third dBc" -body {
        lassign [post [record $name 7 64 [tone 64 7 [list 2 $second 0.3 3 $third 1.1]]]] status output
        set figures [printed $output]
        list $status [near [dict get $figures thd_dbc] $pair 0.05] \
            [near [dict get $figures hd2_dbc] $second 0.05] \
            [near [dict get $figures hd3_dbc] $third 0.05] \
            [near [dict get $figures thd_track_dbc] $pair 0.05]
    } -result {0 ok ok ok ok}
}

test thd-post-short "a record of 63 samples fails, though its header agrees" -body {
    post [record short 7 63 [lrange [tone 64 7 {2 -60 0}] 0 62]]
} -match glob -result {1 {*63 samples, at least 64 are needed*}}

test thd-post-header-count "a record one sample short of its header fails" -body {
    post [record missing 7 64 [lrange [tone 64 7 {2 -60 0}] 0 62]]
} -match glob -result {1 {*holds 63 tracked samples where its header gives 64*}}

test thd-post-nan "a sample that is not finite fails" -body {
    post [record nan 7 64 [lreplace [tone 64 7 {2 -60 0}] 20 20 nan]]
} -match glob -result {1 {*"nan" is not a finite number*}}

test thd-post-no-file "a run folder without a samples file fails" -body {
    set folder [file join $scratch empty]
    file mkdir $folder
    post $folder
} -match glob -result {1 {thd: una::bench: there is no samples file *samples.txt}}

test thd-post-no-folder "a post script without SIGNOFF_DIR fails" -body {
    list [catch {exec [info nameofexecutable] $post 2>@1} output] [exited $output]
} -result {1 {thd: SIGNOFF_DIR is not set, so there is no run folder to read}}

test thd-post-not-coherent "8 cycles in 64 samples is not a coherent record and fails" -body {
    post [record eight 8 64 [tone 64 8 {2 -60 0}]]
} -match glob -result {1 {*fundamental bin "8" is not a coherent bin for 64 samples: it shares the factor 8*}}

test thd-post-garbled "a line that is neither a tracked nor a held sample fails" -body {
    set folder [record garbled 7 64 [tone 64 7 {2 -60 0}]]
    set path [file join $folder samples.txt]
    una::util::write $path [string map {"held = " "hold = "} [una::util::contents $path]]
    post $folder
} -match glob -result {1 {*line 4 of *, "hold = *", is not the held sample that comes next}}

test thd-post-no-header "a record without its cycles line fails" -body {
    set folder [record header 7 64 [tone 64 7 {2 -60 0}]]
    set path [file join $folder samples.txt]
    una::util::write $path [join [lrange [split [una::util::contents $path] \n] 1 end] \n]
    post $folder
} -match glob -result {1 {*is not the "cycles = N" line of the record}}

# The deck on the schematic of the committed switch at ss_hot, where the THD
# row binds on SG13G2, with its own step and breakpoints, with both halved,
# and with the default solver in place of KLU
set default [file join $scratch thd_default.sp]
una::util::write $default [regsub -line {^\.options klu\n} [una::util::contents [file join $decks thd.sp]] {}]

set names {klu half default}
set runs [una::run::batch [list \
    [list [file join $decks thd.sp] -corner ss_hot -name thd_klu] \
    [list [file join $decks thd.sp] -corner ss_hot -name thd_half -params {step 5e-10 tick 5e-12}] \
    [list $default -corner ss_hot -name thd_default]]]
set thd [dict create]
foreach name $names run $runs {
    set folder [dict get $run folder]
    dict set thd $name [dict merge [printed [lindex [post $folder] 1]] [dict create folder $folder]]
}

test thd-step-halved "halving the step and the breakpoint spacing moves THD by less than 0.5 dB at ss_hot" -body {
    near [dict get $thd half thd_dbc] [dict get $thd klu thd_dbc] 0.5
} -result ok

test thd-default-solver "KLU and the default solver give THD within 0.5 dB at ss_hot" -body {
    near [dict get $thd default thd_dbc] [dict get $thd klu thd_dbc] 0.5
} -result ok

# A second simulation: ngspice's fourier on the held samples of the ss_hot
# run. Since 7 and 64 share no factor, sample k lies at phase 7k mod 64 of
# the input, so the samples put in that order are one period of the held
# waveform, which goes into a piecewise-constant source of 64 steps. The
# steps weigh harmonic h by sin(pi h/64)/(pi h/64), which lowers the ninth
# by 0.3 dB.
test thd-fourier "ngspice's fourier on the held samples agrees with the post script within 1 dB" -body {
    set record [una::bench::record [file join [dict get $thd klu folder] samples.txt]]
    set ordered [lrepeat 64 {}]
    set index 0
    foreach value [dict get $record held] {
        lset ordered [expr {(7 * $index) % 64}] $value
        incr index
    }
    set points {}
    set step 1e-9
    set index 0
    foreach value $ordered {
        lappend points [expr {$index * $step}] $value [expr {($index + 1) * $step - 1e-15}] $value
        incr index
    }
    set deck [file join $scratch fourier.sp]
    una::util::write $deck "fourier of the held samples in phase order
vheld held 0 pwl([join $points { }])
rheld held 0 1k
.control
set fourgridsize = 6400
set nfreqs = 10
tran 1e-12 [expr {64 * $step}] 0 1e-11
fourier [expr {1.0 / (64 * $step)}] v(held)
.endc
.end
"
    set output [exec ngspice -b $deck </dev/null 2>@1]
    if {![regexp {THD:\s+(\S+)\s+%} $output -> percent]} {
        error "ngspice's fourier printed no THD"
    }
    near [expr {20.0 * log10($percent / 100.0)}] [dict get $thd klu thd_dbc] 1.0
} -result ok

# noise and ktc at tt against the hand value sqrt(kT/C) at 1 pF and 300.15 K
set ktc_hand [expr {sqrt(1.380649e-23 * 300.15 / 1e-12) * 1e6}]

test thd-noise-hand "the track-mode output noise lies within 35 % of sqrt(kT/C) at tt" -body {
    set figures [una::run::deck [file join $decks noise.sp] -corner tt -name noise_tt]
    near [dict get $figures hold_noise_uvrms] $ktc_hand [expr {0.35 * $ktc_hand}]
} -result ok

# trnoise does not repeat between runs, so this case is a draw of 64 samples.
test thd-ktc-hand "the spread of 64 held samples lies within 35 % of sqrt(kT/C) at tt" -body {
    set figures [una::run::deck [file join $decks ktc.sp] -corner tt -name ktc_tt]
    list [format %.0f [dict get $figures ktc_samples]] [near [dict get $figures ktc_uvrms] $ktc_hand [expr {0.35 * $ktc_hand}]]
} -result {64 ok}

file delete -force -- $scratch
cleanupTests
