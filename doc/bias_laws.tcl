# ---------------------------------------------------------------------------
# bias_laws.tcl   bias law stand-ins and channel power over corner points
# ---------------------------------------------------------------------------

namespace eval ::biaslaws {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable deck [file join $root bench bias_laws.sp]
    variable generator "doc/bias_laws.tcl"

    # point, FET corner, resistor corner, capacitor corner, supply, temperature
    variable points {
        tt_33_27    tt  nom   nom   3.3   27
        tt_36_27    tt  nom   nom   3.6   27
        tt_36_m40   tt  nom   nom   3.6  -40
        tt_36_85    tt  nom   nom   3.6   85
        ss_36_27    ss  high  high  3.6   27
        ss_36_m40   ss  high  high  3.6  -40
        ss_36_85    ss  high  high  3.6   85
        ff_36_27    ff  low   low   3.6   27
        ff_36_m40   ff  low   low   3.6  -40
        ff_36_85    ff  low   low   3.6   85
        ss_30_85    ss  high  high  3.0   85
        ss_30_m40   ss  high  high  3.0  -40
        ff_30_85    ff  low   low   3.0   85
    }
    variable reference tt_33_27

    # A start-up that still injects this share of the output is on
    variable startLimit 0.01

    # The kit's start-up settings, without which ngspice reads W against nf
    # otherwise than the kit's models expect
    variable spiceinit {
        "set num_threads=1"
        "set ngbehavior=hsa"
        "set ng_nomodcheck"
    }

    variable laws {vr vt cw cs}
    variable lawFigures {ua ratio core_ua pair_ratio fu_ratio min_ratio min_vgs r rc margin kick}
    variable commonFigures {trim_scale cap_ratio cc_ratio cw_gm_r cs_gm_r}

    # Branches of the rebuilt channel at tt. The offset current is worked
    # out from the CSA rest, the Vgs of the CSA input device and the trimmed
    # Rf (twice the Rf of today's 1 pF design, for Cf = 0.5 pF).
    variable channel {
        csa_load      300e-6
        csa_diode     10.38e-6
        amp           170e-6
        holder_diode  10e-9
        holder_tail   1e-9
        rest          1.95
        rf            7806.2
        return_share  0.1
    }

    # power row of the rebuilt chain, and the total allowed at tt
    variable powerLimit 2.9e-3
    variable ttLimit    640e-6
    variable limitSupply 3.6

    # law assignments for CSA, A2 and holder
    variable assignments {
        today      {vr vr vr}
        vgs        {vt vt vt}
        split      {vt cw cw}
        weak       {cw cw cw}
        strong     {vt cs cs}
    }
}

proc ::biaslaws::figureNames {} {
    variable laws
    variable lawFigures
    variable commonFigures
    set names $commonFigures
    foreach law $laws {
        foreach figure $lawFigures {
            lappend names ${law}_$figure
        }
    }
    return $names
}

# ---------------------------------------------------------------------------
# Reading ngspice output
# ---------------------------------------------------------------------------

# Every figure must be printed exactly once as "name = number".
proc ::biaslaws::readFigures {text} {
    set figures [dict create]
    foreach name [figureNames] {
        set found [regexp -all -line -inline "^\\s*$name\\s*=(.*)$" $text]
        if {[llength $found] == 0} {
            error "ngspice printed no figure $name"
        }
        if {[llength $found] > 2} {
            error "ngspice printed figure $name more than once"
        }
        set value [string trim [lindex $found 1]]
        if {![string is double -strict $value]} {
            error "figure $name is not a number: '$value'"
        }
        dict set figures $name $value
    }
    return $figures
}

proc ::biaslaws::checkLog {text} {
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*error|simulation\(s\) aborted} $line]} {
            error "ngspice reported an error: [string trim $line]"
        }
        if {[regexp {failed$} $line] && ![regexp {stepping failed$} $line]} {
            error "ngspice reported a failure: [string trim $line]"
        }
        if {[string match "*is not available or has zero length*" $line]} {
            error "ngspice computed without a vector: [string trim $line]"
        }
    }
    return $text
}

# A law whose core sits in its zero-current state, or with a device out
# of saturation, has no current to report.
proc ::biaslaws::checkPoint {point figures} {
    variable laws
    variable startLimit
    foreach law $laws {
        set current [dict get $figures ${law}_ua]
        if {$current < 1.0} {
            error [format "%s at %s: output %.4g uA, the core is not at its working point" $law $point $current]
        }
        set margin [dict get $figures ${law}_margin]
        if {$margin <= 0} {
            error [format "%s at %s: a device is out of saturation by %.4g V" $law $point [expr {-$margin}]]
        }
        set kick [dict get $figures ${law}_kick]
        if {$kick > $startLimit} {
            error [format "%s at %s: the start-up still injects %.4g of the output current" $law $point $kick]
        }
    }
    return $figures
}

# The tt parameters of the deck must be those of the reference point.
proc ::biaslaws::checkReference {figures} {
    variable laws
    set names {trim_scale cap_ratio cc_ratio}
    foreach law $laws {
        lappend names ${law}_ratio ${law}_pair_ratio ${law}_min_ratio
    }
    foreach name $names {
        set value [dict get $figures $name]
        if {abs($value - 1.0) > 1e-6} {
            error [format "%s is %.9g at the reference point, not 1: the tt parameters of bench/bias_laws.sp are stale" $name $value]
        }
    }
    return $figures
}

# ---------------------------------------------------------------------------
# Power
# ---------------------------------------------------------------------------

# Branch currents of the channel at one point, each following its law, and
# one core for every law in use
proc ::biaslaws::branches {figures assignment} {
    variable channel
    if {[llength $assignment] != 3} {
        error "an assignment names three laws, for CSA, A2 and holder: $assignment"
    }
    lassign $assignment csa amp holder
    foreach law $assignment {
        if {![dict exists $figures ${law}_ratio]} {
            error "no figures of law $law"
        }
    }
    set csaRatio [dict get $figures ${csa}_ratio]
    set offset [expr {([dict get $channel rest] - [dict get $figures ${csa}_min_vgs]) \
        * [dict get $figures cap_ratio] / [dict get $channel rf]}]
    if {$offset <= 0} {
        error [format "CSA input device Vgs %.4g V lies above the rest" [dict get $figures ${csa}_min_vgs]]
    }
    set result [dict create]
    dict set result csa_load      [expr {[dict get $channel csa_load] * $csaRatio}]
    dict set result csa_diode     [expr {[dict get $channel csa_diode] * $csaRatio}]
    dict set result offset        $offset
    dict set result offset_return [expr {$offset * [dict get $channel return_share]}]
    dict set result amp           [expr {[dict get $channel amp] * [dict get $figures ${amp}_ratio]}]
    dict set result holder        [expr {([dict get $channel holder_diode] + [dict get $channel holder_tail]) \
        * [dict get $figures ${holder}_ratio]}]
    foreach law [lsort -unique $assignment] {
        dict set result core_$law [expr {1e-6 * [dict get $figures ${law}_core_ua]}]
    }
    return $result
}

proc ::biaslaws::total {branches} {
    set sum 0.0
    dict for {name current} $branches {
        set sum [expr {$sum + $current}]
    }
    return $sum
}

# The point of greatest power among those at the given supply, as
# {point power}
proc ::biaslaws::worst {results assignment supply} {
    variable pointData
    set worstPoint ""
    set worstPower -1.0
    dict for {point figures} $results {
        if {[dict get $pointData $point vdd] != $supply} {
            continue
        }
        set power [expr {$supply * [total [branches $figures $assignment]]}]
        if {$power > $worstPower} {
            set worstPoint $point
            set worstPower $power
        }
    }
    if {$worstPoint eq ""} {
        error "no point at $supply V"
    }
    return [list $worstPoint $worstPower]
}

# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

proc ::biaslaws::fail {message} {
    puts stderr "bias_laws: $message"
    exit 1
}

# The include list follows the .lib sections of sky130.lib.spice, with the
# capacitor corner following the resistor corner as in the kit's hh and ll
# sections.
proc ::biaslaws::header {combined point fet resistor capacitor supply temperature} {
    variable generator
    set rescap [string map {nom typical} "res_${resistor}__cap_${capacitor}"]
    set files [list \
        continuous/parameters_fet_$fet.spice \
        continuous/parameters_res_$resistor.spice \
        continuous/parameters_cap_$capacitor.spice \
        continuous/models_global.spice \
        continuous/models_fet.spice \
        continuous/models_bjt.spice \
        continuous/models_diodes.spice \
        continuous/models_resistors.spice \
        continuous/models_capacitors.spice \
        corners/$fet.spice \
        corners/$fet/specialized_cells.spice \
        rescap/$rescap.spice \
        rescap/${rescap}__lin.spice]
    set lines [list "* generated by $generator, point $point"]
    foreach switch {MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1} {
        lappend lines ".param $switch"
    }
    foreach name $files {
        set path [file join $combined $name]
        if {![file readable $path]} {
            error "kit file missing: $path"
        }
        lappend lines ".include \"$path\""
    }
    lappend lines ".temp $temperature" ".param vdd = $supply"
    return [join $lines \n]
}

proc ::biaslaws::write {path text} {
    set channel [open $path w]
    fconfigure $channel -translation lf
    puts $channel $text
    close $channel
}

proc ::biaslaws::simulate {point folder} {
    variable deck
    variable generator
    set saved [pwd]
    cd $folder
    set ::env(OMP_NUM_THREADS) 1
    set ::env(OMP_WAIT_POLICY) passive
    set status [catch {exec ngspice -b $deck 2>@1} output]
    cd $saved
    write [file join $folder ngspice.log] "* generated by $generator, ngspice -b bench/bias_laws.sp\n$output"
    if {$status} {
        error "ngspice failed at $point: [lindex [split [string trim $output] \n] end]"
    }
    if {[catch {checkLog $output} message]} {
        error "$message at $point"
    }
    return $output
}

# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

proc ::biaslaws::pointLabel {point} {
    variable pointData
    set data [dict get $pointData $point]
    format "%-3s %3.1f V %4d C" [dict get $data fet] [dict get $data vdd] [dict get $data temp]
}

proc ::biaslaws::tables {results} {
    variable laws
    variable assignments
    variable channel
    variable powerLimit
    variable ttLimit
    variable limitSupply
    variable reference
    set lines [list]

    lappend lines "Output current against tt, 3.3 V, 27 C (vr untrimmed, the others on the trimmed resistor)"
    lappend lines [format "%-16s %8s %8s  %6s %6s %6s %6s  %6s %6s %6s %6s" point trim cap vr vt cw cs vt_rc cw_rc cs_rc margin]
    dict for {point figures} $results {
        set margin [tcl::mathfunc::min {*}[lmap law $laws {dict get $figures ${law}_margin}]]
        lappend lines [format "%-16s %8.4f %8.4f  %6.3f %6.3f %6.3f %6.3f  %6.4f %6.4f %6.4f %6.3f" [pointLabel $point] \
            [dict get $figures trim_scale] [dict get $figures cap_ratio] \
            {*}[lmap law $laws {dict get $figures ${law}_ratio}] \
            [dict get $figures vt_rc] [dict get $figures cw_rc] [dict get $figures cs_rc] $margin]
    }
    lappend lines ""

    lappend lines "A2 unity-gain frequency times the shaper's time scale against tt (gm of an A2 input device on each law's leg over MIM Cc), and gm R of the constant-gm cores"
    lappend lines [format "%-16s %6s  %6s %6s %6s %6s  %7s %7s" point cc vr vt cw cs cw_gm_r cs_gm_r]
    dict for {point figures} $results {
        lappend lines [format "%-16s %6.4f  %6.3f %6.3f %6.3f %6.3f  %7.4f %7.4f" [pointLabel $point] \
            [dict get $figures cc_ratio] {*}[lmap law $laws {dict get $figures ${law}_fu_ratio}] \
            [dict get $figures cw_gm_r] [dict get $figures cs_gm_r]]
    }
    lappend lines ""

    lappend lines "CSA input device on each law: gm against tt, and Vgs (V)"
    lappend lines [format "%-16s %6s %6s %6s %6s  %6s %6s %6s %6s" point vr vt cw cs vr_vgs vt_vgs cw_vgs cs_vgs]
    dict for {point figures} $results {
        lappend lines [format "%-16s %6.3f %6.3f %6.3f %6.3f  %6.4f %6.4f %6.4f %6.4f" [pointLabel $point] \
            {*}[lmap law $laws {dict get $figures ${law}_min_ratio}] \
            {*}[lmap law $laws {dict get $figures ${law}_min_vgs}]]
    }
    lappend lines ""

    lappend lines "Core supply current of each stand-in (uA)"
    lappend lines [format "%-16s %7s %7s %7s %7s" point vr vt cw cs]
    dict for {point figures} $results {
        lappend lines [format "%-16s %7.2f %7.2f %7.2f %7.2f" [pointLabel $point] \
            {*}[lmap law $laws {dict get $figures ${law}_core_ua}]]
    }
    lappend lines ""

    lappend lines [format "Channel power: CSA %g uA and diode %g uA, offset (%g V - Vgs) / (%g Ohm trimmed) and 1:%g return, A2 %g uA, holder %g nA, one core for each law in use" \
        [expr {1e6 * [dict get $channel csa_load]}] [expr {1e6 * [dict get $channel csa_diode]}] \
        [dict get $channel rest] [dict get $channel rf] [expr {round(1 / [dict get $channel return_share])}] \
        [expr {1e6 * [dict get $channel amp]}] \
        [expr {1e9 * ([dict get $channel holder_diode] + [dict get $channel holder_tail])}]]
    dict for {name assignment} $assignments {
        lassign $assignment csa amp holder
        lappend lines ""
        lappend lines "assignment $name: CSA $csa, A2 $amp, holder $holder"
        lappend lines [format "%-16s %7s %7s %7s %7s %7s %7s %7s  %7s %7s" point csa diode offset return amp holder cores total_uA mW]
        dict for {point figures} $results {
            set branch [branches $figures $assignment]
            set cores 0.0
            dict for {key value} $branch {
                if {[string match core_* $key]} {
                    set cores [expr {$cores + $value}]
                }
            }
            set sum [total $branch]
            set supply [dict get $::biaslaws::pointData $point vdd]
            lappend lines [format "%-16s %7.1f %7.2f %7.1f %7.2f %7.1f %7.4f %7.1f  %7.1f %7.3f" [pointLabel $point] \
                [expr {1e6 * [dict get $branch csa_load]}] [expr {1e6 * [dict get $branch csa_diode]}] \
                [expr {1e6 * [dict get $branch offset]}] [expr {1e6 * [dict get $branch offset_return]}] \
                [expr {1e6 * [dict get $branch amp]}] [expr {1e6 * [dict get $branch holder]}] \
                [expr {1e6 * $cores}] [expr {1e6 * $sum}] [expr {1e3 * $supply * $sum}]]
        }
        set atTypical [total [branches [dict get $results $reference] $assignment]]
        lassign [worst $results $assignment $limitSupply] point power
        lappend lines [format "total at tt %.1f uA (limit %.0f uA): %s; worst at %.1f V %s, %.3f mW (limit %.1f mW): %s" \
            [expr {1e6 * $atTypical}] [expr {1e6 * $ttLimit}] [expr {$atTypical <= $ttLimit ? "met" : "not met"}] \
            $limitSupply [string trim [pointLabel $point]] [expr {1e3 * $power}] [expr {1e3 * $powerLimit}] \
            [expr {$power <= $powerLimit ? "met" : "not met"}]]
    }
    return [join $lines \n]
}

# ---------------------------------------------------------------------------
# Command entry
# ---------------------------------------------------------------------------

proc ::biaslaws::main {arguments} {
    variable points
    variable spiceinit
    variable deck
    variable reference
    variable pointData
    if {[llength $arguments] != 1} {
        fail "usage: tclsh doc/bias_laws.tcl RUNFOLDER"
    }
    set runFolder [file normalize [lindex $arguments 0]]
    if {[auto_execok ngspice] eq ""} {
        fail "ngspice not found on PATH"
    }
    if {![file readable $deck]} {
        fail "bench deck missing: $deck"
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        fail "PDK_ROOT is not set"
    }
    set kit sky130A
    if {[info exists ::env(PDK)] && $::env(PDK) ne ""} {
        set kit $::env(PDK)
    }
    set combined [file join $::env(PDK_ROOT) $kit libs.tech combined]
    if {![file readable [file join $combined sky130.lib.spice]]} {
        fail "kit not installed: $kit (no sky130 models under $::env(PDK_ROOT)/$kit)"
    }

    set results [dict create]
    if {[catch {
        foreach {point fet resistor capacitor supply temperature} $points {
            set folder [file join $runFolder $point]
            file mkdir $folder
            write [file join $folder corner.spice] \
                [header $combined $point $fet $resistor $capacitor $supply $temperature]
            write [file join $folder .spiceinit] [join $spiceinit \n]
            set figures [checkPoint $point [readFigures [simulate $point $folder]]]
            dict set results $point $figures
        }
        checkReference [dict get $results $reference]
        set text [tables $results]
    } message]} {
        fail $message
    }
    puts $text
}

set ::biaslaws::pointData [dict create]
foreach {point fet resistor capacitor supply temperature} $::biaslaws::points {
    dict set ::biaslaws::pointData $point [dict create fet $fet res $resistor cap $capacitor vdd $supply temp $temperature]
}
unset -nocomplain point fet resistor capacitor supply temperature

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    ::biaslaws::main $argv
}
