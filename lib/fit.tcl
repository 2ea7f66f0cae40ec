# ---------------------------------------------------------------------------
# fit.tcl   shaper poles refitted around extra amplifier poles
# ---------------------------------------------------------------------------

namespace eval ::pecshaper::fit {
    variable amplitudes {0.1 0.15 0.2 0.3 0.4 0.5 0.7 0.85 1.0}
    variable threshold  0.05
    variable peakLimit  1.06

    # Search on the logarithms of the factors. From the analytic poles
    # alone the simplex can settle in a local minimum where the errors at
    # 0.1 and 1.0 balance at the peak limit (about 2 ns for 3n,1.8n), so
    # it starts from three fixed points and the best of them is polished.
    # The polish restarts a fresh simplex, because the simplex stalls on
    # the kinks of a largest-error objective, and it stops once a round
    # gains less than polishGain or the budget of evaluations is spent.
    variable starts       {{1.0 1.0 1.0} {2.0 0.8 1.0} {4.0 0.75 1.0}}
    variable searchStep   0.2
    variable searchCount  150
    variable polishStep   0.1
    variable polishCount  200
    variable polishGain   1e-4
    variable budget       2000
    variable tolerance    1e-6

    # The search steps peaking / 15 to bracket each crossing and then
    # solves for it on the closed form. A point the response cannot be
    # measured at (no complex pair, a second lobe) costs a fixed value far
    # above any ToT error, and every ns past the peak limit costs 1000 ns
    # of error.
    variable searchDivisions 15
    variable invalid         1e6
    variable penalty         1000.0

    variable corners {0.8 1.25}
}

# ---------------------------------------------------------------------------
# Poles from the three factors
# ---------------------------------------------------------------------------

# The pair is computed as r1 = f re / q and c1 = f sqrt(im^2 + re^2 (1 - 1/q^2)),
# so that factors of exactly 1 return the analytic poles bit for bit.
proc ::pecshaper::fit::poles {peaking factors} {
    if {[llength $factors] != 3} {
        error "three factors are needed, not '$factors'"
    }
    lassign $factors realFactor f0Factor qFactor
    foreach name {realFactor f0Factor qFactor} label {real_factor f0_factor q_factor} {
        set value [set $name]
        if {![string is double -strict $value] || $value <= 0} {
            error "$label must be positive: '$value'"
        }
    }
    lassign [::pecshaper::analytic::shaper_poles $peaking] real complex
    set p0 [lindex $real 0]
    lassign $complex re im
    set square [expr {$im * $im + $re * $re * (1.0 - 1.0 / ($qFactor * $qFactor))}]
    if {$square <= 0} {
        error [format "q_factor %g leaves no complex pair (Q at or below 0.5)" $qFactor]
    }
    set real [expr {$realFactor * $p0}]
    set re [expr {$f0Factor * $re / $qFactor}]
    set im [expr {$f0Factor * sqrt($square)}]
    return [list [list $real 0.0] [list $re $im] [list $re [expr {-$im}]]]
}

# Real pole and f0 in Hz, and Q
proc ::pecshaper::fit::pole_figures {poles} {
    lassign $poles real complex
    lassign $complex re im
    set twoPi [expr {2.0 * acos(-1)}]
    set w0 [expr {hypot($re, $im)}]
    return [list [expr {-[lindex $real 0] / $twoPi}] [expr {$w0 / $twoPi}] [expr {$w0 / (-2.0 * $re)}]]
}

# ---------------------------------------------------------------------------
# Nelder-Mead simplex
# ---------------------------------------------------------------------------

# Minimises {*}command point from start, with the first simplex one step
# along each axis. It stops after count calls of the command, or earlier
# once every vertex lies within tolerance of the best one, both in value
# and in units of each step. Returns the dict {point value evaluations}.
proc ::pecshaper::fit::simplex {command start steps count {tolerance 0.0}} {
    set size [llength $start]
    if {$size == 0 || [llength $steps] != $size} {
        error "simplex needs a start and one step for each of its values"
    }
    foreach value $start step $steps {
        if {![string is double -strict $value] || ![string is double -strict $step] || $step == 0} {
            error "simplex start and steps must be numbers, steps nonzero: '$start' '$steps'"
        }
    }
    if {![string is integer -strict $count] || $count < $size + 1} {
        error "simplex count must be an integer of at least [expr {$size + 1}]: '$count'"
    }
    set start [lmap value $start {expr {double($value)}}]
    set steps [lmap step $steps {expr {double($step)}}]

    # first simplex
    set vertices [list]
    set calls 0
    for {set axis -1} {$axis < $size} {incr axis} {
        set point $start
        if {$axis >= 0} {
            lset point $axis [expr {[lindex $start $axis] + [lindex $steps $axis]}]
        }
        lappend vertices [list $point [Call $command $point calls]]
    }

    while {$calls < $count} {
        set vertices [lsort -real -index 1 $vertices]
        lassign [lindex $vertices 0] best bestValue
        if {[Collapsed $vertices $steps $tolerance]} {
            break
        }
        lassign [lindex $vertices end] worst worstValue
        set nextValue [lindex $vertices end-1 1]

        # centroid of all but the worst
        set centre [lrepeat $size 0.0]
        foreach vertex [lrange $vertices 0 end-1] {
            set centre [lmap sum $centre value [lindex $vertex 0] {expr {$sum + $value / $size}}]
        }

        set reflected [Along $centre $worst -1.0]
        set reflectedValue [Call $command $reflected calls]
        set shrink 0
        if {$reflectedValue < $bestValue} {
            set accepted [list $reflected $reflectedValue]
            if {$calls < $count} {
                set expanded [Along $centre $worst -2.0]
                set expandedValue [Call $command $expanded calls]
                if {$expandedValue < $reflectedValue} {
                    set accepted [list $expanded $expandedValue]
                }
            }
        } elseif {$reflectedValue < $nextValue} {
            set accepted [list $reflected $reflectedValue]
        } elseif {$calls >= $count} {
            break
        } elseif {$reflectedValue < $worstValue} {
            set contracted [Along $centre $worst -0.5]
            set contractedValue [Call $command $contracted calls]
            if {$contractedValue <= $reflectedValue} {
                set accepted [list $contracted $contractedValue]
            } else {
                set shrink 1
            }
        } else {
            set contracted [Along $centre $worst 0.5]
            set contractedValue [Call $command $contracted calls]
            if {$contractedValue < $worstValue} {
                set accepted [list $contracted $contractedValue]
            } else {
                set shrink 1
            }
        }

        # A shrink cut short by the count keeps the vertices not yet
        # evaluated where they were.
        if {$shrink} {
            for {set index 1} {$index <= $size && $calls < $count} {incr index} {
                set point [Along $best [lindex $vertices $index 0] 0.5]
                lset vertices $index [list $point [Call $command $point calls]]
            }
        } else {
            lset vertices end $accepted
        }
    }

    set vertices [lsort -real -index 1 $vertices]
    lassign [lindex $vertices 0] point value
    return [dict create point $point value $value evaluations $calls]
}

# centre + factor (point - centre)
proc ::pecshaper::fit::Along {centre point factor} {
    return [lmap c $centre p $point {expr {$c + $factor * ($p - $c)}}]
}

proc ::pecshaper::fit::Call {command point countName} {
    upvar 1 $countName calls
    incr calls
    set value [{*}$command $point]
    if {![string is double -strict $value] || $value != $value} {
        error "simplex command returned '$value' at {$point}"
    }
    return [expr {double($value)}]
}

proc ::pecshaper::fit::Collapsed {vertices steps tolerance} {
    lassign [lindex $vertices 0] best bestValue
    foreach vertex [lrange $vertices 1 end] {
        lassign $vertex point value
        if {abs($value - $bestValue) > $tolerance} {
            return 0
        }
        foreach x $point b $best step $steps {
            if {abs($x - $b) > $tolerance * abs($step)} {
                return 0
            }
        }
    }
    return 1
}

# ---------------------------------------------------------------------------
# Search evaluation on the closed form
# ---------------------------------------------------------------------------

# Root of {*}command t = level between low and high, where it is crossed
# once: regula falsi with the Illinois halving of the end that stays. The
# values at the ends may be passed in when they are already known.
proc ::pecshaper::fit::root {command low high level {lowValue ""} {highValue ""}} {
    if {$lowValue eq ""} {
        set lowValue [{*}$command $low]
    }
    if {$highValue eq ""} {
        set highValue [{*}$command $high]
    }
    set lowValue [expr {$lowValue - $level}]
    set highValue [expr {$highValue - $level}]
    if {$lowValue == 0} {
        return $low
    }
    if {$highValue == 0} {
        return $high
    }
    if {($lowValue > 0) == ($highValue > 0)} {
        error [format "no crossing between %.6g s and %.6g s" $low $high]
    }
    set side 0
    set time $low
    for {set iteration 0} {$iteration < 100 && $high - $low > 1e-15} {incr iteration} {
        set previous $time
        set time [expr {($low * $highValue - $high * $lowValue) / ($highValue - $lowValue)}]
        if {abs($time - $previous) < 1e-15} {
            break
        }
        set value [expr {[{*}$command $time] - $level}]
        if {$value == 0} {
            break
        }
        if {($value > 0) == ($highValue > 0)} {
            set high $time
            set highValue $value
            if {$side < 0} {
                set lowValue [expr {0.5 * $lowValue}]
            }
            set side -1
        } else {
            set low $time
            set lowValue $value
            if {$side > 0} {
                set highValue [expr {0.5 * $highValue}]
            }
            set side 1
        }
    }
    return $time
}

# Peak and ToT curve in ns of a pulse, the same figures as
# analytic::pulse and analytic::curve_ns give, with the crossings solved
# on the closed form between samples a step apart
proc ::pecshaper::fit::quick {poles peaking amplitudes threshold step} {
    set model [::pecshaper::analytic::model $poles]
    set end [expr {2.0 * $peaking + 20.0 * [::pecshaper::analytic::slowest $model]}]
    lassign [::pecshaper::analytic::samples $model $step $end] times values
    set value [list ::pecshaper::analytic::value $model]

    lassign [::pecshaper::analytic::peak $model $times $values] peakTime peakValue
    if {$peakValue <= 0} {
        error "response has no positive peak"
    }
    set last [expr {[llength $values] - 1}]
    set curve [list]
    foreach amplitude $amplitudes {
        set fraction [expr {double($threshold) / $amplitude}]
        if {$fraction >= 1.0} {
            lappend curve $amplitude below
            continue
        }
        set level [expr {$fraction * $peakValue}]
        if {[lindex $values 0] >= $level} {
            error "pulse starts at or above the threshold"
        }
        set rise ""
        set fall ""
        for {set index 1} {$index <= $last} {incr index} {
            set sample [lindex $values $index]
            if {$rise eq ""} {
                if {$sample >= $level} {
                    set rise [root $value [lindex $times $index-1] [lindex $times $index] $level \
                        [lindex $values $index-1] $sample]
                }
            } elseif {$sample < $level} {
                set fall [root $value [lindex $times $index-1] [lindex $times $index] $level \
                    [lindex $values $index-1] $sample]
                break
            }
        }
        if {$rise eq "" || $fall eq ""} {
            error "pulse does not cross the threshold twice"
        }
        if {$index < $last && [tcl::mathfunc::max {*}[lrange $values $index+1 end]] >= $level} {
            error "pulse crosses the threshold again"
        }
        lappend curve $amplitude [expr {($fall - $rise) * 1e9}]
    }
    return [dict create peak $peakTime curve $curve]
}

# Errors in ns of a curve against the reference, amplitude by amplitude.
# An amplitude that does not cross the threshold has no ToT, so it fails
# the list rather than leaving it out.
proc ::pecshaper::fit::errors {curve reference} {
    set errors [list]
    foreach {amplitude tot} $curve {- wanted} $reference {
        if {$tot eq "below" || $wanted eq "below"} {
            error "amplitude $amplitude does not pass the threshold"
        }
        lappend errors $amplitude [expr {$tot - $wanted}]
    }
    return $errors
}

# The search context: the extra poles, the limit on the peak and the
# reference curve from the same quick evaluation
proc ::pecshaper::fit::context {peaking constants} {
    variable amplitudes
    variable threshold
    variable peakLimit
    variable searchDivisions
    set step [expr {$peaking / $searchDivisions}]
    set reference [dict get [quick [::pecshaper::analytic::shaper_poles $peaking] $peaking $amplitudes $threshold $step] curve]
    return [dict create peaking $peaking extra [::pecshaper::analytic::extra_poles $constants] \
        limit [expr {$peakLimit * $peaking}] step $step reference $reference]
}

# Largest absolute ToT error in ns, plus the penalty past the peak limit
proc ::pecshaper::fit::objective {context factors} {
    variable amplitudes
    variable threshold
    variable invalid
    variable penalty
    set peaking [dict get $context peaking]
    if {[catch {
        set poles [concat [poles $peaking $factors] [dict get $context extra]]
        set result [quick $poles $peaking $amplitudes $threshold [dict get $context step]]
        set errors [errors [dict get $result curve] [dict get $context reference]]
    }]} {
        return $invalid
    }
    set largest [tcl::mathfunc::max {*}[lmap {amplitude error} $errors {expr {abs($error)}}]]
    set excess [expr {[dict get $result peak] - [dict get $context limit]}]
    if {$excess > 0} {
        set largest [expr {$largest + $penalty * $excess * 1e9}]
    }
    return $largest
}

# ---------------------------------------------------------------------------
# Final evaluation on the step of analytic -extra
# ---------------------------------------------------------------------------

# Peak and ToT errors of the fitted shaper with the extra poles after it,
# from a 10 ps pulse as analytic::extra_model computes them
proc ::pecshaper::fit::final {peaking factors constants reference} {
    variable amplitudes
    variable threshold
    set poles [concat [poles $peaking $factors] [::pecshaper::analytic::extra_poles $constants]]
    set pulse [::pecshaper::analytic::pulse $poles $peaking]
    set curve [::pecshaper::analytic::curve_ns $pulse $amplitudes $threshold]
    return [dict create peak [dict get $pulse peak] curve $curve errors [errors $curve $reference]]
}

# The same with every extra time constant scaled by each corner factor
proc ::pecshaper::fit::corners {peaking factors constants reference} {
    variable corners
    set results [dict create]
    foreach corner $corners {
        set scaled [lmap constant $constants {expr {$constant * $corner}}]
        dict set results $corner [final $peaking $factors $scaled $reference]
    }
    return $results
}

# ---------------------------------------------------------------------------
# Fit and report
# ---------------------------------------------------------------------------

proc ::pecshaper::fit::search {context} {
    variable starts
    variable searchStep
    variable searchCount
    variable polishStep
    variable polishCount
    variable polishGain
    variable budget
    variable tolerance
    set command [list [namespace current]::logarithmic $context]

    # best of the starts
    set used 0
    set best ""
    foreach start $starts {
        set logs [lmap factor $start {expr {log($factor)}}]
        set result [simplex $command $logs [lrepeat 3 $searchStep] $searchCount $tolerance]
        incr used [dict get $result evaluations]
        if {$best eq "" || [dict get $result value] < [dict get $best value]} {
            set best $result
        }
    }

    # polish
    while {$budget - $used > 3} {
        set count [expr {min($polishCount, $budget - $used)}]
        set result [simplex $command [dict get $best point] [lrepeat 3 $polishStep] $count $tolerance]
        incr used [dict get $result evaluations]
        set gain [expr {[dict get $best value] - [dict get $result value]}]
        if {$gain > 0} {
            set best $result
        }
        if {$gain < $polishGain} {
            break
        }
    }
    set factors [lmap log [dict get $best point] {expr {exp($log)}}]
    return [dict create factors $factors value [dict get $best value] evaluations $used]
}

proc ::pecshaper::fit::logarithmic {context logs} {
    return [objective $context [lmap log $logs {expr {exp($log)}}]]
}

proc ::pecshaper::fit::run {peaking constants} {
    variable invalid
    variable amplitudes
    variable threshold

    set context [context $peaking $constants]
    set search [search $context]
    if {[dict get $search value] >= $invalid} {
        error "fit found no point where the response could be measured"
    }
    set factors [dict get $search factors]

    # search figures at the fitted point, held against the final ones
    set poles [concat [poles $peaking $factors] [dict get $context extra]]
    set quick [quick $poles $peaking $amplitudes $threshold [dict get $context step]]
    set searchErrors [errors [dict get $quick curve] [dict get $context reference]]

    set reference [::pecshaper::analytic::reference $peaking $threshold $amplitudes]
    set result [final $peaking $factors $constants $reference]
    set difference [expr {abs([dict get $result peak] - [dict get $quick peak]) * 1e9}]
    foreach {amplitude error} [dict get $result errors] {
        set difference [expr {max($difference, abs($error - [dict get $searchErrors $amplitude]))}]
    }

    set cornerResults [corners $peaking $factors $constants $reference]
    return [dict create factors $factors search $search result $result \
        corners $cornerResults difference $difference limit [dict get $context limit]]
}

# The largest ToT error with its sign, and its amplitude
proc ::pecshaper::fit::worst {errors} {
    lassign [::pecshaper::tot::worst $errors] amplitude error
    return [list $error $amplitude]
}

proc ::pecshaper::fit::report {peaking constants fit} {
    set number ::pecshaper::analytic::number
    set factors [dict get $fit factors]
    lassign [pole_figures [poles $peaking $factors]] realHz f0Hz q
    set result [dict get $fit result]
    lassign [worst [dict get $result errors]] error amplitude
    lassign $factors realFactor f0Factor qFactor

    set figures [list \
        peaking_ns          [$number [expr {$peaking * 1e9}]] \
        extra_ns            [join [lmap constant $constants {$number [expr {$constant * 1e9}] 3}] ,] \
        peak_limit_ns       [$number [expr {[dict get $fit limit] * 1e9}]] \
        real_factor         [$number $realFactor 6] \
        f0_factor           [$number $f0Factor 6] \
        q_factor            [$number $qFactor 6] \
        real_pole_hz        [$number $realHz 0] \
        f0_hz               [$number $f0Hz 0] \
        q                   [$number $q] \
        peak_ns             [$number [expr {[dict get $result peak] * 1e9}]] \
        tot_error_ns        [$number $error 3] \
        tot_error_amplitude $amplitude \
    ]
    dict for {corner cornerResult} [dict get $fit corners] {
        lassign [worst [dict get $cornerResult errors]] cornerError
        lappend figures \
            peak_ns_$corner      [$number [expr {[dict get $cornerResult peak] * 1e9}]] \
            tot_error_ns_$corner [$number $cornerError 3]
    }
    lappend figures \
        evaluations          [dict get $fit search evaluations] \
        search_difference_ns [$number [dict get $fit difference] 4]

    set width [tcl::mathfunc::max {*}[lmap {name value} $figures {string length $name}]]
    set lines [list]
    foreach {name value} $figures {
        lappend lines [format "%-*s = %s" $width $name $value]
    }
    if {[dict get $fit difference] > 0.01} {
        lappend lines "# search and final ToT errors differ by more than 0.01 ns"
    }
    return [join $lines "\n"]
}

# ---------------------------------------------------------------------------
# Command entry
# ---------------------------------------------------------------------------

proc ::pecshaper::fit::options {arguments} {
    set given [::pecshaper::size::options $arguments {-peaking -extra -factors}]
    foreach required {-peaking -extra} {
        if {![dict exists $given $required]} {
            error "missing $required"
        }
    }
    set peaking [::pecshaper::size::peaking [dict get $given -peaking]]
    set text [dict get $given -extra]
    set constants [::pecshaper::analytic::time_list -extra $text]
    foreach constant $constants part [split $text ,] {
        if {$constant > $peaking * (1.0 + 1e-9)} {
            error "-extra: time constant above the peaking time: '$part'"
        }
    }
    set factors ""
    if {[dict exists $given -factors]} {
        set text [dict get $given -factors]
        set factors [split $text ,]
        if {[llength $factors] != 3 || "" in $factors} {
            error "-factors is not a list of three factors: '$text'"
        }
        foreach factor $factors {
            if {![string is double -strict $factor] || $factor <= 0} {
                error "-factors: each factor must be a positive number: '$factor'"
            }
        }
        set factors [lmap factor $factors {expr {double($factor)}}]
    }
    return [list $peaking $constants $factors]
}

# The figures of run at given factors, without a search: the check of a
# chain against the ideal model with the poles measured on it
proc ::pecshaper::fit::evaluate {peaking constants factors} {
    variable amplitudes
    variable threshold
    variable invalid
    set context [context $peaking $constants]
    set value [objective $context $factors]
    if {$value >= $invalid} {
        error "-factors: the response cannot be measured at these factors"
    }
    set reference [::pecshaper::analytic::reference $peaking $threshold $amplitudes]
    set result [final $peaking $factors $constants $reference]
    set cornerResults [corners $peaking $factors $constants $reference]
    return [dict create factors $factors search [dict create value $value evaluations 0] \
        result $result corners $cornerResults difference 0.0 limit [dict get $context limit]]
}

proc ::pecshaper::fit::main {arguments} {
    lassign [options $arguments] peaking constants factors
    if {$factors eq ""} {
        puts [report $peaking $constants [run $peaking $constants]]
    } else {
        puts [report $peaking $constants [evaluate $peaking $constants $factors]]
    }
}
