# ---------------------------------------------------------------------------
# chain.test   shaper networks, chain measurements and chain options
# ---------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] setup.tcl]

set tool [file join $::testRoot pecshaper]

proc runTool {args} {
    set status [catch {exec [info nameofexecutable] $::tool {*}$args 2>@1} output]
    regsub {\n?child process exited abnormally$} $output "" output
    return [list $status [string trim $output]]
}

proc within {expected actual tolerance} {
    expr {abs($actual - $expected) <= $tolerance}
}

proc chainFolder {name} {
    set folder [file join [::tcltest::temporaryDirectory] chain $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# Waveform file of the closed-form pulse, delayed to the chain's charge
proc writePulse {path poles scale sense} {
    set model [::pecshaper::analytic::model $poles]
    set lines [list "time v(aout) v(cout)"]
    for {set index 0} {$index <= 4000} {incr index} {
        set time [expr {$index * 0.1e-9}]
        set value 0.0
        if {$time > $::pecshaper::chain::centroid} {
            set value [::pecshaper::analytic::value $model [expr {$time - $::pecshaper::chain::centroid}]]
        }
        lappend lines [format "%.6e %.10e 0" $time [expr {1.5 + $sense * $scale * $value}]]
    }
    set channel [open $path w]
    puts $channel [join $lines "\n"]
    close $channel
}

# Ideal chain: the CSA an integrator of gain 1e6, A2 a VCVS of gain 1e6,
# the network as sized; returns {peak time, height} of the output pulse
proc idealPulse {folder candidate net csa} {
    set lines [list "* ideal chain of candidate $candidate"]
    lappend lines "Iq 0 in pulse(0 1m 5n 0.5n 0.5n 0.5n 1)" "Cdet in 0 10p"
    lappend lines "Ecsa cout 0 0 in 1e6" "Ccf in cout [dict get $csa cf]"
    if {![dict exists $net rf]} {
        lappend lines "Rfc in cout [expr {[dict get $csa tauf] / [dict get $csa cf]}]"
    }
    set back [expr {[dict get $net follower] ? "aout" : "an"}]
    lappend lines "Eamp aout 0 ap ag 1e6" "Vloop ag $back 0"
    if {"vref" in [dict get $net references]} {
        lappend lines "Vap ap 0 0"
    }
    if {"vrefd" in [dict get $net references]} {
        lappend lines "Vrd vrefd 0 0"
    }
    foreach element [dict get $net elements] {
        lappend lines [join [lrange $element 0 3]]
    }
    lappend lines ".control" "set wr_singlescale" "set wr_vecnames" "option numdgt=10"
    lappend lines "tran 5p 200n 0 10p" "wrdata ideal.data v(aout)" ".endc" ".end"
    set deck [file join $folder ideal.sp]
    set channel [open $deck w]
    puts $channel [join $lines "\n"]
    close $channel
    ::pecshaper::kit::ngspice $deck $folder
    set sense [expr {[dict get $net inverting] ? 1.0 : -1.0}]
    lassign [::pecshaper::chain::deviation [file join $folder ideal.data] v(aout) $sense] times values
    return [::pecshaper::chain::crest $times $values]
}

set csaOne {cf 1.0008e-12 tauf 2e-6 step 0.9992 vgs 0.85 cin 0.0}
set csaTwo {cf 2.0e-12 tauf 2e-6 step 0.5 vgs 0.85 cin 0.0}
set fitted {19.0e6 14.0e6 0.57}

# ---------------------------------------------------------------------------
# Polynomials and the network solve
# ---------------------------------------------------------------------------

test chain-1 {product of two polynomials, lowest power first} -body {
    ::pecshaper::chain::polyMul {1 2} {3 0 1}
} -result {3.0 6.0 1.0 2.0}

test chain-2 {cubic of a real pole and a complex pair, and its roots back} -body {
    set wanted [::pecshaper::chain::target 12e6 13e6 0.6]
    lassign [::pecshaper::chain::roots $wanted] real pair
    set w0 [expr {hypot([lindex $pair 0], [lindex $pair 1])}]
    list [within [expr {2 * acos(-1) * 12e6}] $real 1e-3] \
        [within [expr {2 * acos(-1) * 13e6}] $w0 1e-2] \
        [within 0.6 [expr {$w0 / (-2.0 * [lindex $pair 0])}] 1e-9]
} -result {1 1 1}

test chain-3 {the network solve finds a product and a ratio} -body {
    set residual {apply {{values} {
        lassign $values x y
        list [expr {$x * $y / 6.0 - 1.0}] [expr {$x / $y / 1.5 - 1.0}]
    }}}
    lmap value [::pecshaper::chain::solve $residual {1.0 1.0}] {format %.6f $value}
} -result {3.000000 2.000000}

test chain-4 {a network solve without a solution fails} -body {
    set residual {apply {{values} {
        lassign $values x y
        list [expr {$x * $y + 1.0}] [expr {$x / $y - 1.0}]
    }}}
    ::pecshaper::chain::solve $residual {1.0 1.0} 20
} -returnCodes error -match glob -result {*network solve*}

test chain-5 {an unknown candidate is refused} -body {
    ::pecshaper::chain::network 5 $fitted $csaOne
} -returnCodes error -result {-candidate must be one of 1 2 3 4: 5}

# ---------------------------------------------------------------------------
# Networks against an ideal chain in ngspice
# ---------------------------------------------------------------------------

# The ideal chain must peak where the closed form of the wanted poles
# peaks, and candidates 1 and 2 must give 0.8 V for 1 pC
foreach {name candidate csa gain} {6 1 csaOne 1 7 2 csaTwo 1 8 3 csaOne 0 9 4 csaOne 0} {
    test chain-$name "ideal chain of candidate $candidate peaks as its wanted poles" -body {
        set csa [set $csa]
        set net [::pecshaper::chain::network $candidate $fitted $csa]
        lassign [idealPulse [chainFolder ideal$candidate] $candidate $net $csa] time height
        lassign [::pecshaper::chain::roots [::pecshaper::chain::target {*}$fitted]] real pair
        set poles [list [list [expr {-$real}] 0.0] $pair [list [lindex $pair 0] [expr {-[lindex $pair 1]}]]]
        set model [::pecshaper::analytic::model $poles]
        lassign [::pecshaper::analytic::samples $model 1e-11 200e-9] times values
        lassign [::pecshaper::analytic::peak $model $times $values] wanted
        set result [within $wanted [expr {$time - $::pecshaper::chain::centroid}] 0.02e-9]
        if {$gain} {
            lappend result [within 0.8 $height 0.008]
        }
        set result
    } -result [expr {$gain ? {1 1} : {1}}]
}

# A2 as a one-pole gain of 10 behind an ideal buffer, in the Sallen-Key of
# candidate 3: the deck's loop figure against A(jw) (1 - H(jw)) by hand,
# where H is the network's transfer from the output to the + input
test chain-30 {loop gain of the follower against a hand calculation} -body {
    set folder [chainFolder loop]
    set net [::pecshaper::chain::network 3 $fitted $csaOne]
    set lines [list "* loop of candidate 3 with a one-pole A2" "Vcsa cout 0 0" "Vin in 0 0"]
    lappend lines "Gm 0 x ap ag 1m" "Rx x 0 10k" "Cx x 0 1p" "Eout aout 0 x 0 1" "Vloop ag aout dc 0 ac 1"
    foreach element [lrange [dict get $net elements] 1 end] {
        lappend lines [join [lrange $element 0 3]]
    }
    set f0 [lindex $fitted 1]
    lappend lines ".control" "ac lin 1 $f0 $f0"
    lappend lines "let loop = (v(aout) - v(ap))/(v(ap) - v(ag))"
    lappend lines "let loopmag = mag(loop)" "print loopmag" ".endc" ".end"
    set deck [file join $folder loop.sp]
    set channel [open $deck w]
    puts $channel [join $lines "\n"]
    close $channel
    set measured [::pecshaper::csacheck::figureText [::pecshaper::kit::ngspice $deck $folder] loopmag]

    # by hand: A = 10 / (1 + j w 10 ns); H through C1, R1 || (R2 + C2), R2 and C2
    foreach element [dict get $net elements] {
        set [lindex $element 0] [lindex $element 3]
    }
    set w [expr {2.0 * acos(-1) * $f0}]
    set a [::pecshaper::analytic::cdiv {10.0 0.0} [list 1.0 [expr {$w * 1e-8}]]]
    set zc1 [list 0.0 [expr {-1.0 / ($w * $C1)}]]
    set zc2 [list 0.0 [expr {-1.0 / ($w * $C2)}]]
    set branch [list $R2 [lindex $zc2 1]]
    set parallel [::pecshaper::analytic::cdiv [::pecshaper::analytic::cmul [list $R1 0.0] $branch] [list [expr {$R1 + $R2}] [lindex $zc2 1]]]
    set toM [::pecshaper::analytic::cdiv $parallel [list [expr {[lindex $parallel 0]}] [expr {[lindex $parallel 1] + [lindex $zc1 1]}]]]
    set toP [::pecshaper::analytic::cmul $toM [::pecshaper::analytic::cdiv $zc2 $branch]]
    set hand [::pecshaper::analytic::cmul $a [list [expr {1.0 - [lindex $toP 0]}] [expr {-[lindex $toP 1]}]]]
    set handMagnitude [expr {hypot([lindex $hand 0], [lindex $hand 1])}]
    within $handMagnitude $measured [expr {0.005 * $handMagnitude}]
} -result 1

# ---------------------------------------------------------------------------
# Measurements
# ---------------------------------------------------------------------------

test chain-10 {the closed-form pulse read back gives its own peak and no ToT error} -body {
    set folder [chainFolder analytic]
    set poles [::pecshaper::analytic::shaper_poles 25e-9]
    writePulse [file join $folder small.data] $poles 1e15 1.0
    set small [::pecshaper::chain::smallFigures $folder {net {inverting 1}}]
    set largest 0.0
    foreach {amplitude error} [dict get $small errors] {
        set largest [expr {max($largest, abs($error))}]
    }
    list [within 24.7303 [dict get $small peak_ns] 0.005] [expr {$largest < 0.01}]
} -result {1 1}

test chain-11 {a pulse of the other sense is read in its own direction} -body {
    set folder [chainFolder sense]
    writePulse [file join $folder small.data] [::pecshaper::analytic::shaper_poles 25e-9] 1e15 -1.0
    set small [::pecshaper::chain::smallFigures $folder {net {inverting 0}}]
    within 24.7303 [dict get $small peak_ns] 0.005
} -result 1

test chain-12 {a pulse read in the wrong sense fails} -body {
    set folder [chainFolder wrongsense]
    writePulse [file join $folder small.data] [::pecshaper::analytic::shaper_poles 25e-9] 1e15 -1.0
    ::pecshaper::chain::smallFigures $folder {net {inverting 1}}
} -returnCodes error -match glob -result {pulse runs against its sense*}

test chain-13 {a missing waveform fails} -body {
    ::pecshaper::chain::deviation [file join [chainFolder missing] small.data] v(aout) 1.0
} -returnCodes error -match glob -result {waveform file not readable*}

test chain-14 {a waveform that starts after the charge fails} -body {
    set path [file join [chainFolder late] late.data]
    set channel [open $path w]
    puts $channel "time v(aout)"
    for {set index 0} {$index < 20} {incr index} {
        puts $channel "[expr {6e-9 + $index * 1e-9}] 1.0"
    }
    close $channel
    ::pecshaper::chain::deviation $path v(aout) 1.0
} -returnCodes error -match glob -result {*no sample before the charge}

test chain-15 {the crest of sampled parabola is its vertex} -body {
    set times {0 1 2 3 4}
    set values [lmap t $times {expr {1.0 - ($t - 2.3) ** 2}}]
    lmap value [::pecshaper::chain::crest $times $values] {format %.6f $value}
} -result {2.300000 1.000000}

test chain-16 {a crest at the end of the window fails} -body {
    ::pecshaper::chain::crest {0 1 2} {0.1 0.2 0.3}
} -returnCodes error -result {pulse peak at the end of the window}

test chain-17 {an amplitude below the threshold fails the error list} -body {
    set ::pecshaper::chain::referenceCache [::pecshaper::chain::referenceCurve]
    ::pecshaper::chain::errors {0.1 below 0.15 40 0.2 50 0.3 60 0.4 65 0.5 68 0.7 73 0.85 75 1.0 77}
} -returnCodes error -result {amplitude 0.1 does not pass the threshold}

test chain-18 {the worst ToT error is picked in both orders} -body {
    list [::pecshaper::tot::worst {0.1 -0.30 1.0 0.29}] [::pecshaper::tot::worst {0.1 0.29 1.0 -0.30}]
} -result {{0.1 -0.30} {1.0 -0.30}}

test chain-19 {the fit score holds the peak at 26.5 ns} -body {
    list [::pecshaper::chain::score 26.5 0.4] [format %.3f [::pecshaper::chain::score 26.51 0.4]]
} -result {0.4 0.450}

test chain-20 {swing margins just inside and just past each limit} -body {
    set inside [::pecshaper::chain::margins {csa_min 0.601 amp_min 0.401 amp_max 2.599}]
    set past [::pecshaper::chain::margins {csa_min 0.599 amp_min 1.0 amp_max 2.601}]
    set low [::pecshaper::chain::margins {csa_min 1.0 amp_min 0.399 amp_max 1.0}]
    list [lmap {key value} $inside {expr {$value > 0}}] [lmap {key value} $past {expr {$value > 0}}] \
        [expr {[dict get $low amp_margin_v] < 0}]
} -result {{1 1} {0 0} 1}

test chain-21 {the three noisiest devices, in both orders} -body {
    set folder [chainFolder noise]
    set first [file join $folder first.txt]
    set second [file join $folder second.txt]
    set rows {
        {onoise_total.m.xcsa.xmin.msky130_fd_pr__nfet_g5v0d10v5 = 3.0e-04}
        {onoise_total.m.xcsa.xmin.msky130_fd_pr__nfet_g5v0d10v5.id = 2.9e-04}
        {onoise_total.m.xamp.xmip.msky130_fd_pr__nfet_g5v0d10v5 = 1.0e-04}
        {onoise_total.m.xcsa.xmld.msky130_fd_pr__pfet_g5v0d10v5 = 2.0e-04}
        {onoise_total.m.xamp.xmim.msky130_fd_pr__nfet_g5v0d10v5 = 0.5e-04}
        {onoise_total_r1 = 9.0e-04}
    }
    foreach {path order} [list $first $rows $second [lreverse $rows]] {
        set channel [open $path w]
        puts $channel [join $order "\n"]
        close $channel
    }
    list [::pecshaper::chain::largestNoise $first] [::pecshaper::chain::largestNoise $second]
} -result [lrepeat 2 {xcsa.xmin 3.0e-04 xcsa.xmld 2.0e-04 xamp.xmip 1.0e-04}]

test chain-22 {a noise listing without devices fails} -body {
    set path [file join [chainFolder emptynoise] noise2.txt]
    set channel [open $path w]
    puts $channel "onoise_total = 1e-3"
    close $channel
    ::pecshaper::chain::largestNoise $path
} -returnCodes error -match glob -result {*no device noise listed}

test chain-29 {a negative noise term fails the listing} -body {
    set path [file join [chainFolder negative] noise2.txt]
    set channel [open $path w]
    puts $channel "onoise_total.m.xcsa.xmin.msky130_fd_pr__nfet_g5v0d10v5 = 3.0e-04"
    puts $channel "onoise_total.m.xsw.xm1.msky130_fd_pr__nfet_g5v0d10v5.id = -2.0e-05"
    close $channel
    ::pecshaper::chain::largestNoise $path
} -returnCodes error -match glob -result {*negative noise term*}

# ---------------------------------------------------------------------------
# Options
# ---------------------------------------------------------------------------

test chain-23 {a missing candidate stops the command} -body {
    runTool chain
} -result {1 {pecshaper: missing -candidate}}

test chain-24 {an unknown candidate stops the command} -body {
    runTool chain -candidate 5
} -result {1 {pecshaper: -candidate must be one of 1, 2, 3, 4: 5}}

test chain-25 {an unknown corner stops the command} -body {
    runTool chain -candidate 3 -corners tt,nokit
} -result {1 {pecshaper: -corners: unknown corner 'nokit' (tt, ss, ff, sc, fh)}}

test chain-26 {a garbled count stops the command} -body {
    list [runTool chain -candidate 3 -count 2.5] [runTool chain -candidate 3 -count x]
} -result {{1 {pecshaper: -count must be a whole number: 2.5}} {1 {pecshaper: -count must be a whole number: x}}}

test chain-27 {garbled factors stop the command} -body {
    runTool chain -candidate 3 -factors 1,x,1 -count 0
} -returnCodes ok -match glob -result {1 {pecshaper: *}}

test chain-31 {a peak target just past either end stops the command} -body {
    list [runTool chain -candidate 3 -peak 22.99n -count 0] [runTool chain -candidate 3 -peak 26.51n -count 0] \
        [runTool chain -candidate 3 -peak 25x -count 0]
} -result {{1 {pecshaper: -peak outside 23 ns to 26.5 ns: 22.99n}} {1 {pecshaper: -peak outside 23 ns to 26.5 ns: 26.51n}} {1 {pecshaper: -peak: not a number: '25x'}}}

test chain-32 {the fit score holds the peak at the given target} -body {
    set saved $::pecshaper::chain::latest
    set ::pecshaper::chain::latest 25.0
    set result [list [::pecshaper::chain::score 25.0 0.4] [format %.3f [::pecshaper::chain::score 25.01 0.4]]]
    set ::pecshaper::chain::latest $saved
    set result
} -result {0.4 0.450}

test chain-33 {a Sallen-Key impedance or rest level just past either end stops the command} -body {
    list [runTool chain -candidate 3 -impedance 4.99k -count 0] [runTool chain -candidate 3 -impedance 200.1k -count 0] \
        [runTool chain -candidate 3 -rest 1.09 -count 0] [runTool chain -candidate 3 -rest 2.26 -count 0]
} -result {{1 {pecshaper: -impedance outside 5.0 kOhm to 200.0 kOhm: 4.99k}} {1 {pecshaper: -impedance outside 5.0 kOhm to 200.0 kOhm: 200.1k}} {1 {pecshaper: -rest outside 1.1 V to 2.25 V: 1.09}} {1 {pecshaper: -rest outside 1.1 V to 2.25 V: 2.26}}}

test chain-33b {a held Cf just past either end, on another candidate or garbled stops the command} -body {
    list [runTool chain -candidate 3 -cf 0.099p -count 0] [runTool chain -candidate 3 -cf 2.01p -count 0] \
        [runTool chain -candidate 2 -cf 1p -count 0] [runTool chain -candidate 3 -cf 1q -count 0]
} -result {{1 {pecshaper: -cf outside 0.1 pF to 2.0 pF: 0.099p}} {1 {pecshaper: -cf outside 0.1 pF to 2.0 pF: 2.01p}} {1 {pecshaper: -cf applies to candidate 3 only}} {1 {pecshaper: -cf: not a number: '1q'}}}

test chain-33c {a bias law that is unknown, or more than two, stops the command} -body {
    list [runTool chain -candidate 3 -bias nokit -count 0] [runTool chain -candidate 3 -bias reference,trimmed,reference -count 0]
} -result {{1 {pecshaper: -bias must be one law or two, the CSA's and A2's, of reference, trimmed, trimmed_vgs, constant_gm: nokit}} {1 {pecshaper: -bias must be one law or two, the CSA's and A2's, of reference, trimmed, trimmed_vgs, constant_gm: reference,trimmed,reference}}}

test chain-33d {each bias source takes its own law's ratio at the corner} -body {
    set saved $::pecshaper::chain::bias
    set ::pecshaper::chain::bias {csa reference amp trimmed}
    set ss [::pecshaper::chain::corner ss]
    set ::pecshaper::chain::bias {csa trimmed amp reference}
    set swapped [::pecshaper::chain::corner ss]
    set ::pecshaper::chain::bias $saved
    list [dict get $ss csaRatio] [dict get $ss ampRatio] [dict get $swapped csaRatio] [dict get $swapped ampRatio]
} -result {0.816 1.046 1.046 0.816}

test chain-33e {a margin just past either end or garbled stops the command} -body {
    list [runTool chain -candidate 3 -margin -0.01n -count 0] [runTool chain -candidate 3 -margin 1.01n -count 0] \
        [runTool chain -candidate 3 -margin 0.1 -count 0] [runTool chain -candidate 3 -margin 0.1x -count 0]
} -result {{1 {pecshaper: -margin outside 0 to 1 ns: -0.01n}} {1 {pecshaper: -margin outside 0 to 1 ns: 1.01n}} {1 {pecshaper: -margin outside 0 to 1 ns: 0.1}} {1 {pecshaper: -margin: not a number: '0.1x'}}}

# trail entries: factors, peak in ns, largest ToT error in ns, full scale
set amplitudeTrail {
    {{3.0 0.8 0.9} 25.0 0.50 0.180}
    {{2.8 0.8 0.9} 25.2 0.58 0.195}
    {{2.6 0.8 0.9} 25.3 0.61 0.210}
    {{2.4 0.8 0.9} 26.0 0.55 0.230}
    {{2.2 0.8 0.9} failed {no crossing}}
}

test chain-33f {the largest full scale within the margin and the peak limit is chosen} -body {
    set saved $::pecshaper::chain::latest
    set ::pecshaper::chain::latest 25.8
    set result [list [lindex [::pecshaper::chain::largest $amplitudeTrail 0.50 0.10] 3] \
        [lindex [::pecshaper::chain::largest $amplitudeTrail 0.50 0.11] 3] \
        [lindex [::pecshaper::chain::largest $amplitudeTrail 0.50 0.0] 3] \
        [lindex [::pecshaper::chain::largest [lreverse $amplitudeTrail] 0.50 0.11] 3]]
    set ::pecshaper::chain::latest $saved
    set result
} -result {0.195 0.210 0.180 0.210}

test chain-33g {a trail with no point inside the margin and the peak limit fails} -body {
    set saved $::pecshaper::chain::latest
    set ::pecshaper::chain::latest 24.0
    set status [catch {::pecshaper::chain::largest $amplitudeTrail 0.50 0.10} message]
    set ::pecshaper::chain::latest $saved
    list $status $message
} -result {1 {no point of the fit lies within 0.10 ns of the least error and inside the peak limit}}

test chain-33h {the full scale of a held Cf is the small pulse scaled to 1 pC} -body {
    format %.4f [::pecshaper::chain::fullScale {candidate 4 csa {cf 1e-12}} {3.0 0.8 0.9} 0.00123]
} -result 0.1230

test chain-33i {a slower real pole takes a larger Cf from the excursion rule} -body {
    expr {[::pecshaper::chain::feedbackOf {2.0 0.8 0.9}] > [::pecshaper::chain::feedbackOf {4.0 0.8 0.9}]}
} -result 1

test chain-34 {a Sallen-Key impedance on another candidate or garbled stops the command} -body {
    list [runTool chain -candidate 4 -impedance 15k -count 0] [runTool chain -candidate 3 -rest 1.3x -count 0]
} -result {{1 {pecshaper: -impedance applies to candidate 3 only}} {1 {pecshaper: -rest: not a number: '1.3x'}}}

test chain-35 {the Sallen-Key impedance scales the network's resistors and capacitors} -body {
    set saved $::pecshaper::chain::sallenKey
    set wide [::pecshaper::chain::network 3 $fitted $csaOne]
    set ::pecshaper::chain::sallenKey 15e3
    set narrow [::pecshaper::chain::network 3 $fitted $csaOne]
    set ::pecshaper::chain::sallenKey $saved
    set result [list]
    foreach a [dict get $wide elements] b [dict get $narrow elements] {
        lassign $a name - - value
        lappend result $name [format %.3f [expr {[lindex $b 3] / $value}]]
    }
    set result
} -result {Rf 1.000 R1 0.250 C1 4.000 R2 0.250 C2 4.000}

test chain-36 {A2's gate is taken off C2 of candidate 3, and C1 keeps its value} -body {
    set bare [::pecshaper::chain::network 3 $fitted $csaOne]
    set gated [::pecshaper::chain::network 3 $fitted [dict replace $csaOne cin 10e-15]]
    set result [list]
    foreach a [dict get $bare elements] b [dict get $gated elements] {
        lassign $a name - - value
        lappend result $name [format %.2f [expr {1e15 * ($value - [lindex $b 3])}]]
    }
    set result
} -result {Rf 0.00 R1 0.00 C1 0.00 R2 0.00 C2 10.00}

test chain-37 {R1 of candidate 3 takes 0.7 of R1 + R2} -body {
    set net [::pecshaper::chain::network 3 $fitted $csaOne]
    lmap element [dict get $net elements] {
        lassign $element name plus minus value
        format "%s %s %s %.4g" $name $plus $minus $value
    }
} -match glob -result {{Rf in cout *} {R1 cout m 8.4e+04} {C1 m aout *} {R2 m ap 3.6e+04} {C2 ap 0 *}}

test chain-28 {a kit option is refused} -body {
    runTool chain -candidate 3 -kit nokit
} -result {1 {pecshaper: unknown option '-kit'}}

cleanupTests
