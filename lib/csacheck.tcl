# ---------------------------------------------------------------------------
# csacheck.tcl   closed-loop time constant and edge checks of the csa
# ---------------------------------------------------------------------------

namespace eval ::pecshaper::csacheck {
    namespace export main smallSignal largeSignal measureEdge compare

    variable charges {small 5e-15 large 1e-12}
    variable limits  {tau 0.10 edge 0.15}
    variable settle  0.02
    variable rows    10
    variable tail    10
}

# ---------------------------------------------------------------------------
# Reading ngspice output
# ---------------------------------------------------------------------------

# Figures are the "name = value" lines that the bench prints, each
# printed once.
proc ::pecshaper::csacheck::figureText {text name} {
    set found [regexp -all -line -inline "^\\s*[string map {. \\.} $name]\\s*=\\s*(\\S*)" $text]
    if {[llength $found] == 0} {
        error "ngspice printed no figure $name"
    }
    if {[llength $found] > 2} {
        error "ngspice printed figure $name more than once"
    }
    return [lindex $found 1]
}

proc ::pecshaper::csacheck::readFigures {text names} {
    set figures [dict create]
    foreach name $names {
        set value [figureText $text $name]
        if {![string is double -strict $value]} {
            error "figure $name is not a number: '$value'"
        }
        dict set figures $name $value
    }
    return $figures
}

# A wrdata table with wr_vecnames and wr_singlescale set: one header line
# that starts with "time", then one row of numbers a time point.
proc ::pecshaper::csacheck::readWaveform {path {column v(out)}} {
    variable rows
    set text [::pecshaper::params::text $path "waveform file not readable: $path"]
    set header {}
    set times [list]
    set values [list]
    foreach {number line} [::pecshaper::params::lines $text] {
        set fields [regexp -all -inline {\S+} $line]
        if {$header eq ""} {
            if {[lindex $fields 0] ne "time"} {
                error "$path:$number: expected a header line starting with 'time'"
            }
            set header $fields
            set index [lsearch -exact $header $column]
            if {$index < 0} {
                error "$path:$number: no column $column"
            }
            continue
        }
        if {[llength $fields] != [llength $header]} {
            error "$path:$number: expected [llength $header] numbers, got '$line'"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "$path:$number: not a number: '$field'"
            }
        }
        set time [lindex $fields 0]
        if {[llength $times] > 0 && $time < [lindex $times end]} {
            error "$path:$number: time runs backwards"
        }
        lappend times $time
        lappend values [lindex $fields $index]
    }
    if {[llength $times] < $rows} {
        error "$path: only [llength $times] time points, at least $rows needed"
    }
    return [list $times $values]
}

# ---------------------------------------------------------------------------
# Edge measurement
# ---------------------------------------------------------------------------

# First time at which fraction reaches level, interpolated between the
# two samples around it.
proc ::pecshaper::csacheck::crossing {times fractions level} {
    set previousTime [lindex $times 0]
    set previousFraction [lindex $fractions 0]
    foreach time $times fraction $fractions {
        if {$fraction >= $level} {
            if {$fraction == $previousFraction} {
                return $time
            }
            return [expr {$previousTime + ($level - $previousFraction)
                          * ($time - $previousTime) / ($fraction - $previousFraction)}]
        }
        set previousTime $time
        set previousFraction $fraction
    }
    error "waveform never reaches [expr {100 * $level}] % of its step"
}

# Least-squares line through the samples, as {offset slope}.
proc ::pecshaper::csacheck::line {times values} {
    set count [llength $times]
    set meanTime [expr {[tcl::mathop::+ {*}$times] / double($count)}]
    set meanValue [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set covariance 0.0
    set variance 0.0
    foreach time $times value $values {
        set covariance [expr {$covariance + ($time - $meanTime) * ($value - $meanValue)}]
        set variance [expr {$variance + ($time - $meanTime) ** 2}]
    }
    set slope [expr {$covariance / $variance}]
    return [list [expr {$meanValue - $slope * $meanTime}] $slope]
}

# Crossing times at 10, 50 and 90 % of the step from the first sample
# towards the line offset + slope * time.
proc ::pecshaper::csacheck::crossings {times values offset slope} {
    set baseline [lindex $values 0]
    set fractions [list]
    foreach time $times value $values {
        set height [expr {$offset + $slope * $time - $baseline}]
        lappend fractions [expr {$height == 0 ? 0.0 : ($value - $baseline) / $height}]
    }
    set result [dict create]
    foreach percent {10 50 90} {
        dict set result t$percent [crossing $times $fractions [expr {$percent / 100.0}]]
    }
    return $result
}

# Direction, height and extreme of the excursion from the first sample,
# as {direction height extreme index}
proc ::pecshaper::csacheck::extreme {values sense} {
    switch -- $sense {
        falling { set direction -1 }
        rising  { set direction 1 }
        default { error "unknown edge sense '$sense', expected falling or rising" }
    }
    set baseline [lindex $values 0]
    set lowest [tcl::mathfunc::min {*}$values]
    set highest [tcl::mathfunc::max {*}$values]
    if {$direction < 0} {
        set step [expr {$baseline - $lowest}]
        set opposite [expr {$highest - $baseline}]
        set extreme $lowest
    } else {
        set step [expr {$highest - $baseline}]
        set opposite [expr {$baseline - $lowest}]
        set extreme $highest
    }
    if {$opposite > $step} {
        error "output steps the wrong way: expected a $sense step"
    }
    if {$step <= 0} {
        error "output shows no step"
    }
    return [list $direction $step $extreme [lsearch -exact -real $values $extreme]]
}

# The time constant is the 10 to 90 % time over ln 9, which needs no start
# time and gives the equivalent single pole of an edge with a small second
# pole. The step runs from the first sample to a straight line fitted
# through the settled tail, because a droop of about 2 us, as a nulled Rf
# leaves where the kit's Rf is 0.3 % off its drawn value, lowers the
# extreme by about 1 % and would shorten the 10 to 90 % time by about 5 %.
# The shape (t90 - t50) / (t50 - t10) is 2.74 for an exponential and 1 for
# a linear, slew-limited edge.
proc ::pecshaper::csacheck::measureEdge {path {sense falling} {column v(out)}} {
    variable settle
    variable rows
    variable tail
    lassign [readWaveform $path $column] times values
    lassign [extreme $values $sense] direction step extreme
    set baseline [lindex $values 0]

    # first estimate against the extreme
    set first [crossings $times $values $extreme 0.0]
    set rise [expr {[dict get $first t90] - [dict get $first t10]}]
    if {$rise <= 0} {
        error "step lies within one time point"
    }

    # settled tail, from tail time constants after the 10 % point
    set start [expr {[dict get $first t10] + $tail * $rise / log(9.0)}]
    set tailTimes [list]
    set tailValues [list]
    foreach time $times value $values {
        if {$time >= $start} {
            lappend tailTimes $time
            lappend tailValues $value
        }
    }
    if {[llength $tailTimes] < $rows} {
        error "output has not settled: only [llength $tailTimes] time points after [format %.3g $start] s"
    }
    lassign [line $tailTimes $tailValues] offset slope
    set movement [expr {abs($slope) * $rise}]
    if {$movement > $settle * $step} {
        error "output has not settled: it moves by [format %.3g [expr {100.0 * $movement / $step}]] % of the step within one 10 to 90 % time at the end"
    }

    set edge [crossings $times $values $offset $slope]
    set rise [expr {[dict get $edge t90] - [dict get $edge t10]}]
    dict set edge baseline $baseline
    dict set edge extreme $extreme
    dict set edge step [expr {abs($offset + $slope * [dict get $edge t50] - $baseline)}]
    dict set edge droop [expr {-$direction * $slope}]
    dict set edge tau [expr {$rise / log(9.0)}]
    dict set edge shape [expr {([dict get $edge t90] - [dict get $edge t50])
                               / ([dict get $edge t50] - [dict get $edge t10])}]
    return $edge
}

# Leading edge of a pulse that returns towards its rest, from the first
# sample to the extreme. A slew-limited edge is linear, with a shape of 1.
proc ::pecshaper::csacheck::measurePulse {path {sense falling} {column v(out)}} {
    variable rows
    lassign [readWaveform $path $column] times values
    lassign [extreme $values $sense] direction height extreme index
    if {$index > [llength $values] - $rows} {
        error "output has not peaked: its extreme lies within the last $rows time points"
    }

    set edge [crossings $times $values $extreme 0.0]
    set rise [expr {[dict get $edge t90] - [dict get $edge t10]}]
    if {$rise <= 0} {
        error "step lies within one time point"
    }
    dict set edge baseline [lindex $values 0]
    dict set edge extreme $extreme
    dict set edge height $height
    dict set edge rise $rise
    dict set edge shape [expr {([dict get $edge t90] - [dict get $edge t50])
                               / ([dict get $edge t50] - [dict get $edge t10])}]
    return $edge
}

# ---------------------------------------------------------------------------
# Comparison
# ---------------------------------------------------------------------------

proc ::pecshaper::csacheck::compare {measured reference limit} {
    if {$reference <= 0} {
        error "reference value must be positive, got $reference"
    }
    set deviation [expr {($measured - $reference) / double($reference)}]
    set verdict [expr {abs($deviation) <= $limit ? "pass" : "fail"}]
    return [dict create measured $measured reference $reference \
                deviation $deviation limit $limit verdict $verdict]
}

# Overall verdict of several checks: pass only when every one passes.
proc ::pecshaper::csacheck::verdict {checks} {
    set reasons [list]
    foreach check $checks {
        if {[dict get $check verdict] ne "pass"} {
            lappend reasons [dict get $check reason]
        }
    }
    if {[llength $checks] == 0} {
        return [dict create verdict fail reason "no check ran"]
    }
    if {[llength $reasons] == 0} {
        return [dict create verdict pass reason ""]
    }
    return [dict create verdict fail reason [join $reasons "; "]]
}

# Last line of a check command: PASS, or FAIL with the reason as the
# command's error
proc ::pecshaper::csacheck::conclude {label result} {
    if {[dict get $result verdict] ne "pass"} {
        puts "$label FAIL: [dict get $result reason]"
        return -code error [dict get $result reason]
    }
    puts "$label PASS"
}

# ---------------------------------------------------------------------------
# Simulation
# ---------------------------------------------------------------------------

proc ::pecshaper::csacheck::setup {args} {
    set options [dict merge [dict create \
        -params  [file join $::pecshaper::root sizing default.params] \
        -netlist [file join $::pecshaper::root build netlist csa.spice] \
        -kit     "" \
        -corner  tt \
        -temp    27 \
        -vdd     3.3 \
        -run     [file join $::pecshaper::root build csacheck]] $args]
    if {[dict get $options -corner] ni {tt ss ff sf fs}} {
        error "unknown corner '[dict get $options -corner]', expected tt, ss, ff, sf or fs"
    }
    foreach key {-temp -vdd} {
        if {![string is double -strict [dict get $options $key]]} {
            error "$key is not a number: '[dict get $options $key]'"
        }
    }

    set models [::pecshaper::kit::models [dict get $options -kit]]
    set netlist [file normalize [dict get $options -netlist]]
    if {![file readable $netlist]} {
        error "netlist not readable: $netlist"
    }
    set bench [file join $::pecshaper::root bench csa_tau.sp]
    if {![file readable $bench]} {
        error "bench not readable: $bench"
    }
    set values [::pecshaper::params::read [dict get $options -params]]
    foreach key {csa.ibias csa.ioff csa.device csa.vcasn csa.vcasp_drop csa.cload csa.tau
                 csa.os.w csa.os.l csa.os.nf csa.rf.l csa.rf.segments design.cdet} {
        ::pecshaper::params::get $values $key
    }
    return [dict create models $models netlist $netlist bench $bench \
                values $values corner [dict get $options -corner] \
                temp [dict get $options -temp] vdd [dict get $options -vdd] \
                run [file normalize [dict get $options -run]]]
}

# Drawn Rf, its segments in parallel
proc ::pecshaper::csacheck::feedback {values} {
    return [expr {[::pecshaper::sizing::poly_value [dict get $values csa.rf.l]]
                  / [dict get $values csa.rf.segments]}]
}

# One bench run in its own folder: a wrapper deck that sets the
# parameters and includes the models, the netlist and the bench. With
# nulled set, the bench takes back the change of Rf's current.
proc ::pecshaper::csacheck::simulate {setup name charge nulled} {
    set values [dict get $setup values]
    set folder [file join [dict get $setup run] $name]
    file delete [file join $folder csa_step.data]
    set parameters [list \
        vdd        [dict get $setup vdd] \
        charge     $charge \
        cdet       [dict get $values design.cdet] \
        cload      [dict get $values csa.cload] \
        ibias      [dict get $values csa.ibias] \
        ioff       [dict get $values csa.ioff] \
        vcasn      [dict get $values csa.vcasn] \
        vcasp_drop [dict get $values csa.vcasp_drop] \
        os_w       [dict get $values csa.os.w] \
        os_l       [dict get $values csa.os.l] \
        os_nf      [dict get $values csa.os.nf] \
        null       [expr {$nulled ? 1.0 / [feedback $values] : 0.0}]]
    set output [::pecshaper::kit::bench $folder \
        "csa check, $name run, written by pecshaper check-csa" $parameters \
        [dict get $setup models] [dict get $setup corner] [dict get $setup temp] \
        [list [dict get $setup netlist] [dict get $setup bench]]]

    set result [readFigures $output {out_rest in_rest hold_rest supply}]
    dict set result device [device $values $result]
    dict set result data [file join $folder csa_step.data]
    return $result
}

# Drain current of the input device at rest. The supply carries the
# mirror diode, the holder's diode and the load, and the load's current
# divides between the input device and Rf.
proc ::pecshaper::csacheck::device {values figures} {
    return [expr {[dict get $figures supply] - [dict get $values csa.ibias] - [dict get $values csa.ioff]
                  - ([dict get $figures out_rest] - [dict get $figures in_rest]) / [feedback $values]}]
}

# The 5 fC step with Rf nulled against the tool's time constant
proc ::pecshaper::csacheck::smallSignal {setup} {
    variable charges
    variable limits
    set run [simulate $setup small [dict get $charges small] 1]
    set edge [measureEdge [dict get $run data] falling]
    set tool [dict get $setup values csa.tau]
    set comparison [compare [dict get $edge tau] $tool [dict get $limits tau]]

    set figures [dict create \
        out_rest        [dict get $run out_rest] \
        in_rest         [dict get $run in_rest] \
        hold_rest       [dict get $run hold_rest] \
        device_current  [dict get $run device] \
        tool_device     [dict get $setup values csa.device] \
        small_step      [dict get $edge step] \
        small_tau       [dict get $edge tau] \
        small_shape     [dict get $edge shape] \
        tool_tau        $tool \
        small_deviation [dict get $comparison deviation]]
    return [outcome $comparison $figures "small-signal tau" "the tool's"]
}

# Leading edge of the 5 fC pulse with Rf in place, the reference of the
# 1 pC edge
proc ::pecshaper::csacheck::smallPulse {setup} {
    variable charges
    set run [simulate $setup pulse [dict get $charges small] 0]
    set edge [measurePulse [dict get $run data] falling]
    return [dict create \
        pulse_height [dict get $edge height] \
        pulse_rise   [dict get $edge rise] \
        pulse_shape  [dict get $edge shape]]
}

# The 1 pC pulse with Rf in place, whose leading edge must keep the
# small-signal 10 to 90 % time
proc ::pecshaper::csacheck::largeSignal {setup reference} {
    variable charges
    variable limits
    set run [simulate $setup large [dict get $charges large] 0]
    set edge [measurePulse [dict get $run data] falling]
    set comparison [compare [dict get $edge rise] $reference [dict get $limits edge]]

    set figures [dict create \
        large_height    [dict get $edge height] \
        out_lowest      [dict get $edge extreme] \
        large_rise      [dict get $edge rise] \
        large_shape     [dict get $edge shape] \
        large_deviation [dict get $comparison deviation]]
    return [outcome $comparison $figures "1 pC edge 10 to 90 % time" "the 5 fC"]
}

# Verdict and reason of one comparison, with its figures
proc ::pecshaper::csacheck::outcome {comparison figures measured against} {
    set reason ""
    if {[dict get $comparison verdict] ne "pass"} {
        set reason [format "%s %.3g s is %+.1f %% from %s %.3g s (limit %g %%)" \
            $measured [dict get $comparison measured] \
            [expr {100 * [dict get $comparison deviation]}] \
            $against [dict get $comparison reference] \
            [expr {100 * [dict get $comparison limit]}]]
    }
    return [dict create figures $figures verdict [dict get $comparison verdict] reason $reason]
}

# ---------------------------------------------------------------------------
# Command entry
# ---------------------------------------------------------------------------

proc ::pecshaper::csacheck::main {arguments} {
    if {[catch {
        set options [dict create]
        while {[llength $arguments] > 0} {
            set arguments [lassign $arguments option]
            if {$option ni {-params -netlist -kit -corner -temp -vdd -run}} {
                error "unknown option '$option', usage: pecshaper check-csa ?-params FILE? ?-netlist FILE? ?-kit NAME? ?-corner NAME? ?-temp C? ?-vdd V? ?-run DIR?"
            }
            if {[llength $arguments] == 0} {
                error "option $option needs a value"
            }
            set arguments [lassign $arguments value]
            dict set options $option $value
        }
        set setup [setup {*}$options]
        set started [clock milliseconds]

        set small [smallSignal $setup]
        set pulse [smallPulse $setup]
        set large [largeSignal $setup [dict get $pulse pulse_rise]]
        set figures [dict merge [dict get $small figures] $pulse [dict get $large figures]]
        dict set figures run_time [expr {([clock milliseconds] - $started) / 1000.0}]
        set width [tcl::mathfunc::max {*}[lmap name [dict keys $figures] {string length $name}]]
        dict for {name value} $figures {
            puts [format "%-*s = %.4g" $width $name $value]
        }
        set result [verdict [list $small $large]]
    } message]} {
        set message [lindex [split $message "\n"] 0]
        puts "csa check FAIL: $message"
        return -code error $message
    }
    conclude "csa check" $result
}
