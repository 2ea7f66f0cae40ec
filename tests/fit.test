# ---------------------------------------------------------------------------
# fit.test   shaper poles refitted around extra poles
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

# Figures of the fit report; any other line but a comment fails
proc parseReport {text} {
    set figures [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^(\S+)\s+=\s+(.*)$} $line -> name value]} {
            dict set figures $name $value
        } elseif {$line ne "" && [string index $line 0] ne "#"} {
            error "unparsed line '$line'"
        }
    }
    return $figures
}

# Each fit runs once per file
proc toolFit {extra} {
    if {![info exists ::fitOutputs($extra)]} {
        set ::fitOutputs($extra) [runTool fit -peaking 25n -extra $extra]
    }
    return $::fitOutputs($extra)
}

proc processFit {} {
    if {![info exists ::fitInProcess]} {
        set ::fitInProcess [::pecshaper::fit::run 25e-9 {2e-9 1e-9}]
    }
    return $::fitInProcess
}

set nineAmplitudes {0.1 0.15 0.2 0.3 0.4 0.5 0.7 0.85 1.0}
set reportNames {peaking_ns extra_ns peak_limit_ns fit_mode real_factor f0_factor q_factor real_pole_hz
    f0_hz q peak_ns tot_error_ns tot_error_amplitude amplitude_per_step peak_ns_0.8 tot_error_ns_0.8
    amplitude_per_step_0.8 peak_ns_1.25 tot_error_ns_1.25 amplitude_per_step_1.25 evaluations
    search_difference_ns}
set marginNames [concat $reportNames {margin_ns least_error_ns least_peak_ns least_amplitude_per_step}]

# ---------------------------------------------------------------------------
# Poles from the factors
# ---------------------------------------------------------------------------

test fit-1 {factors 1 1 1 give the analytic poles exactly} -body {
    expr {[::pecshaper::fit::poles 25e-9 {1 1 1}] eq [::pecshaper::analytic::shaper_poles 25e-9]}
} -result 1

# Hand values at 25 ns: alpha = 16.667 ns, real pole 1.263 / alpha,
# w0 = hypot(1.149, 0.786) / alpha, Q = 1.3921 / (2 x 1.149)
test fit-2 {real pole, f0 and Q match the hand calculation} -body {
    lassign [::pecshaper::fit::pole_figures [::pecshaper::fit::poles 25e-9 {1 1 1}]] real f0 q
    list [within 12.061e6 $real 0.001e6] [within 13.294e6 $f0 0.001e6] [within 0.6058 $q 0.0001]
} -result {1 1 1}

test fit-3 {f0 factor 2 doubles the pair and leaves the real pole and Q} -body {
    lassign [::pecshaper::fit::poles 25e-9 {1 1 1}] real pair
    lassign [::pecshaper::fit::poles 25e-9 {1 2 1}] doubledReal doubledPair
    lassign [::pecshaper::fit::pole_figures [::pecshaper::fit::poles 25e-9 {1 1 1}]] - - q
    lassign [::pecshaper::fit::pole_figures [::pecshaper::fit::poles 25e-9 {1 2 1}]] - - doubledQ
    list [expr {$doubledReal eq $real}] \
         [within [expr {2 * hypot(-[lindex $pair 0], [lindex $pair 1])}] \
             [expr {hypot(-[lindex $doubledPair 0], [lindex $doubledPair 1])}] 1e-6] \
         [within $q $doubledQ 1e-12]
} -result {1 1 1}

test fit-4 {Q factor 1.2 changes only Q, real factor 2 only the real pole} -body {
    lassign [::pecshaper::fit::pole_figures [::pecshaper::fit::poles 25e-9 {1 1 1}]] real f0 q
    lassign [::pecshaper::fit::pole_figures [::pecshaper::fit::poles 25e-9 {1 1 1.2}]] qReal qF0 qQ
    lassign [::pecshaper::fit::pole_figures [::pecshaper::fit::poles 25e-9 {2 1 1}]] rReal rF0 rQ
    list [expr {$qReal == $real}] [within $f0 $qF0 1e-6] [within [expr {1.2 * $q}] $qQ 1e-12] \
         [within [expr {2 * $real}] $rReal 1e-6] [expr {$rF0 == $f0 && $rQ == $q}]
} -result {1 1 1 1 1}

test fit-5 {a Q factor that leaves no complex pair and a zero factor fail} -body {
    list [catch {::pecshaper::fit::poles 25e-9 {1 1 0.8}} first] $first \
         [catch {::pecshaper::fit::poles 25e-9 {1 0 1}} second] $second
} -result {1 {q_factor 0.8 leaves no complex pair (Q at or below 0.5)} 1 {f0_factor must be positive: '0'}}

# ---------------------------------------------------------------------------
# Amplitude per CSA step
# ---------------------------------------------------------------------------

# Three poles at w: w^2 t^2 / 2 exp(-w t) peaks at t = 2 / w with 2 / e^2.
test fit-43 {a triple pole gives the closed form 2 / e^2 = 0.27067} -body {
    set poles [lrepeat 3 {-1e8 0.0}]
    within [expr {2.0 * exp(-2.0)}] [::pecshaper::fit::step_peak $poles 1e-9] 1e-4
} -result 1

# The CSA pole a and one extra pole b: b / (b - a) (exp(-a t) - exp(-b t))
# peaks at (a / b)^(a / (b - a)), 0.6118 for 13.2 ns and 3.65 ns and
# 0.1692 with the two swapped.
test fit-44 {the CSA pole and one extra pole give (a / b)^(a / (b - a)), in both orders of size} -body {
    set checks [list]
    foreach {slow fast} {13.2e-9 3.65e-9 3.65e-9 13.2e-9} {
        set a [expr {1.0 / $slow}]
        set b [expr {1.0 / $fast}]
        set expected [expr {pow($a / $b, $a / ($b - $a))}]
        lappend checks [format %.4f $expected] \
            [within $expected [::pecshaper::fit::step_peak [list [list -$a 0.0] [list -$b 0.0]] 1e-9] 1e-6]
    }
    set checks
} -result {0.6118 1 0.1692 1}

# The note's program peaks at 0.4118 with a gain of alpha^3 p0 |p1|^2, so
# at unity pair gain and 1 / (s + p0) the peak is 0.4118 / 1.263 = 0.3260.
test fit-45 {analytic poles give the note's 0.4118 / 1.263 within 0.1 %, at any peaking time} -body {
    set hand [expr {0.4118 / 1.263}]
    set at25 [::pecshaper::fit::amplitude 25e-9 {1 1 1} {}]
    set at100 [::pecshaper::fit::amplitude 100e-9 {1 1 1} {}]
    list [format %.4f $hand] [within $hand $at25 [expr {0.001 * $hand}]] [within $at25 $at100 1e-9]
} -result {0.3260 1 1}

# Channel design review, finding 20: 0.0988 of Q / Cf at the built
# chain's factors with the CSA at 2.98 ns and A2 at 1 ns
test fit-46 {the built chain's factors give 0.0988, less with the slower CSA pole} -body {
    set built {3.3795 0.8239 0.9174}
    set nominal [::pecshaper::fit::amplitude 25e-9 $built {2.98e-9 1e-9}]
    set slow [::pecshaper::fit::amplitude 25e-9 $built {3.65e-9 1e-9}]
    list [within 0.0988 $nominal 0.00005] [expr {$slow < $nominal}] [within 0.0977 $slow 0.00005]
} -result {1 1 1}

test fit-47 {the search, the final evaluation and the exported procedure agree on the amplitude} -body {
    set factors {2.9 0.79 0.98}
    set context [::pecshaper::fit::context 25e-9 {3.65e-9 1e-9}]
    set point [::pecshaper::fit::point $context $factors]
    set reference [::pecshaper::analytic::reference 25e-9 0.05 $nineAmplitudes]
    set final [::pecshaper::fit::final 25e-9 $factors {3.65e-9 1e-9} $reference]
    set exported [::pecshaper::fit::amplitude 25e-9 $factors {3.65e-9 1e-9}]
    list [within $exported [dict get $point amplitude] 1e-9] [within $exported [dict get $final amplitude] 1e-9]
} -result {1 1}

test fit-48 {fewer than one pole, or a pole in the right half plane, fails} -body {
    list [catch {::pecshaper::fit::step_peak {} 1e-9} first] $first \
         [catch {::pecshaper::fit::step_peak {{1e8 0.0} {-1e8 0.0}} 1e-9} second] $second
} -result {1 {step_peak needs at least the CSA pole} 1 {pole at 1e8 0.0 is not in the left half plane}}

# ---------------------------------------------------------------------------
# Simplex
# ---------------------------------------------------------------------------

proc bowl {point} {
    incr ::bowlCalls
    lassign $point x y
    expr {($x - 1.0) ** 2 + 4.0 * ($y + 2.0) ** 2 + 3.0}
}

test fit-6 {simplex finds the minimum of a bowl from an integer start} -body {
    set ::bowlCalls 0
    set result [::pecshaper::fit::simplex bowl {0 1} {0.25 0.5} 500 1e-9]
    lassign [dict get $result point] x y
    list [within 1.0 $x 1e-4] [within -2.0 $y 1e-4] [within 3.0 [dict get $result value] 1e-8] \
         [expr {[dict get $result evaluations] == $::bowlCalls}] [expr {$::bowlCalls < 500}]
} -result {1 1 1 1 1}

test fit-7 {the count stops the simplex after exactly count calls} -body {
    set ::bowlCalls 0
    set result [::pecshaper::fit::simplex bowl {0.3 0.7} {0.25 0.5} 10]
    list $::bowlCalls [dict get $result evaluations] [expr {[dict get $result value] > 3.1}]
} -result {10 10 1}

test fit-8 {the same call gives the same result} -body {
    set first [::pecshaper::fit::simplex bowl {0.3 0.7} {0.25 0.5} 60]
    set second [::pecshaper::fit::simplex bowl {0.3 0.7} {0.25 0.5} 60]
    expr {$first eq $second}
} -result 1

test fit-9 {a count below the first simplex, a zero step and a garbled value fail} -body {
    list [catch {::pecshaper::fit::simplex bowl {0 0} {0.5 0.5} 2} first] $first \
         [catch {::pecshaper::fit::simplex bowl {0 0} {0.5 0} 20} second] \
         [catch {::pecshaper::fit::simplex {apply {{point} {return abc}}} {0 0} {0.5 0.5} 20} third] $third
} -result {1 {simplex count must be an integer of at least 3: '2'} 1 1 {simplex command returned 'abc' at {0.0 0.0}}}

# ---------------------------------------------------------------------------
# Search evaluation
# ---------------------------------------------------------------------------

test fit-10 {root of t^3 = 2 between 1 and 2, and no crossing fails} -body {
    set cube {apply {{time} {expr {$time ** 3}}}}
    list [within [expr {pow(2.0, 1.0 / 3.0)}] [::pecshaper::fit::root $cube 1.0 2.0 2.0] 1e-12] \
         [catch {::pecshaper::fit::root $cube 1.0 1.2 2.0}]
} -result {1 1}

test fit-11 {search evaluation of the analytic shaper matches the 10 ps reference} -body {
    set quick [::pecshaper::fit::quick [::pecshaper::analytic::shaper_poles 25e-9] 25e-9 $nineAmplitudes 0.05 [expr {25e-9 / 15}]]
    set reference [::pecshaper::analytic::reference 25e-9 0.05 $nineAmplitudes]
    set pulse [::pecshaper::analytic::pulse [::pecshaper::analytic::shaper_poles 25e-9] 25e-9]
    list [within [dict get $pulse peak] [dict get $quick peak] 1e-15] \
         {*}[lmap {amplitude tot} [dict get $quick curve] {within [dict get $reference $amplitude] $tot 0.001}]
} -result {1 1 1 1 1 1 1 1 1 1}

# Factors near the fit of 2n,1n, scaled to put the peak 0.01 ns either
# side of 26.5 ns
test fit-12 {a point just past the peak limit is penalised, one just inside is not} -body {
    set context [::pecshaper::fit::context 25e-9 {2e-9 1e-9}]
    set checks [list]
    foreach factors {{1.8310 0.8349 0.9742} {1.8326 0.8357 0.9742}} {
        set poles [concat [::pecshaper::fit::poles 25e-9 $factors] [dict get $context extra]]
        set quick [::pecshaper::fit::quick $poles 25e-9 $nineAmplitudes 0.05 [dict get $context step]]
        set errors [::pecshaper::fit::errors [dict get $quick curve] [dict get $context reference]]
        set largest [tcl::mathfunc::max {*}[lmap {amplitude error} $errors {expr {abs($error)}}]]
        set peak [expr {[dict get $quick peak] * 1e9}]
        set objective [::pecshaper::fit::objective $context $factors]
        lappend checks [expr {$peak > 26.5 && $peak < 26.52 ? "past" : $peak < 26.5 && $peak > 26.48 ? "inside" : $peak}] \
            [within [expr {$largest + 1000.0 * max(0.0, $peak - 26.5)}] $objective 1e-6] \
            [expr {$objective > $largest + 5.0}]
    }
    set checks
} -result {past 1 1 inside 1 0}

# ---------------------------------------------------------------------------
# Worst error
# ---------------------------------------------------------------------------

proc fakeFit {errors} {
    set result [dict create peak 26.4e-9 errors $errors amplitude 0.1]
    dict create factors {1 1 1} result $result limit 26.5e-9 difference 0.0 \
        search [dict create evaluations 10] corners [dict create 0.8 $result 1.25 $result] \
        mode least_error margin "" least ""
}

test fit-13 {the worst error keeps its sign and amplitude, in both orders} -body {
    list [::pecshaper::fit::worst {0.1 0.3 1.0 -0.5}] [::pecshaper::fit::worst {1.0 -0.5 0.1 0.3}] \
         [::pecshaper::fit::worst {0.1 -0.5 1.0 0.3}] [::pecshaper::fit::worst {1.0 0.3 0.1 -0.5}]
} -result {{-0.5 1.0} {-0.5 1.0} {-0.5 0.1} {-0.5 0.1}}

test fit-14 {the report names the worst amplitude, in both orders} -body {
    set checks [list]
    foreach errors {{0.1 0.2 0.4 -0.25 1.0 0.1} {1.0 0.1 0.4 -0.25 0.1 0.2}} {
        set figures [parseReport [::pecshaper::fit::report 25e-9 {2e-9 1e-9} [fakeFit $errors]]]
        lappend checks [dict get $figures tot_error_ns] [dict get $figures tot_error_amplitude] \
            [dict get $figures tot_error_ns_1.25]
    }
    set checks
} -result {-0.250 0.4 -0.250 -0.250 0.4 -0.250}

# ---------------------------------------------------------------------------
# Fit against the plan's rows
# ---------------------------------------------------------------------------

test fit-15 {2n,1n: error at most 0.12 + 0.05 ns, peak at or below 26.5 ns} -body {
    lassign [toolFit 2n,1n] status output
    set figures [parseReport $output]
    list $status [expr {[lsort [dict keys $figures]] eq [lsort $reportNames]}] \
         [expr {abs([dict get $figures tot_error_ns]) <= 0.17}] \
         [expr {[dict get $figures peak_ns] <= 26.5}] \
         [expr {[dict get $figures search_difference_ns] <= 0.01}]
} -result {0 1 1 1 1}

test fit-16 {3n,1.8n: error at most 0.42 + 0.05 ns, peak at or below 26.5 ns} -body {
    lassign [toolFit 3n,1.8n] status output
    set figures [parseReport $output]
    list $status [expr {abs([dict get $figures tot_error_ns]) <= 0.47}] \
         [expr {[dict get $figures peak_ns] <= 26.5}] \
         [expr {[dict get $figures search_difference_ns] <= 0.01}]
} -result {0 1 1 1}

# With f0 and Q refitted at each real factor (fit::held), the error for
# 2.98n,1n stays within 0.19 to 0.21 ns from a real factor of 7.9 down to
# 2.7 and falls to 0.181 ns near 2.45, where the peak reaches the limit.
test fit-66 {2.98n,1n: the search finds the error of 0.19 ns or less near a real factor of 2.5} -body {
    lassign [toolFit 2.98n,1n] status output
    set figures [parseReport $output]
    list $status [expr {abs([dict get $figures tot_error_ns]) <= 0.19}] [expr {[dict get $figures real_factor] < 4.0}]
} -result {0 1 1}

test fit-17 {the fit in process gives the tool's report, its peak unrounded within the limit} -body {
    set fit [processFit]
    set text [::pecshaper::fit::report 25e-9 {2e-9 1e-9} $fit]
    list [expr {$text eq [lindex [toolFit 2n,1n] 1]}] \
         [expr {[dict get $fit result peak] <= [dict get $fit limit]}] \
         [expr {[dict get $fit search value] < 1.0}]
} -result {1 1 1}

# ---------------------------------------------------------------------------
# Agreement with the 10 ps evaluation of analytic -extra
# ---------------------------------------------------------------------------

test fit-18 {analytic poles with 2n,1n give the figures of analytic -extra} -body {
    set reference [::pecshaper::analytic::reference 25e-9 0.05 $nineAmplitudes]
    set result [::pecshaper::fit::final 25e-9 {1 1 1} {2e-9 1e-9} $reference]
    lassign [::pecshaper::fit::worst [dict get $result errors]] error amplitude
    lassign [runTool analytic -extra 2n,1n -amplitudes [join $nineAmplitudes ,]] status output
    set figures [parseReport [join [lsearch -all -inline -not -regexp [split $output "\n"] {^(tot|model) }] "\n"]]
    list $status [expr {[::pecshaper::analytic::number [expr {[dict get $result peak] * 1e9}]] eq [dict get $figures model_peak_ns]}] \
         [expr {[::pecshaper::analytic::number $error 3] eq [dict get $figures model_error_ns]}] \
         [expr {$amplitude eq [dict get $figures model_error_at]}]
} -result {0 1 1 1}

test fit-19 {alpha times 0.985 as factors 1/0.985 gives the figures of analytic -scale 0.985} -body {
    set reference [::pecshaper::analytic::reference 25e-9 0.05 $nineAmplitudes]
    set factor [expr {1.0 / 0.985}]
    set result [::pecshaper::fit::final 25e-9 [list $factor $factor 1] {2.5e-9} $reference]
    lassign [::pecshaper::fit::worst [dict get $result errors]] error
    set model [::pecshaper::analytic::extra_model 25e-9 0.05 $nineAmplitudes {2.5e-9} 0.985 $reference]
    lassign [::pecshaper::fit::worst [dict get $model errors]] expected
    list [within [dict get $model peak] [dict get $result peak] 1e-15] [within $expected $error 1e-6]
} -result {1 1}

test fit-20 {reported figures agree with the 10 ps evaluation of the printed factors} -body {
    set figures [parseReport [lindex [toolFit 2n,1n] 1]]
    set factors [lmap name {real_factor f0_factor q_factor} {dict get $figures $name}]
    set reference [::pecshaper::analytic::reference 25e-9 0.05 $nineAmplitudes]
    set checks [list]
    foreach corner {"" 0.8 1.25} {
        set scale [expr {$corner eq "" ? 1.0 : $corner}]
        set suffix [expr {$corner eq "" ? "" : "_$corner"}]
        set result [::pecshaper::fit::final 25e-9 $factors [list [expr {2e-9 * $scale}] [expr {1e-9 * $scale}]] $reference]
        lassign [::pecshaper::fit::worst [dict get $result errors]] error
        lappend checks [within [expr {[dict get $result peak] * 1e9}] [dict get $figures peak_ns$suffix] 0.0011] \
            [within [expr {abs($error)}] [expr {abs([dict get $figures tot_error_ns$suffix])}] 0.0015]
    }

    # The fit balances the errors at 0.1, 0.4 and 1.0, so rounding the
    # factors may move the worst to another of them; the error at the
    # reported amplitude is held instead.
    set result [::pecshaper::fit::final 25e-9 $factors {2e-9 1e-9} $reference]
    lappend checks [within [dict get $result errors [dict get $figures tot_error_amplitude]] \
        [dict get $figures tot_error_ns] 0.0015]
    lassign [::pecshaper::fit::pole_figures [::pecshaper::fit::poles 25e-9 $factors]] real f0 q
    lappend checks [within $real [dict get $figures real_pole_hz] 100] [within $f0 [dict get $figures f0_hz] 100] \
        [within $q [dict get $figures q] 0.0001]
} -result {1 1 1 1 1 1 1 1 1 1}

# ---------------------------------------------------------------------------
# Evaluation at given factors
# ---------------------------------------------------------------------------

test fit-34 {-factors at the fitted factors gives back the fit's figures without a search} -body {
    set figures [parseReport [lindex [toolFit 2n,1n] 1]]
    set factors [join [lmap name {real_factor f0_factor q_factor} {dict get $figures $name}] ,]
    lassign [runTool fit -peaking 25n -extra 2n,1n -factors $factors] status output
    set given [parseReport $output]
    set checks [list $status [dict get $given evaluations]]
    foreach name {peak_ns peak_ns_0.8 peak_ns_1.25 f0_hz} {
        lappend checks [within [dict get $figures $name] [dict get $given $name] [expr {$name eq "f0_hz" ? 50 : 0.0011}]]
    }
    # rounding the factors may move the worst to another balanced amplitude
    lappend checks [within [expr {abs([dict get $figures tot_error_ns])}] [expr {abs([dict get $given tot_error_ns])}] 0.002]
} -result {0 0 1 1 1 1 1}

# Factors of 1 are the analytic poles: peak and error of analytic -extra,
# a second computation of the same figures
test fit-35 {-factors 1,1,1 gives the figures of analytic -extra} -body {
    lassign [runTool fit -peaking 25n -extra 2n,1n -factors 1,1,1] status output
    set given [parseReport $output]
    lassign [runTool analytic -extra 2n,1n -amplitudes [join $nineAmplitudes ,]] status2 output2
    set figures [parseReport [join [lsearch -all -inline -not -regexp [split $output2 "\n"] {^(tot|model) }] "\n"]]
    list $status $status2 [expr {[dict get $given peak_ns] eq [dict get $figures model_peak_ns]}] \
        [expr {[dict get $given tot_error_ns] eq [dict get $figures model_error_ns]}]
} -result {0 0 1 1}

test fit-42 {an amplitude below the threshold fails the error list, in the curve or the reference} -body {
    list [catch {::pecshaper::fit::errors {0.1 below 1.0 77.0} {0.1 40.0 1.0 77.5}} message] $message \
        [catch {::pecshaper::fit::errors {0.1 40.0 1.0 77.0} {0.1 40.0 1.0 below}} message] $message \
        [::pecshaper::fit::errors {0.1 40.5 1.0 77.0} {0.1 40.0 1.0 77.5}]
} -result {1 {amplitude 0.1 does not pass the threshold} 1 {amplitude 1.0 does not pass the threshold} {0.1 0.5 1.0 -0.5}}

# ---------------------------------------------------------------------------
# Amplitude mode
# ---------------------------------------------------------------------------

proc candidate {error amplitude {peak 26.0e-9}} {
    dict create factors [list $error $amplitude] error $error peak $peak amplitude $amplitude
}

# The least error 0.25 ns and the margin 0.125 ns are exact in binary, so
# the bound of 0.375 ns is exact as well.
test fit-49 {a point exactly at the least error plus the margin is taken, one just past is not} -body {
    set least [candidate 0.25 0.10]
    lmap {error margin} {0.375 0.125 0.375000001 0.125 0.25 0.0 0.250000001 0.0} {
        dict get [::pecshaper::fit::choose [list $least [candidate $error 0.11]] 0.25 $margin 26.5e-9] amplitude
    }
} -result {0.11 0.10 0.11 0.10}

test fit-50 {the larger amplitude is taken in both orders and with the amplitudes swapped} -body {
    set checks [list]
    foreach {first second} {0.10 0.11 0.11 0.10} {
        set one [candidate 0.25 $first]
        set two [candidate 0.30 $second]
        lappend checks [dict get [::pecshaper::fit::choose [list $one $two] 0.25 0.1 26.5e-9] amplitude] \
                       [dict get [::pecshaper::fit::choose [list $two $one] 0.25 0.1 26.5e-9] amplitude]
    }
    set checks
} -result {0.11 0.11 0.11 0.11}

test fit-51 {a peak exactly at the limit is taken, one just past is not} -body {
    set least [candidate 0.25 0.10]
    lmap peak {26.5e-9 26.50001e-9} {
        dict get [::pecshaper::fit::choose [list $least [candidate 0.3 0.12 $peak]] 0.25 0.1 26.5e-9] amplitude
    }
} -result {0.12 0.10}

test fit-52 {no point within the margin and the peak limit fails} -body {
    ::pecshaper::fit::choose [list [candidate 0.5 0.12] [candidate 0.3 0.12 27e-9]] 0.25 0.1 26.5e-9
} -returnCodes error -result {no point within 0.1 ns of the least error 0.25 ns with the peak at most 26.5 ns}

test fit-67 {the least error is taken in both orders, and a point past the peak limit is left out} -body {
    set low [candidate 0.20 0.10]
    set high [candidate 0.25 0.12]
    set past [candidate 0.15 0.13 26.50001e-9]
    list [dict get [::pecshaper::fit::Least [list $low $high $past] 26.5e-9] error] \
         [dict get [::pecshaper::fit::Least [list $past $high $low] 26.5e-9] error] \
         [catch {::pecshaper::fit::Least [list $past] 26.5e-9} message] $message
} -result {0.20 0.20 1 {no point with the peak at most 26.5 ns}}

proc marginFit {margin} {
    if {![info exists ::marginOutputs($margin)]} {
        set ::marginOutputs($margin) [runTool fit -peaking 25n -extra 2n,1n -margin $margin]
    }
    return $::marginOutputs($margin)
}

test fit-53 {a margin of 0.1 ns gains amplitude within the margin and the peak limit} -body {
    lassign [marginFit 0.1n] status output
    set figures [parseReport $output]
    set least [parseReport [lindex [toolFit 2n,1n] 1]]
    list $status [expr {[lsort [dict keys $figures]] eq [lsort $marginNames]}] \
         [dict get $figures fit_mode] [dict get $figures margin_ns] \
         [expr {abs([dict get $figures tot_error_ns]) <= abs([dict get $figures least_error_ns]) + 0.1 + 0.002}] \
         [expr {[dict get $figures amplitude_per_step] > [dict get $figures least_amplitude_per_step]}] \
         [expr {[dict get $figures peak_ns] <= 26.5}] \
         [expr {abs([dict get $figures least_error_ns]) <= abs([dict get $least tot_error_ns])}] \
         [expr {[dict get $figures search_difference_ns] <= 0.01}]
} -result {0 1 amplitude 0.100 1 1 1 1 1}

test fit-54 {the margin fit in process gives the tool's report, and the reported amplitude is that of its factors} -body {
    set fit [::pecshaper::fit::run 25e-9 {2e-9 1e-9} 0.1]
    set text [::pecshaper::fit::report 25e-9 {2e-9 1e-9} $fit]
    set amplitude [::pecshaper::fit::amplitude 25e-9 [dict get $fit factors] {2e-9 1e-9}]
    set corner [::pecshaper::fit::amplitude 25e-9 [dict get $fit factors] {2.5e-9 1.25e-9}]
    list [expr {$text eq [lindex [marginFit 0.1n] 1]}] \
         [within $amplitude [dict get $fit result amplitude] 1e-9] \
         [within $corner [dict get $fit corners 1.25 amplitude] 1e-9] \
         [expr {[dict get $fit result peak] <= [dict get $fit limit]}]
} -result {1 1 1 1}

test fit-55 {a margin of zero keeps the least-error point} -body {
    lassign [marginFit 0n] status output
    set figures [parseReport $output]
    list $status [dict get $figures margin_ns] \
         [expr {[dict get $figures amplitude_per_step] eq [dict get $figures least_amplitude_per_step]}] \
         [expr {[dict get $figures tot_error_ns] eq [dict get $figures least_error_ns]}]
} -result {0 0.000 1 1}

# ---------------------------------------------------------------------------
# Bad input
# ---------------------------------------------------------------------------

set badCases {
    21 {-peaking 25n -extra {}}            {-extra is not a list of time constants: ''}
    22 {-peaking 25n -extra 2n,,1n}        {-extra is not a list of time constants: '2n,,1n'}
    23 {-peaking 25n -extra abc}           {-extra: not a number: 'abc'}
    24 {-peaking 25n -extra 0}             {-extra: time constant must be positive: '0'}
    25 {-peaking 25n -extra -2n}           {-extra: time constant must be positive: '-2n'}
    26 {-peaking 25n -extra 2n,25.01n}     {-extra: time constant above the peaking time: '25.01n'}
    27 {-extra 2n,1n}                      {missing -peaking}
    28 {-peaking 25n}                      {missing -extra}
    29 {-peaking 25n -extra 2n -speed 2}   {unknown option '-speed'}
    30 {-peaking 25n -extra 2n -kit nokit} {unknown option '-kit'}
    31 {-peaking 25x -extra 2n}            {-peaking: not a number: '25x'}
    32 {-peaking 9.99n -extra 2n}          {-peaking outside 10 ns to 500 ns: 9.99n}
    33 {-peaking -extra 2n}                {option -peaking needs a value}
    36 {-peaking 25n -extra 2n -factors 1,1}       {-factors is not a list of three factors: '1,1'}
    37 {-peaking 25n -extra 2n -factors 1,,1}      {-factors is not a list of three factors: '1,,1'}
    38 {-peaking 25n -extra 2n -factors 1,0,1}     {-factors: each factor must be a positive number: '0'}
    39 {-peaking 25n -extra 2n -factors 1,1,-1e-9} {-factors: each factor must be a positive number: '-1e-9'}
    40 {-peaking 25n -extra 2n -factors 1,x,1}     {-factors: each factor must be a positive number: 'x'}
    41 {-peaking 25n -extra 2n -factors 1,1,0.01}  {-factors: the response cannot be measured at these factors}
    56 {-peaking 25n -extra 2n -margin x}          {-margin: not a number: 'x'}
    57 {-peaking 25n -extra 2n -margin -0.1n}      {-margin must lie between 0 and the peaking time: '-0.1n'}
    58 {-peaking 25n -extra 2n -margin -1e-21}     {-margin must lie between 0 and the peaking time: '-1e-21'}
    59 {-peaking 25n -extra 2n -margin 25.01n}     {-margin must lie between 0 and the peaking time: '25.01n'}
    60 {-peaking 25n -extra 2n -margin 0.1}        {-margin must lie between 0 and the peaking time: '0.1'}
    61 {-peaking 25n -extra 2n -margin {}}         {-margin: not a number: ''}
    62 {-peaking 25n -extra 2n -margin}            {option -margin needs a value}
    63 {-peaking 25n -extra 2n -factors 1,1,1 -margin 0.1n} {-margin has no use with -factors, which fix the point}
    64 {-peaking 25n -extra 2n -margin 0.1n -factors 1,1,1} {-margin has no use with -factors, which fix the point}
    65 {-peaking 25n -extra 2n -margin 0.1n -factors 1,x,1} {-factors: each factor must be a positive number: 'x'}
}
foreach {number arguments message} $badCases {
    test fit-$number "bad input $arguments gives one line" -body {
        lassign [runTool fit {*}$arguments] status output
        list $status [llength [split $output "\n"]] [string match "pecshaper: $message" $output]
    } -result {1 1 1}
}

cleanupTests
