# ---------------------------------------------------------------------------
# analytic.tcl   closed-form shaper response and ToT reference curve
# ---------------------------------------------------------------------------

namespace eval ::pecshaper::analytic {

    # Shaper of the VMM1 note, poles in units of 1 / alpha
    variable note [dict create \
        ratio  1.5     \
        real   1.263   \
        re     1.149   \
        im     0.786   \
        k0     1.584   \
        k1re   -0.792  \
        k1im   -0.115  \
        alpha  1e-8    \
        gain   3.0     \
        tpeak  25e-9   \
    ]

    # Empirical fit of the note at 25 ns, ToT = (a + b A) - c exp(-d A) in
    # ns. At other peaking times it is stretched with the time scale.
    variable fit [dict create a 61.8 b 19.1 c 64.1 d 10.9]

    variable amplitudes {0.1 0.2 0.3 0.5 0.7 1.0}
    variable threshold  0.05
    variable peaking    25e-9
    variable step       10e-12

    # The note gives poles and residues to three decimals. Rounding the
    # poles alone moves K0 by up to 0.003, so the recomputed residues are
    # held to the note's within 0.005.
    variable residueTolerance 0.005
}

# ---------------------------------------------------------------------------
# Complex numbers as {re im}
# ---------------------------------------------------------------------------

proc ::pecshaper::analytic::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc ::pecshaper::analytic::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    return [list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]]
}

proc ::pecshaper::analytic::csub {a b} {
    return [list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]]
}

proc ::pecshaper::analytic::cexp {a} {
    lassign $a ar ai
    set magnitude [expr {exp($ar)}]
    return [list [expr {$magnitude * cos($ai)}] [expr {$magnitude * sin($ai)}]]
}

# ---------------------------------------------------------------------------
# Poles and residues
# ---------------------------------------------------------------------------

proc ::pecshaper::analytic::alpha {peaking} {
    variable note
    return [expr {double($peaking) / [dict get $note ratio]}]
}

# The three shaper poles in 1/s. With a scale other than 1 the time scale
# alpha is multiplied by it, so every pole is divided by it.
proc ::pecshaper::analytic::shaper_poles {peaking {scale 1.0}} {
    variable note
    set alpha [expr {[alpha $peaking] * $scale}]
    set real [expr {[dict get $note real] / $alpha}]
    set re [expr {[dict get $note re] / $alpha}]
    set im [expr {[dict get $note im] / $alpha}]
    return [list [list [expr {-$real}] 0.0] [list [expr {-$re}] $im] [list [expr {-$re}] [expr {-$im}]]]
}

# One real pole for each time constant in seconds
proc ::pecshaper::analytic::extra_poles {constants} {
    set poles [list]
    foreach constant $constants {
        if {![string is double -strict $constant] || $constant <= 0} {
            error "extra pole time constant must be positive: '$constant'"
        }
        lappend poles [list [expr {-1.0 / $constant}] 0.0]
    }
    return $poles
}

# Two poles closer than 1e-7 of their size are moved 1e-5 apart, so that
# every residue stays finite. The response then differs from that of the
# double pole by about 1e-5 of its peak, far below any crossing step.
proc ::pecshaper::analytic::separate {poles} {
    set result [list]
    foreach pole $poles {
        lassign $pole re im
        foreach earlier $result {
            lassign $earlier er ei
            set size [expr {max(hypot($re, $im), hypot($er, $ei))}]
            if {hypot($re - $er, $im - $ei) < 1e-7 * $size} {
                set re [expr {$re * (1.0 + 1e-5)}]
            }
        }
        lappend result [list $re $im]
    }
    return $result
}

# Residues of 1 / prod (s - p) at each of its simple poles
proc ::pecshaper::analytic::residues {poles} {
    set residues [list]
    set count [llength $poles]
    for {set index 0} {$index < $count} {incr index} {
        set pole [lindex $poles $index]
        set product {1.0 0.0}
        for {set other 0} {$other < $count} {incr other} {
            if {$other != $index} {
                set product [cmul $product [csub $pole [lindex $poles $other]]]
            }
        }
        if {[lindex $product 0] == 0 && [lindex $product 1] == 0} {
            error "repeated pole at [lindex $pole 0] [lindex $pole 1]"
        }
        lappend residues [cdiv {1.0 0.0} $product]
    }
    return $residues
}

# The note's K0 and K1 are the residues in units of alpha squared, K1 at
# the pole of positive imaginary part.
proc ::pecshaper::analytic::note_residues {peaking} {
    set alpha [alpha $peaking]
    lassign [residues [shaper_poles $peaking]] r0 r1
    set scale [expr {1.0 / ($alpha * $alpha)}]
    return [list [expr {[lindex $r0 0] * $scale}] \
                 [expr {[lindex $r1 0] * $scale}] [expr {[lindex $r1 1] * $scale}]]
}

proc ::pecshaper::analytic::check_residues {peaking} {
    variable note
    variable residueTolerance
    lassign [note_residues $peaking] k0 k1re k1im
    foreach name {k0 k1re k1im} {
        set difference [expr {abs([set $name] - [dict get $note $name])}]
        if {$difference > $residueTolerance} {
            error [format "recomputed %s = %.4f differs from the note's %g by %.4f" \
                $name [set $name] [dict get $note $name] $difference]
        }
    }
    return [list $k0 $k1re $k1im]
}

# ---------------------------------------------------------------------------
# Impulse response
# ---------------------------------------------------------------------------

# A model is the dict {poles residues} of 1 / prod (s - p).
proc ::pecshaper::analytic::model {poles} {
    set poles [separate $poles]
    return [dict create poles $poles residues [residues $poles]]
}

# Impulse response at time t
proc ::pecshaper::analytic::value {model time} {
    set sum 0.0
    foreach pole [dict get $model poles] residue [dict get $model residues] {
        set term [cmul $residue [cexp [list [expr {[lindex $pole 0] * $time}] [expr {[lindex $pole 1] * $time}]]]]
        set sum [expr {$sum + [lindex $term 0]}]
    }
    return $sum
}

proc ::pecshaper::analytic::slope {model time} {
    set sum 0.0
    foreach pole [dict get $model poles] residue [dict get $model residues] {
        set term [cmul [cmul $residue $pole] [cexp [list [expr {[lindex $pole 0] * $time}] [expr {[lindex $pole 1] * $time}]]]]
        set sum [expr {$sum + [lindex $term 0]}]
    }
    return $sum
}

# Samples from 0 to the end on a fixed step, each term advanced by one
# complex factor a step
proc ::pecshaper::analytic::samples {model step end} {
    set count [expr {int(ceil($end / $step))}]
    set times [list]
    for {set index 0} {$index <= $count} {incr index} {
        lappend times [expr {$index * $step}]
    }
    set values [lrepeat [llength $times] 0.0]
    foreach pole [dict get $model poles] residue [dict get $model residues] {
        lassign [cexp [list [expr {[lindex $pole 0] * $step}] [expr {[lindex $pole 1] * $step}]]] wr wi
        lassign $residue zr zi
        set index 0
        foreach value $values {
            lset values $index [expr {$value + $zr}]
            set next [expr {$zr * $wr - $zi * $wi}]
            set zi [expr {$zr * $wi + $zi * $wr}]
            set zr $next
            incr index
        }
    }
    return [list $times $values]
}

# Slowest time constant of the model, which sets how long its tail lasts
proc ::pecshaper::analytic::slowest {model} {
    set least ""
    foreach pole [dict get $model poles] {
        set rate [expr {-[lindex $pole 0]}]
        if {$rate <= 0} {
            error "pole at [lindex $pole 0] [lindex $pole 1] is not in the left half plane"
        }
        if {$least eq "" || $rate < $least} {
            set least $rate
        }
    }
    return [expr {1.0 / $least}]
}

# Time of the first maximum: the largest sample, then bisection on the
# slope between its neighbours
proc ::pecshaper::analytic::peak {model times values} {
    set largest [tcl::mathfunc::max {*}$values]
    set index [lsearch -exact -real $values $largest]
    if {$index <= 0 || $index >= [llength $values] - 1} {
        error "response peaks at the edge of its window"
    }
    set low [lindex $times [expr {$index - 1}]]
    set high [lindex $times [expr {$index + 1}]]
    for {set iteration 0} {$iteration < 60} {incr iteration} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[slope $model $middle] > 0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set time [expr {0.5 * ($low + $high)}]
    return [list $time [value $model $time]]
}

# The pulse of a model, normalised to a peak of 1, sampled on the step
# from 0 to twice the first guess of the peak plus twenty of its slowest
# time constants
proc ::pecshaper::analytic::pulse {poles peaking {spacing ""}} {
    variable step
    if {$spacing eq ""} {
        set spacing $step
    }
    set model [model $poles]
    set end [expr {2.0 * $peaking + 20.0 * [slowest $model]}]
    lassign [samples $model $spacing $end] times values
    lassign [peak $model $times $values] peakTime peakValue
    if {$peakValue <= 0} {
        error "response has no positive peak"
    }
    set normalised [lmap value $values {expr {$value / $peakValue}}]
    return [dict create times $times values $normalised peak $peakTime model $model]
}

# ---------------------------------------------------------------------------
# The note's fit and its own program
# ---------------------------------------------------------------------------

proc ::pecshaper::analytic::fit_tot {amplitude {stretch 1.0}} {
    variable fit
    lassign [lmap key {a b c d} {dict get $fit $key}] a b c d
    return [expr {$stretch * (($a + $b * $amplitude) - $c * exp(-$d * $amplitude))}]
}

# Peak of the response as the note's appendix program computes it, with
# its rounded residues and its gain of alpha^3 |pole0| |pole1|^2, in which
# every quantity is a number in units of alpha
proc ::pecshaper::analytic::program_peak {} {
    variable note
    lassign [lmap key {real re im k0 k1re k1im} {dict get $note $key}] real re im k0 k1re k1im
    set magnitude [expr {hypot($k1re, $k1im)}]
    set angle [expr {atan2($k1im, $k1re)}]
    set scale [expr {$real * ($re * $re + $im * $im)}]
    set largest 0.0
    for {set index 1} {$index < 100000} {incr index} {
        set time [expr {$index * 1e-4}]
        set response [expr {$scale * ($k0 * exp(-$time * $real)
            + 2.0 * $magnitude * exp(-$time * $re) * cos($time * $im + $angle))}]
        set largest [expr {max($largest, $response)}]
    }
    return $largest
}

# ---------------------------------------------------------------------------
# Reference curve and the response model with extra poles
# ---------------------------------------------------------------------------

# A ToT curve in seconds given in ns
proc ::pecshaper::analytic::nanoseconds {curve} {
    set result [list]
    foreach {amplitude tot} $curve {
        lappend result $amplitude [expr {$tot eq "below" ? "below" : $tot * 1e9}]
    }
    return $result
}

# ToT curve of a pulse in ns
proc ::pecshaper::analytic::curve_ns {pulse amplitudes threshold} {
    return [nanoseconds [::pecshaper::tot::curve [dict get $pulse times] [dict get $pulse values] $amplitudes $threshold]]
}

proc ::pecshaper::analytic::reference {peaking threshold amplitudes} {
    return [curve_ns [pulse [shaper_poles $peaking] $peaking] $amplitudes $threshold]
}

# Peak and ToT of the shaper with its time scale multiplied by scale and
# the extra poles after it, with the error against the reference at each
# amplitude. A reference curve already computed on the same amplitudes
# may be passed in.
proc ::pecshaper::analytic::extra_model {peaking threshold amplitudes constants scale {reference ""}} {
    set poles [concat [shaper_poles $peaking $scale] [extra_poles $constants]]
    set pulse [pulse $poles $peaking]
    set curve [curve_ns $pulse $amplitudes $threshold]
    if {$reference eq ""} {
        set reference [reference $peaking $threshold $amplitudes]
    }
    set errors [list]
    foreach {amplitude tot} $curve {amplitude wanted} $reference {
        if {$tot eq "below" || $wanted eq "below"} {
            continue
        }
        lappend errors $amplitude [expr {$tot - $wanted}]
    }
    return [dict create peak [dict get $pulse peak] curve $curve errors $errors]
}

# ---------------------------------------------------------------------------
# Command entry
# ---------------------------------------------------------------------------

proc ::pecshaper::analytic::options {arguments} {
    variable peaking
    variable threshold
    set options [dict create -peaking $peaking -threshold $threshold -extra "" -scale 1.0]
    set given [::pecshaper::size::options $arguments {-peaking -threshold -extra -scale -amplitudes}]
    if {[dict exists $given -peaking]} {
        dict set options -peaking [::pecshaper::size::peaking [dict get $given -peaking]]
    }
    if {[dict exists $given -threshold]} {
        set text [dict get $given -threshold]
        if {![string is double -strict $text] || $text <= 0 || $text >= 1} {
            error "-threshold must lie between 0 and 1: $text"
        }
        dict set options -threshold [expr {double($text)}]
    }
    if {[dict exists $given -extra]} {
        set constants [time_list -extra [dict get $given -extra]]
        foreach constant $constants text [split [dict get $given -extra] ,] {
            if {$constant > [dict get $options -peaking] * (1.0 + 1e-9)} {
                error "-extra: time constant above the peaking time: '$text'"
            }
        }
        dict set options -extra $constants
    }
    if {[dict exists $given -scale]} {
        set text [dict get $given -scale]
        if {![string is double -strict $text] || $text < 0.5 || $text > 2} {
            error "-scale must lie between 0.5 and 2: $text"
        }
        dict set options -scale [expr {double($text)}]
    }
    variable amplitudes
    dict set options -amplitudes $amplitudes
    if {[dict exists $given -amplitudes]} {
        set text [dict get $given -amplitudes]
        set list [split $text ,]
        if {$text eq "" || "" in $list} {
            error "-amplitudes is not a list of numbers: '$text'"
        }
        foreach amplitude $list {
            if {![string is double -strict $amplitude] || $amplitude <= 0 || $amplitude > 1} {
                error "-amplitudes: each amplitude must lie above 0 and at most 1: '$amplitude'"
            }
        }
        dict set options -amplitudes $list
    }
    return $options
}

# A comma-separated list of time constants with SI suffixes (2n,1n)
proc ::pecshaper::analytic::time_list {option text} {
    set parts [split $text ,]
    if {$text eq "" || "" in $parts} {
        error "$option is not a list of time constants: '$text'"
    }
    set values [list]
    foreach part $parts {
        set value [::pecshaper::size::quantity $option $part]
        if {$value <= 0} {
            error "$option: time constant must be positive: '$part'"
        }
        lappend values $value
    }
    return $values
}

# A figure as printed: below and none stay words
proc ::pecshaper::analytic::number {value {digits 4}} {
    switch -- $value {
        ""    { return none }
        below { return below }
    }
    return [format %.${digits}f $value]
}

# The report: one "name = value" line for each figure, and the ToT table
# as rows that start with "tot"
proc ::pecshaper::analytic::report {options} {
    variable note
    set peaking [dict get $options -peaking]
    set threshold [dict get $options -threshold]
    set amplitudes [dict get $options -amplitudes]
    set alpha [alpha $peaking]
    lassign [shaper_poles $peaking] real complex
    lassign [check_residues $peaking] k0 k1re k1im
    set pulse [pulse [shaper_poles $peaking] $peaking]
    set curve [curve_ns $pulse $amplitudes $threshold]

    # the note's program compares 0.05 with gain times its response, and
    # calls gain / 3 the amplitude
    set programPeak [program_peak]
    set programThreshold [expr {$threshold / ([dict get $note gain] * $programPeak)}]
    set programCurve [curve_ns $pulse $amplitudes $programThreshold]

    # the text's alpha of 10 ns for 25 ns in place of 25 ns / 1.5
    set stretch [expr {$peaking / [dict get $note tpeak]}]
    set textScale [expr {[dict get $note alpha] / [alpha [dict get $note tpeak]]}]
    set textPulse [pulse [shaper_poles $peaking $textScale] $peaking]
    set textCurve [curve_ns $textPulse {1.0} $threshold]

    set lines [list]
    set figures [list \
        peaking_ns         [number [expr {$peaking * 1e9}]] \
        threshold          [number $threshold] \
        alpha_ns           [number [expr {$alpha * 1e9}]] \
        real_pole_per_ns   [number [expr {-[lindex $real 0] * 1e-9}] 6] \
        complex_re_per_ns  [number [expr {-[lindex $complex 0] * 1e-9}] 6] \
        complex_im_per_ns  [number [expr {[lindex $complex 1] * 1e-9}] 6] \
        real_pole_mhz      [number [expr {-[lindex $real 0] / (2 * acos(-1)) * 1e-6}]] \
        tau0_ns            [number [expr {-1e9 / [lindex $real 0]}]] \
        f0_mhz             [number [expr {hypot([lindex $complex 0], [lindex $complex 1]) / (2 * acos(-1)) * 1e-6}]] \
        q                  [number [expr {hypot([lindex $complex 0], [lindex $complex 1]) / (-2.0 * [lindex $complex 0])}]] \
        k0                 [number $k0] \
        k0_note            [dict get $note k0] \
        k1_re              [number $k1re] \
        k1_im              [number $k1im] \
        k1_note            "[dict get $note k1re] [dict get $note k1im]" \
        peak_ns            [number [expr {[dict get $pulse peak] * 1e9}]] \
        program_peak       [number $programPeak] \
        program_threshold  [number $programThreshold] \
        text_alpha_peak_ns [number [expr {[dict get $textPulse peak] * 1e9}]] \
        text_alpha_tot_ns  [number [lindex $textCurve 1] 3] \
        fit_stretch        [number $stretch] \
    ]

    set differences [list]
    set rows [list]
    foreach {amplitude tot} $curve {- programTot} $programCurve {
        set fitTot [fit_tot $amplitude $stretch]
        if {$tot eq "below"} {
            set difference below
        } else {
            set difference [expr {$fitTot - $tot}]
            lappend differences $amplitude $difference
        }
        lappend rows [list $amplitude [number $tot 3] [number $fitTot 3] [number $difference 3] [number $programTot 3]]
    }
    if {[llength $differences] > 0} {
        lassign [::pecshaper::tot::worst $differences] at difference
        lappend figures fit_difference_ns [number $difference 3] fit_difference_at $at
    }

    set extra [dict get $options -extra]
    set scale [dict get $options -scale]
    set modelRows [list]
    if {[llength $extra] > 0 || $scale != 1.0} {
        set result [extra_model $peaking $threshold $amplitudes $extra $scale $curve]
        set errors [dict get $result errors]
        lappend figures \
            model_extra_ns [join [lmap constant $extra {number [expr {$constant * 1e9}] 3}] ,] \
            model_scale    [number $scale] \
            model_peak_ns  [number [expr {[dict get $result peak] * 1e9}]]
        if {[llength $errors] > 0} {
            set values [dict values $errors]
            lassign [::pecshaper::tot::worst $errors] at worst
            lappend figures \
                model_error_min_ns [number [tcl::mathfunc::min {*}$values] 3] \
                model_error_max_ns [number [tcl::mathfunc::max {*}$values] 3] \
                model_error_ns     [number $worst 3] \
                model_error_at     $at
        }
        foreach {amplitude tot} [dict get $result curve] {
            set error below
            if {[dict exists $errors $amplitude]} {
                set error [dict get $errors $amplitude]
            }
            lappend modelRows [list $amplitude [number $tot 3] [number $error 3]]
        }
    }

    set width [tcl::mathfunc::max {*}[lmap {name value} $figures {string length $name}]]
    foreach {name value} $figures {
        lappend lines [format "%-*s = %s" $width $name $value]
    }
    lappend lines "# amplitude  tot_ns  fit_ns  fit_minus_tot_ns  program_threshold_tot_ns"
    foreach row $rows {
        lappend lines [format "tot %5s %9s %9s %9s %9s" {*}$row]
    }
    if {[llength $modelRows] > 0} {
        lappend lines "# amplitude  model_tot_ns  model_error_ns"
        foreach row $modelRows {
            lappend lines [format "model %5s %9s %9s" {*}$row]
        }
    }
    return [join $lines "\n"]
}

proc ::pecshaper::analytic::main {arguments} {
    puts [report [options $arguments]]
}
