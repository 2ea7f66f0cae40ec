# ---------------------------------------------------------------------------
# analyticcheck.tcl   closed-form shaper against its ngspice s_xfer twin
# ---------------------------------------------------------------------------

namespace eval ::pecshaper::analyticcheck {
    variable bench    [file join $::pecshaper::root bench analytic_xfer.sp]
    variable totLimit 0.1

    # The search and meas interpolate linearly between the same samples,
    # so they part only by the 7 digits that meas keeps, 5e-7 of each
    # crossing time. Both crossings lie within 12 peaking times, so the
    # search is held to 1.5e-5 of the peaking time.
    variable searchShare 1.5e-5

    # peaking and threshold come back from ngspice rounded to 7 digits
    variable echoTolerance 1e-6
}

# ---------------------------------------------------------------------------
# Reading ngspice output
# ---------------------------------------------------------------------------

# One "name = value" figure. With below allowed, the word below stands
# for an amplitude whose peak stays under the threshold.
proc ::pecshaper::analyticcheck::figure {text name {below 0}} {
    set value [::pecshaper::csacheck::figureText $text $name]
    if {$below && $value eq "below"} {
        return below
    }
    if {![string is double -strict $value]} {
        error "figure $name is not a number: '$value'"
    }
    return $value
}

# The ToT of amplitude 0.3 is printed as tot_30.
proc ::pecshaper::analyticcheck::totName {amplitude} {
    return tot_[expr {round(100.0 * $amplitude)}]
}

# Figures of one bench run in seconds, the peak time from the pulse centre
proc ::pecshaper::analyticcheck::readOutput {text amplitudes} {
    set result [dict create]
    foreach name {peaking threshold pulse_centre peak_time} {
        dict set result $name [figure $text $name]
    }
    set curve [list]
    foreach amplitude $amplitudes {
        lappend curve $amplitude [figure $text [totName $amplitude] 1]
    }
    dict set result tot $curve
    return $result
}

# The bench must have run with the peaking and threshold it was given.
proc ::pecshaper::analyticcheck::checkEcho {result peaking threshold} {
    variable echoTolerance
    foreach {name wanted} [list peaking $peaking threshold $threshold] {
        set value [dict get $result $name]
        if {abs($value - $wanted) > $echoTolerance * abs($wanted)} {
            error "ngspice ran with $name $value, not the $wanted asked for"
        }
    }
}

# ToT curve in ns from the tool's own crossing search on the ngspice
# samples
proc ::pecshaper::analyticcheck::searchSamples {path centre amplitudes threshold} {
    lassign [::pecshaper::csacheck::readWaveform $path v(out)] times values
    set peak [tcl::mathfunc::max {*}$values]
    if {$peak <= 0} {
        error "$path: waveform has no positive peak"
    }
    set shifted [lmap time $times {expr {$time - $centre}}]
    set normalised [lmap value $values {expr {$value / $peak}}]
    return [::pecshaper::analytic::nanoseconds [::pecshaper::tot::curve $shifted $normalised $amplitudes $threshold]]
}

# ---------------------------------------------------------------------------
# Comparison
# ---------------------------------------------------------------------------

# ToT curves in ns, each a list of {amplitude tot} pairs on the same
# amplitudes. Both below counts as agreement, one below as a failure.
proc ::pecshaper::analyticcheck::compareCurves {measured reference limit measuredName referenceName} {
    set differences [list]
    set reasons [list]
    foreach {amplitude wanted} $reference {
        if {![dict exists $measured $amplitude]} {
            error "$measuredName has no value at amplitude $amplitude"
        }
        set tot [dict get $measured $amplitude]
        if {$tot eq "below" && $wanted eq "below"} {
            continue
        }
        if {$tot eq "below" || $wanted eq "below"} {
            lappend reasons "at amplitude $amplitude $measuredName is $tot and $referenceName $wanted"
            continue
        }
        lappend differences $amplitude [expr {$tot - $wanted}]
    }

    set result [dict create differences $differences worstAt "" worst "" limit $limit]
    if {[llength $differences] == 0} {
        lappend reasons "no amplitude reaches the threshold"
    } else {
        lassign [::pecshaper::tot::worst $differences] at worst
        dict set result worstAt $at
        dict set result worst $worst
        if {abs($worst) > $limit} {
            lappend reasons [format "%s differs from %s by %+.4f ns at amplitude %s (limit %g ns)" \
                $measuredName $referenceName $worst $at $limit]
        }
    }
    dict set result verdict [expr {[llength $reasons] == 0 ? "pass" : "fail"}]
    dict set result reason [join $reasons "; "]
    return $result
}

# A change of time scale alone moves the peak by peak / ToT times the
# shift of the longest ToT, so the peak limit is the ToT limit scaled by
# that ratio.
proc ::pecshaper::analyticcheck::peakLimit {reference totLimit} {
    set longest ""
    foreach {amplitude tot} [dict get $reference tot] {
        if {$tot ne "below" && ($longest eq "" || $tot > $longest)} {
            set longest $tot
        }
    }
    if {$longest eq ""} {
        error "closed form has no ToT above the threshold"
    }
    return [expr {$totLimit * [dict get $reference peak] / $longest}]
}

proc ::pecshaper::analyticcheck::comparePeak {measured reference limit} {
    set difference [expr {$measured - $reference}]
    set reason ""
    if {abs($difference) > $limit} {
        set reason [format "ngspice peak differs from the closed form by %+.4f ns (limit %.4f ns)" \
            $difference $limit]
    }
    return [dict create difference $difference limit $limit \
                verdict [expr {$reason eq "" ? "pass" : "fail"}] reason $reason]
}

# Reference and ngspice are dicts of peak (ns) and tot (amplitude, ns),
# search is the ToT curve of the search on the ngspice samples. The
# ngspice ToT and peak are held to the closed form, the search to the
# ngspice ToT.
proc ::pecshaper::analyticcheck::judge {reference ngspice search searchLimit} {
    variable totLimit
    set tot [compareCurves [dict get $ngspice tot] [dict get $reference tot] $totLimit \
        "ngspice ToT" "the closed form"]
    set samples [compareCurves $search [dict get $ngspice tot] $searchLimit \
        "searched ToT" "the ngspice ToT"]
    set peak [comparePeak [dict get $ngspice peak] [dict get $reference peak] \
        [peakLimit $reference $totLimit]]

    set figures [list \
        closed_peak_ns     [number [dict get $reference peak]] \
        ngspice_peak_ns    [number [dict get $ngspice peak]] \
        peak_difference_ns [number [dict get $peak difference]] \
        peak_limit_ns      [number [dict get $peak limit]]]
    foreach {amplitude closed} [dict get $reference tot] {
        set label tot_$amplitude
        lappend figures \
            ${label}_closed_ns             [number $closed] \
            ${label}_ngspice_ns            [number [dict get $ngspice tot $amplitude]] \
            ${label}_ngspice_difference_ns [difference [dict get $tot differences] $amplitude] \
            ${label}_search_ns             [number [dict get $search $amplitude]] \
            ${label}_search_difference_ns  [difference [dict get $samples differences] $amplitude 6]
    }
    lappend figures \
        ngspice_difference_ns [number [dict get $tot worst]] \
        ngspice_difference_at [dict get $tot worstAt] \
        ngspice_limit_ns      [number $totLimit] \
        search_difference_ns  [number [dict get $samples worst] 6] \
        search_difference_at  [dict get $samples worstAt] \
        search_limit_ns       [number $searchLimit 6]

    set result [::pecshaper::csacheck::verdict [list $tot $samples $peak]]
    dict set result figures $figures
    return $result
}

proc ::pecshaper::analyticcheck::number {value {digits 4}} {
    return [::pecshaper::analytic::number $value $digits]
}

proc ::pecshaper::analyticcheck::difference {differences amplitude {digits 4}} {
    if {![dict exists $differences $amplitude]} {
        return none
    }
    return [number [dict get $differences $amplitude] $digits]
}

# ---------------------------------------------------------------------------
# Simulation
# ---------------------------------------------------------------------------

# One bench run in the run folder, through a wrapper deck that sets the
# parameters and includes the bench, so the bench carries no paths.
proc ::pecshaper::analyticcheck::simulate {folder peaking threshold} {
    variable bench
    if {![file readable $bench]} {
        error "bench not readable: $bench"
    }
    file mkdir $folder
    foreach name {analytic_xfer.data ngspice.out} {
        file delete [file join $folder $name]
    }

    set lines [list "* analytic check, written by pecshaper check-analytic"]
    foreach {parameter value} [list peaking $peaking threshold $threshold] {
        lappend lines [format ".param %-9s = %.10g" $parameter $value]
    }
    lappend lines ".include \"[file normalize $bench]\"" ".end"
    set deck [file join $folder [file tail $folder].sp]
    set channel [open $deck w]
    puts $channel [join $lines "\n"]
    close $channel

    set output [::pecshaper::kit::ngspice $deck $folder]
    set channel [open [file join $folder ngspice.out] w]
    puts -nonewline $channel $output
    close $channel
    return $output
}

proc ::pecshaper::analyticcheck::run {options} {
    variable searchShare
    set peaking [dict get $options -peaking]
    set threshold [dict get $options -threshold]
    set amplitudes $::pecshaper::analytic::amplitudes
    set folder [file normalize [dict get $options -run]]

    # closed form
    set pulse [::pecshaper::analytic::pulse [::pecshaper::analytic::shaper_poles $peaking] $peaking]
    set reference [dict create \
        peak [expr {[dict get $pulse peak] * 1e9}] \
        tot  [::pecshaper::analytic::curve_ns $pulse $amplitudes $threshold]]

    # ngspice
    set output [simulate $folder $peaking $threshold]
    set figures [readOutput $output $amplitudes]
    checkEcho $figures $peaking $threshold
    set centre [dict get $figures pulse_centre]
    set ngspice [dict create \
        peak [expr {[dict get $figures peak_time] * 1e9}] \
        tot  [::pecshaper::analytic::nanoseconds [dict get $figures tot]]]

    # search on the ngspice samples
    set search [searchSamples [file join $folder analytic_xfer.data] $centre $amplitudes $threshold]

    set result [judge $reference $ngspice $search [expr {$searchShare * $peaking * 1e9}]]
    dict set result figures [concat [list \
        peaking_ns      [number [expr {$peaking * 1e9}]] \
        threshold       [number $threshold] \
        alpha_ns        [number [expr {[::pecshaper::analytic::alpha $peaking] * 1e9}]] \
        pulse_centre_ns [number [expr {$centre * 1e9}]]] [dict get $result figures]]
    return $result
}

# ---------------------------------------------------------------------------
# Command entry
# ---------------------------------------------------------------------------

# Peaking and threshold are held to the ranges of the analytic command.
proc ::pecshaper::analyticcheck::options {arguments} {
    set given [dict create]
    set run [file join $::pecshaper::root build analyticcheck]
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments option]
        if {$option ni {-peaking -threshold -run}} {
            error "unknown option '$option', usage: pecshaper check-analytic ?-peaking T? ?-threshold F? ?-run DIR?"
        }
        if {[llength $arguments] == 0} {
            error "option $option needs a value"
        }
        set arguments [lassign $arguments value]
        if {$option eq "-run"} {
            set run $value
        } else {
            dict set given $option $value
        }
    }
    set analytic [::pecshaper::analytic::options $given]
    return [dict create -peaking [dict get $analytic -peaking] \
                -threshold [dict get $analytic -threshold] -run $run]
}

proc ::pecshaper::analyticcheck::main {arguments} {
    if {[catch {
        set result [run [options $arguments]]
        set figures [dict get $result figures]
        set width [tcl::mathfunc::max {*}[lmap {name value} $figures {string length $name}]]
        foreach {name value} $figures {
            puts [format "%-*s = %s" $width $name $value]
        }
    } message]} {
        set message [lindex [split $message "\n"] 0]
        puts "analytic check FAIL: $message"
        return -code error $message
    }
    ::pecshaper::csacheck::conclude "analytic check" $result
}
