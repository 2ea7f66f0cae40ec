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
    # it starts from four fixed points and the best of them is polished.
    # Without the start at 2.5, 2.98n,1n ends in a flat valley at a real
    # factor of 8 (0.194 ns, amplitude 0.041) instead of 2.5 (0.181 ns).
    # The polish restarts a fresh simplex, because the simplex stalls on
    # the kinks of a largest-error objective, and it stops once a round
    # gains less than polishGain or the budget of evaluations is spent.
    variable starts       {{1.0 1.0 1.0} {2.0 0.8 1.0} {2.5 0.8 1.0} {4.0 0.75 1.0}}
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

    # The amplitude search lowers the real factor, which sets most of the
    # amplitude, and refits f0 and Q at each value for the least error,
    # until that error meets the least one plus the margin. It steps the
    # real factor down by heldShrink at a time to bracket the bound, then
    # narrows the bracket by regula falsi. Each refit starts from the last
    # one that kept the bound and restarts the simplex on each of
    # heldSteps.
    variable heldSteps     {0.05 0.01 0.002}
    variable heldCount     120
    variable heldShrink    0.9
    variable heldBrackets  16
    variable heldNarrows   6
    variable heldTolerance 0.001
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
# Amplitude per unit CSA step
# ---------------------------------------------------------------------------

# The CSA output is the step Q / Cf decaying with the first pole, so the
# chain is 1 / (s - p0) followed by every later pole at unity DC gain, and
# its impulse response peaks at the output per unit of Q / Cf.
proc ::pecshaper::fit::step_gain {poles} {
    set gain 1.0
    foreach pole [lrange $poles 1 end] {
        set gain [expr {$gain * hypot([lindex $pole 0], [lindex $pole 1])}]
    }
    return $gain
}

# Peak output per unit CSA step of a pole list, the first pole the CSA's.
# The step only has to separate the lobes, because the peak is then
# bisected on the closed-form slope.
proc ::pecshaper::fit::step_peak {poles step} {
    if {[llength $poles] < 1} {
        error "step_peak needs at least the CSA pole"
    }
    set model [::pecshaper::analytic::model $poles]
    set end [expr {20.0 * [::pecshaper::analytic::slowest $model] + 2.0 * $step}]
    lassign [::pecshaper::analytic::samples $model $step $end] times values
    lassign [::pecshaper::analytic::peak $model $times $values] peakTime peakValue
    if {$peakValue <= 0} {
        error "response has no positive peak"
    }
    return [expr {$peakValue * [step_gain $poles]}]
}

# Output peak per unit Q / Cf of the shaper at the factors with the extra
# poles after it, for the chain model and the sizing
proc ::pecshaper::fit::amplitude {peaking factors constants} {
    variable searchDivisions
    set poles [concat [poles $peaking $factors] [::pecshaper::analytic::extra_poles $constants]]
    return [step_peak $poles [expr {$peaking / $searchDivisions}]]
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
    return [dict create peak $peakTime curve $curve amplitude [expr {$peakValue * [step_gain $poles]}]]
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

# Largest absolute ToT error in ns, peak and amplitude of the search
# evaluation at the factors, or an empty list where the response cannot
# be measured
proc ::pecshaper::fit::point {context factors} {
    variable amplitudes
    variable threshold
    set peaking [dict get $context peaking]
    if {[catch {
        set poles [concat [poles $peaking $factors] [dict get $context extra]]
        set result [quick $poles $peaking $amplitudes $threshold [dict get $context step]]
        set errors [errors [dict get $result curve] [dict get $context reference]]
    }]} {
        return ""
    }
    set largest [tcl::mathfunc::max {*}[lmap {amplitude error} $errors {expr {abs($error)}}]]
    return [dict create factors $factors error $largest peak [dict get $result peak] \
        amplitude [dict get $result amplitude]]
}

# Largest absolute ToT error in ns, plus the penalty past the peak limit
proc ::pecshaper::fit::objective {context factors} {
    variable invalid
    variable penalty
    set point [point $context $factors]
    if {$point eq ""} {
        return $invalid
    }
    set largest [dict get $point error]
    set excess [expr {[dict get $point peak] - [dict get $context limit]}]
    if {$excess > 0} {
        set largest [expr {$largest + $penalty * $excess * 1e9}]
    }
    return $largest
}

# The point of largest amplitude among those whose error is at most the
# least plus the margin and whose peak is at most the limit. Of equal
# amplitudes the first is taken.
proc ::pecshaper::fit::choose {points least margin limit} {
    set bound [expr {$least + $margin}]
    set best ""
    foreach point $points {
        if {[dict get $point error] > $bound || [dict get $point peak] > $limit} {
            continue
        }
        if {$best eq "" || [dict get $point amplitude] > [dict get $best amplitude]} {
            set best $point
        }
    }
    if {$best eq ""} {
        error [format "no point within %g ns of the least error %g ns with the peak at most %g ns" \
            $margin $least [expr {$limit * 1e9}]]
    }
    return $best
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
    set peakValue [::pecshaper::analytic::value [dict get $pulse model] [dict get $pulse peak]]
    return [dict create peak [dict get $pulse peak] curve $curve errors [errors $curve $reference] \
        amplitude [expr {$peakValue * [step_gain $poles]}]]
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

# Least error over f0 and Q with the real factor held. Returns the point
# found and the count of evaluations.
proc ::pecshaper::fit::held {context real start} {
    variable heldSteps
    variable heldCount
    variable tolerance
    set command [list [namespace current]::held_objective $context $real]
    set logs [lmap factor [lrange $start 1 2] {expr {log($factor)}}]
    set best [dict create point $logs value [{*}$command $logs]]
    set used 1
    foreach step $heldSteps {
        set result [simplex $command [dict get $best point] [list $step $step] $heldCount $tolerance]
        incr used [dict get $result evaluations]
        if {[dict get $result value] < [dict get $best value]} {
            set best $result
        }
    }
    set factors [list $real {*}[lmap log [dict get $best point] {expr {exp($log)}}]]
    return [list [point $context $factors] $used]
}

proc ::pecshaper::fit::held_objective {context real logs} {
    return [objective $context [list $real {*}[lmap log $logs {expr {exp($log)}}]]]
}

# Points of the amplitude search from the least-error point, the least
# error among them and the point chosen. A refit may find a smaller error
# than the search did, and the bound then follows it down.
proc ::pecshaper::fit::widen {context least margin} {
    variable heldShrink
    variable heldBrackets
    variable heldNarrows
    variable heldTolerance
    set leastPoint [point $context $least]
    if {$leastPoint eq ""} {
        error "the least-error point cannot be measured"
    }
    set limit [dict get $context limit]
    set points [list $leastPoint]
    set used 0

    # bracket: inside is the lowest real factor that kept the bound
    set inside [lindex $least 0]
    set insideValue [expr {-$margin}]
    set start $least
    set outside ""
    for {set index 0} {$index < $heldBrackets && $outside eq ""} {incr index} {
        set real [expr {$inside * $heldShrink}]
        lassign [Refit $context $real $start $margin $limit points used] kept value
        if {$kept} {
            set inside $real
            set insideValue $value
            set start [dict get [lindex $points end] factors]
        } else {
            set outside $real
            set outsideValue $value
        }
    }

    # regula falsi on the error less the bound, with the Illinois halving,
    # until a kept point comes within heldTolerance of the bound
    set side 0
    set gap [expr {-$insideValue}]
    for {set index 0} {$index < $heldNarrows && $outside ne "" && $gap > $heldTolerance} {incr index} {
        set real [expr {($inside * $outsideValue - $outside * $insideValue) / ($outsideValue - $insideValue)}]
        lassign [Refit $context $real $start $margin $limit points used] kept value
        if {$kept} {
            set inside $real
            set insideValue $value
            set gap [expr {-$value}]
            set start [dict get [lindex $points end] factors]
            if {$side > 0} {
                set outsideValue [expr {0.5 * $outsideValue}]
            }
            set side 1
        } else {
            set outside $real
            set outsideValue $value
            if {$side < 0} {
                set insideValue [expr {0.5 * $insideValue}]
            }
            set side -1
        }
    }
    set leastPoint [Least $points $limit]
    set chosen [choose $points [dict get $leastPoint error] $margin $limit]
    return [dict create point $chosen least $leastPoint points $points evaluations $used]
}

# The point of least error among those with the peak at most the limit
proc ::pecshaper::fit::Least {points limit} {
    set best ""
    foreach point $points {
        if {[dict get $point peak] <= $limit && ($best eq "" || [dict get $point error] < [dict get $best error])} {
            set best $point
        }
    }
    if {$best eq ""} {
        error [format "no point with the peak at most %g ns" [expr {$limit * 1e9}]]
    }
    return $best
}

# One refit of the search: whether it kept the least error so far plus
# the margin and the peak limit, and its error less that bound. A peak
# past the limit adds its penalty to a value of at least zero, and a
# point that cannot be measured counts as far outside, so that only a
# kept point has a value of zero or less.
proc ::pecshaper::fit::Refit {context real start margin limit pointsName usedName} {
    variable invalid
    variable penalty
    upvar 1 $pointsName points $usedName used
    lassign [held $context $real $start] found count
    incr used $count
    if {$found eq ""} {
        return [list 0 $invalid]
    }
    lappend points $found
    set bound [expr {[dict get [Least $points $limit] error] + $margin}]
    set value [expr {[dict get $found error] - $bound}]
    set excess [expr {[dict get $found peak] - $limit}]
    if {$excess > 0} {
        return [list 0 [expr {max($value, 0.0) + $penalty * $excess * 1e9}]]
    }
    return [list [expr {$value <= 0}] $value]
}

# With a margin in ns the fit takes the point of largest amplitude within
# that margin of the least error, otherwise the point of least error.
proc ::pecshaper::fit::run {peaking constants {margin ""}} {
    variable invalid
    variable amplitudes
    variable threshold

    set context [context $peaking $constants]
    set search [search $context]
    if {[dict get $search value] >= $invalid} {
        error "fit found no point where the response could be measured"
    }
    set factors [dict get $search factors]
    set reference [::pecshaper::analytic::reference $peaking $threshold $amplitudes]

    # amplitude mode
    set mode least_error
    set least ""
    if {$margin ne ""} {
        set mode amplitude
        set widened [widen $context $factors $margin]
        set least [final $peaking [dict get $widened least factors] $constants $reference]
        set factors [dict get $widened point factors]
        dict set search factors $factors
        dict set search value [dict get $widened point error]
        dict incr search evaluations [dict get $widened evaluations]
    }

    # search figures at the fitted point, held against the final ones
    set poles [concat [poles $peaking $factors] [dict get $context extra]]
    set quick [quick $poles $peaking $amplitudes $threshold [dict get $context step]]
    set searchErrors [errors [dict get $quick curve] [dict get $context reference]]

    set result [final $peaking $factors $constants $reference]
    set difference [expr {abs([dict get $result peak] - [dict get $quick peak]) * 1e9}]
    foreach {amplitude error} [dict get $result errors] {
        set difference [expr {max($difference, abs($error - [dict get $searchErrors $amplitude]))}]
    }

    set cornerResults [corners $peaking $factors $constants $reference]
    return [dict create factors $factors search $search result $result \
        corners $cornerResults difference $difference limit [dict get $context limit] \
        mode $mode margin $margin least $least]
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
        peaking_ns    [$number [expr {$peaking * 1e9}]] \
        extra_ns      [join [lmap constant $constants {$number [expr {$constant * 1e9}] 3}] ,] \
        peak_limit_ns [$number [expr {[dict get $fit limit] * 1e9}]] \
        fit_mode      [dict get $fit mode] \
    ]
    if {[dict get $fit mode] eq "amplitude"} {
        lappend figures margin_ns [$number [dict get $fit margin] 3]
    }
    lappend figures \
        real_factor         [$number $realFactor 6] \
        f0_factor           [$number $f0Factor 6] \
        q_factor            [$number $qFactor 6] \
        real_pole_hz        [$number $realHz 0] \
        f0_hz               [$number $f0Hz 0] \
        q                   [$number $q] \
        peak_ns             [$number [expr {[dict get $result peak] * 1e9}]] \
        tot_error_ns        [$number $error 3] \
        tot_error_amplitude $amplitude \
        amplitude_per_step  [$number [dict get $result amplitude] 5]

    # the least-error point the margin was taken from
    if {[dict get $fit mode] eq "amplitude"} {
        set least [dict get $fit least]
        lassign [worst [dict get $least errors]] leastError
        lappend figures \
            least_error_ns           [$number $leastError 3] \
            least_peak_ns            [$number [expr {[dict get $least peak] * 1e9}]] \
            least_amplitude_per_step [$number [dict get $least amplitude] 5]
    }
    dict for {corner cornerResult} [dict get $fit corners] {
        lassign [worst [dict get $cornerResult errors]] cornerError
        lappend figures \
            peak_ns_$corner            [$number [expr {[dict get $cornerResult peak] * 1e9}]] \
            tot_error_ns_$corner       [$number $cornerError 3] \
            amplitude_per_step_$corner [$number [dict get $cornerResult amplitude] 5]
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
    set given [::pecshaper::size::options $arguments {-peaking -extra -factors -margin}]
    foreach required {-peaking -extra} {
        if {![dict exists $given $required]} {
            error "missing $required"
        }
    }
    set peaking [::pecshaper::size::peaking [dict get $given -peaking]]
    set constants [extra_list $peaking [dict get $given -extra]]
    set factors ""
    if {[dict exists $given -factors]} {
        set factors [factor_list [dict get $given -factors]]
    }

    # A bare number is read in seconds like every other time, so a margin
    # above the peaking time is refused rather than searched.
    set margin ""
    if {[dict exists $given -margin]} {
        set text [dict get $given -margin]
        if {$factors ne ""} {
            error "-margin has no use with -factors, which fix the point"
        }
        set value [::pecshaper::size::quantity -margin $text]
        if {$value < 0 || $value > $peaking} {
            error "-margin must lie between 0 and the peaking time: '$text'"
        }
        set margin [expr {$value * 1e9}]
    }
    return [list $peaking $constants $factors $margin]
}

# Extra time constants from the text of -extra, none above the peaking
# time
proc ::pecshaper::fit::extra_list {peaking text} {
    set constants [::pecshaper::analytic::time_list -extra $text]
    foreach constant $constants part [split $text ,] {
        if {$constant > $peaking * (1.0 + 1e-9)} {
            error "-extra: time constant above the peaking time: '$part'"
        }
    }
    return $constants
}

# The three factors from the text of -factors
proc ::pecshaper::fit::factor_list {text} {
    set factors [split $text ,]
    if {[llength $factors] != 3 || "" in $factors} {
        error "-factors is not a list of three factors: '$text'"
    }
    foreach factor $factors {
        if {![string is double -strict $factor] || $factor <= 0} {
            error "-factors: each factor must be a positive number: '$factor'"
        }
    }
    return [lmap factor $factors {expr {double($factor)}}]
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
        result $result corners $cornerResults difference 0.0 limit [dict get $context limit] \
        mode given margin "" least ""]
}

proc ::pecshaper::fit::main {arguments} {
    lassign [options $arguments] peaking constants factors margin
    if {$factors eq ""} {
        puts [report $peaking $constants [run $peaking $constants $margin]]
    } else {
        puts [report $peaking $constants [evaluate $peaking $constants $factors]]
    }
}
