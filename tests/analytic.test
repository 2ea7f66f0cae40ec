# ---------------------------------------------------------------------------
# analytic.test   closed-form response, ToT reference and extra poles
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

# Figures and table rows of the analytic report
proc parseReport {text} {
    set figures [dict create]
    set rows [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^(\w+)\s+=\s+(.*)$} $line -> name value]} {
            dict set figures $name $value
        } elseif {[regexp {^(tot|model)\s+(.*)$} $line -> kind fields]} {
            dict lappend rows $kind $fields
        } elseif {$line ne "" && [string index $line 0] ne "#"} {
            error "unparsed line '$line'"
        }
    }
    return [list $figures $rows]
}

# Hand values of the reference curve at 25 ns and threshold 0.05
set handTot {0.1 38.47 0.2 53.98 0.3 61.05 0.5 68.71 0.7 73.18 1.0 77.50}

# ---------------------------------------------------------------------------
# Poles, residues and peak
# ---------------------------------------------------------------------------

test analytic-1 {ToT at 25 ns matches the hand values within 0.05 ns} -body {
    set curve [::pecshaper::analytic::reference 25e-9 0.05 [dict keys $handTot]]
    lmap {amplitude hand} $handTot {
        within $hand [dict get $curve $amplitude] 0.05
    }
} -result {1 1 1 1 1 1}

test analytic-2 {poles and peak at 25 ns} -body {
    lassign [parseReport [lindex [runTool analytic] 1]] figures
    list [within 12.06 [dict get $figures real_pole_mhz] 0.005] \
         [within 13.20 [dict get $figures tau0_ns] 0.005] \
         [within 13.29 [dict get $figures f0_mhz] 0.005] \
         [within 0.606 [dict get $figures q] 0.0005] \
         [within 24.73 [dict get $figures peak_ns] 0.005]
} -result {1 1 1 1 1}

test analytic-3 {recomputed residues lie within rounding of the note's} -body {
    lassign [::pecshaper::analytic::check_residues 25e-9] k0 k1re k1im
    list [within 1.584 $k0 0.005] [within -0.792 $k1re 0.005] [within -0.115 $k1im 0.005] \
         [within 0.0 [expr {$k0 + 2 * $k1re}] 1e-9]
} -result {1 1 1 1}

test analytic-4 {a note residue just past the rounding allowance fails, just inside passes} -setup {
    set saved $::pecshaper::analytic::note
    lassign [::pecshaper::analytic::note_residues 25e-9] k0
} -body {
    dict set ::pecshaper::analytic::note k0 [expr {$k0 + 0.0051}]
    set outside [catch {::pecshaper::analytic::check_residues 25e-9} message]
    dict set ::pecshaper::analytic::note k0 [expr {$k0 - 0.0049}]
    set inside [catch {::pecshaper::analytic::check_residues 25e-9}]
    list $outside $inside [string match {recomputed k0 = 1.5853 differs from the note's * by 0.0051} $message]
} -cleanup {
    set ::pecshaper::analytic::note $saved
} -result {1 0 1}

# The residues must also reproduce the response written out as in the
# note, K0 exp(-p0 t) + 2 Re(K1 exp(s1 t)) in units of alpha
test analytic-5 {response equals the note's residue form at three times} -body {
    set alpha [expr {25e-9 / 1.5}]
    set model [::pecshaper::analytic::model [::pecshaper::analytic::shaper_poles 25e-9]]
    lmap unit {0.5 1.4838 4.0} {
        set time [expr {$unit * $alpha}]
        set note [expr {1.584 * exp(-1.263 * $unit)
            + 2 * exp(-1.149 * $unit) * (-0.792 * cos(0.786 * $unit) + 0.115 * sin(0.786 * $unit))}]
        set closed [expr {[::pecshaper::analytic::value $model $time] / ($alpha * $alpha)}]
        within $note $closed 0.003
    }
} -result {1 1 1}

test analytic-6 {twice the peaking time doubles every ToT and the peak} -body {
    set short [::pecshaper::analytic::reference 25e-9 0.05 {0.1 1.0}]
    set long [::pecshaper::analytic::reference 50e-9 0.05 {0.1 1.0}]
    set peak [dict get [::pecshaper::analytic::pulse [::pecshaper::analytic::shaper_poles 50e-9] 50e-9] peak]
    list [within [expr {2 * [dict get $short 0.1]}] [dict get $long 0.1] 0.01] \
         [within [expr {2 * [dict get $short 1.0]}] [dict get $long 1.0] 0.01] \
         [within 49.46e-9 $peak 0.01e-9]
} -result {1 1 1}

# ---------------------------------------------------------------------------
# Extra poles
# ---------------------------------------------------------------------------

test analytic-7 {one 2.5 ns pole with alpha times 0.985: error at most 0.16 ns, peak 27.0 ns} -body {
    set result [::pecshaper::analytic::extra_model 25e-9 0.05 {0.1 0.2 0.3 0.5 0.7 1.0} {2.5e-9} 0.985]
    lassign [::pecshaper::tot::worst [dict get $result errors]] at worst
    list [expr {abs($worst) <= 0.16 + 0.05}] [within 27.0e-9 [dict get $result peak] 0.05e-9]
} -result {1 1}

test analytic-8 {the pole at -20 % and +20 %: errors span -0.38 to +0.63 ns, peak 26.5 to 27.6 ns} -body {
    set fast [::pecshaper::analytic::extra_model 25e-9 0.05 {0.1 0.2 0.3 0.5 0.7 1.0} {2.0e-9} 0.985]
    set slow [::pecshaper::analytic::extra_model 25e-9 0.05 {0.1 0.2 0.3 0.5 0.7 1.0} {3.0e-9} 0.985]
    set low [tcl::mathfunc::min {*}[dict values [dict get $fast errors]] {*}[dict values [dict get $slow errors]]]
    set high [tcl::mathfunc::max {*}[dict values [dict get $fast errors]] {*}[dict values [dict get $slow errors]]]
    list [within -0.38 $low 0.05] [within 0.63 $high 0.05] \
         [within 26.5e-9 [dict get $fast peak] 0.05e-9] [within 27.6e-9 [dict get $slow peak] 0.05e-9]
} -result {1 1 1 1}

test analytic-9 {extra pole on the real pole of the shaper lies midway between its neighbours} -body {
    set tau0 [expr {-1.0 / [lindex [::pecshaper::analytic::shaper_poles 25e-9] 0 0]}]
    set on [::pecshaper::analytic::extra_model 25e-9 0.05 {0.1 1.0} [list $tau0] 1.0]
    set below [::pecshaper::analytic::extra_model 25e-9 0.05 {0.1 1.0} [list [expr {$tau0 * 0.999}]] 1.0]
    set above [::pecshaper::analytic::extra_model 25e-9 0.05 {0.1 1.0} [list [expr {$tau0 * 1.001}]] 1.0]
    set checks [list [within [expr {0.5 * ([dict get $below peak] + [dict get $above peak])}] [dict get $on peak] 0.002e-9]]
    foreach amplitude {0.1 1.0} {
        lappend checks [within [expr {0.5 * ([dict get $below errors $amplitude] + [dict get $above errors $amplitude])}] \
            [dict get $on errors $amplitude] 0.002]
    }
    set checks
} -result {1 1 1}

test analytic-10 {no extra pole and scale 1 give no error} -body {
    set result [::pecshaper::analytic::extra_model 25e-9 0.05 {0.1 1.0} {} 1.0]
    lmap {amplitude error} [dict get $result errors] {within 0.0 $error 1e-9}
} -result {1 1}

# ---------------------------------------------------------------------------
# Command output
# ---------------------------------------------------------------------------

test analytic-11 {report parses, with six rows against the note's fit} -body {
    lassign [runTool analytic] status output
    lassign [parseReport $output] figures rows
    set fit {0.1 42.16 0.2 58.37 0.3 65.09 0.5 71.07 0.7 75.14 1.0 80.90}
    set checks [list $status [llength [dict get $rows tot]]]
    foreach row [dict get $rows tot] {
        lassign $row amplitude tot fitTot difference
        lappend checks [expr {[within [dict get $fit $amplitude] $fitTot 0.01]
            && [within [dict get $handTot $amplitude] $tot 0.05]
            && [within [expr {$fitTot - $tot}] $difference 0.002]}]
    }
    lappend checks [dict get $figures fit_difference_at] [dict get $figures program_threshold]
} -result {0 6 1 1 1 1 1 1 0.2 0.0405}

test analytic-12 {the three properties of the note are reported} -body {
    lassign [parseReport [lindex [runTool analytic] 1]] figures
    list [dict get $figures program_peak] [within 14.84 [dict get $figures text_alpha_peak_ns] 0.01] \
         [within [expr {0.6 * 77.50}] [dict get $figures text_alpha_tot_ns] 0.05]
} -result {0.4118 1 1}

# Hand values of the program column from a separate numpy evaluation of
# the closed form on a 10 ps step at a threshold of 0.05 / (3 x 0.41182)
test analytic-35 {ToT at the program's threshold matches a second evaluation} -body {
    lassign [parseReport [lindex [runTool analytic] 1]] figures rows
    set hand {0.1 43.845 0.2 57.795 0.3 64.368 0.5 71.569 0.7 75.790 1.0 79.879}
    lmap row [dict get $rows tot] {
        within [dict get $hand [lindex $row 0]] [lindex $row 4] 0.01
    }
} -result {1 1 1 1 1 1}

test analytic-36 {at 50 ns the note's fit is stretched by two} -body {
    lassign [parseReport [lindex [runTool analytic -peaking 50n -amplitudes 0.1,1.0] 1]] figures rows
    list [dict get $figures fit_stretch] \
         [lmap row [dict get $rows tot] {within [expr {2 * [::pecshaper::analytic::fit_tot [lindex $row 0]]}] [lindex $row 2] 0.002}]
} -result {2.0000 {1 1}}

test analytic-13 {extra pole report gives the hand figures} -body {
    lassign [runTool analytic -extra 2.5n -scale 0.985] status output
    lassign [parseReport $output] figures rows
    list $status [llength [dict get $rows model]] [dict get $figures model_extra_ns] \
         [within 27.0 [dict get $figures model_peak_ns] 0.05] \
         [expr {abs([dict get $figures model_error_ns]) <= 0.21}]
} -result {0 6 2.500 1 1}

test analytic-14 {amplitude just below the threshold reports below, just above a width} -body {
    lassign [runTool analytic -threshold 0.1 -amplitudes 0.0999,0.1001] status output
    lassign [parseReport $output] figures rows
    lassign [dict get $rows tot] below above
    list $status [lindex $below 1] [expr {[lindex $above 1] > 0 && [lindex $above 1] < 2}]
} -result {0 below 1}

test analytic-15 {amplitudes in both orders give the same rows} -body {
    lassign [parseReport [lindex [runTool analytic -amplitudes 0.1,0.5,1.0] 1]] - rising
    lassign [parseReport [lindex [runTool analytic -amplitudes 1.0,0.5,0.1] 1]] - falling
    expr {[lsort [dict get $rising tot]] eq [lsort [dict get $falling tot]]}
} -result 1

test analytic-39 {both ends of the peaking range are accepted} -body {
    list [lindex [runTool analytic -peaking 10n -amplitudes 1.0] 0] \
         [lindex [runTool analytic -peaking 500n -amplitudes 1.0] 0]
} -result {0 0}

# ---------------------------------------------------------------------------
# Bad input
# ---------------------------------------------------------------------------

set badCases {
    16 {-peaking -5n}              {-peaking must be positive: -5n}
    17 {-peaking 0}                {-peaking must be positive: 0}
    18 {-peaking}                  {option -peaking needs a value}
    19 {-peaking 25x}              {-peaking: not a number: '25x'}
    20 {-threshold 0}              {-threshold must lie between 0 and 1: 0}
    21 {-threshold 1}              {-threshold must lie between 0 and 1: 1}
    22 {-threshold -0.05}          {-threshold must lie between 0 and 1: -0.05}
    23 {-threshold five}           {-threshold must lie between 0 and 1: five}
    24 {-speed 2}                  {unknown option '-speed'}
    25 {-kit nokit}                {unknown option '-kit'}
    26 {-extra {}}                 {-extra is not a list of time constants: ''}
    27 {-extra 2n,,1n}             {-extra is not a list of time constants: '2n,,1n'}
    28 {-extra 2n,-1n}             {-extra: time constant must be positive: '-1n'}
    29 {-extra 2n,0}               {-extra: time constant must be positive: '0'}
    30 {-extra 2n;1n}              {-extra: not a number: '2n;1n'}
    31 {-scale 0}                  {-scale must lie between 0.5 and 2: 0}
    32 {-amplitudes 0.1,,1}        {-amplitudes is not a list of numbers: '0.1,,1'}
    33 {-amplitudes 0.1,1.5}       {-amplitudes: each amplitude must lie above 0 and at most 1: '1.5'}
    34 {-peaking 9.99n}            {-peaking outside 10 ns to 500 ns: 9.99n}
    38 {-peaking 500.01n}          {-peaking outside 10 ns to 500 ns: 500.01n}
    37 {-extra 2n,25.01n}          {-extra: time constant above the peaking time: '25.01n'}
}
foreach {number arguments message} $badCases {
    test analytic-$number "bad input $arguments gives one line" -body {
        lassign [runTool analytic {*}$arguments] status output
        list $status [llength [split $output "\n"]] \
             [string match "pecshaper: $message" $output]
    } -result {1 1 1}
}

cleanupTests
