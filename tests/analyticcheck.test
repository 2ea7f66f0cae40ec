# ---------------------------------------------------------------------------
# analyticcheck.test   closed-form shaper against its ngspice twin
# ---------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] setup.tcl]

set cases [file join $::testRoot tests cases]

proc readText {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Closed-form figures at 25 ns and 0.05, rounded to 0.1 ps
set closed {
    peak 24.7303
    tot  {0.1 38.4691 0.2 53.9760 0.3 61.0501 0.5 68.7145 0.7 73.1813 1.0 77.5002}
}

# The closed-form curve with delta ns added at one amplitude
proc shifted {amplitude delta} {
    set curve [dict get $::closed tot]
    dict set curve $amplitude [expr {[dict get $curve $amplitude] + $delta}]
    return $curve
}

proc compareAt {amplitude delta} {
    dict get [::pecshaper::analyticcheck::compareCurves [shifted $amplitude $delta] \
        [dict get $::closed tot] 0.1 "ngspice ToT" "the closed form"] verdict
}

# The command in its own tclsh with the given PATH, as {exit output}.
# Tcl caches the ngspice lookup, so PATH is changed only for the child.
proc runWithPath {path folder} {
    set saved $::env(PATH)
    set ::env(PATH) $path
    set status [catch {exec [info nameofexecutable] [file join $::testRoot pecshaper] \
        check-analytic -run $folder 2>@1} output options]
    set ::env(PATH) $saved
    set exit 0
    if {$status && [lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} {
        set exit [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output "" output
    }
    return [list $exit $output]
}

# ---------------------------------------------------------------------------
# ToT comparison
# ---------------------------------------------------------------------------

test analyticcheck-1 {ToT 0.1001 ns above the closed form fails, 0.0999 ns passes} -body {
    list [compareAt 0.5 0.1001] [compareAt 0.5 0.0999]
} -result {fail pass}

test analyticcheck-2 {ToT 0.1001 ns below the closed form fails, 0.0999 ns passes} -body {
    list [compareAt 1.0 -0.1001] [compareAt 1.0 -0.0999]
} -result {fail pass}

test analyticcheck-3 {failing ToT names its difference, amplitude and limit} -body {
    dict get [::pecshaper::analyticcheck::compareCurves [shifted 0.3 -0.15] \
        [dict get $closed tot] 0.1 "ngspice ToT" "the closed form"] reason
} -result {ngspice ToT differs from the closed form by -0.1500 ns at amplitude 0.3 (limit 0.1 ns)}

test analyticcheck-4 {largest difference is picked with the larger one first and last} -body {
    set reference [dict get $closed tot]
    set first [dict replace $reference 0.1 [expr {38.4691 - 0.05}] 0.7 [expr {73.1813 + 0.03}]]
    set last [dict replace $reference 0.1 [expr {38.4691 + 0.03}] 0.7 [expr {73.1813 - 0.05}]]
    lmap curve [list $first $last] {
        set result [::pecshaper::analyticcheck::compareCurves $curve $reference 0.1 a b]
        list [dict get $result worstAt] [format %.4f [dict get $result worst]]
    }
} -result {{0.1 -0.0500} {0.7 -0.0500}}

test analyticcheck-5 {below on both sides agrees, below on one side fails} -body {
    set reference [dict replace [dict get $closed tot] 0.1 below]
    list [dict get [::pecshaper::analyticcheck::compareCurves $reference $reference 0.1 a b] verdict] \
         [dict get [::pecshaper::analyticcheck::compareCurves [dict get $closed tot] $reference 0.1 \
            "ngspice ToT" "the closed form"] reason]
} -result {pass {at amplitude 0.1 ngspice ToT is 38.4691 and the closed form below}}

test analyticcheck-6 {every amplitude below fails} -body {
    set curve {0.1 below 0.2 below}
    dict get [::pecshaper::analyticcheck::compareCurves $curve $curve 0.1 a b] reason
} -result {no amplitude reaches the threshold}

test analyticcheck-7 {curve without one amplitude fails} -body {
    ::pecshaper::analyticcheck::compareCurves {0.1 38.4691} [dict get $closed tot] 0.1 "ngspice ToT" b
} -returnCodes error -result {ngspice ToT has no value at amplitude 0.2}

# ---------------------------------------------------------------------------
# Peak comparison and the whole judgement
# ---------------------------------------------------------------------------

test analyticcheck-8 {peak limit is the ToT limit times peak over the longest ToT} -body {
    format %.5f [::pecshaper::analyticcheck::peakLimit $closed 0.1]
} -result 0.03191

test analyticcheck-9 {peak 0.0320 ns off fails and 0.0318 ns passes, in both signs} -body {
    lmap delta {0.0320 0.0318 -0.0320 -0.0318} {
        dict get [::pecshaper::analyticcheck::comparePeak [expr {24.7303 + $delta}] 24.7303 0.03191] verdict
    }
} -result {fail pass fail pass}

test analyticcheck-10 {matching figures pass and report the largest difference} -body {
    set ngspice [dict create peak 24.7159 tot [shifted 0.2 -0.0089]]
    set result [::pecshaper::analyticcheck::judge $closed $ngspice [dict get $ngspice tot] 0.001]
    list [dict get $result verdict] [dict get $result figures ngspice_difference_ns] \
         [dict get $result figures ngspice_difference_at] [dict get $result figures peak_difference_ns]
} -result {pass -0.0089 0.2 -0.0144}

test analyticcheck-11 {peak 0.04 ns late fails although every ToT matches} -body {
    set ngspice [dict create peak [expr {24.7303 + 0.04}] tot [dict get $closed tot]]
    set result [::pecshaper::analyticcheck::judge $closed $ngspice [dict get $ngspice tot] 0.001]
    list [dict get $result verdict] [dict get $result reason]
} -result {fail {ngspice peak differs from the closed form by +0.0400 ns (limit 0.0319 ns)}}

test analyticcheck-12 {search 2 ps off the ngspice ToT fails although ngspice matches} -body {
    set ngspice [dict create peak 24.7303 tot [dict get $closed tot]]
    set result [::pecshaper::analyticcheck::judge $closed $ngspice [shifted 0.7 0.002] 0.001]
    list [dict get $result verdict] [dict get $result reason]
} -result {fail {searched ToT differs from the ngspice ToT by +0.0020 ns at amplitude 0.7 (limit 0.001 ns)}}

# ---------------------------------------------------------------------------
# Reading ngspice output and samples
# ---------------------------------------------------------------------------

test analyticcheck-13 {figures are read from ngspice output} -body {
    ::pecshaper::analyticcheck::readOutput [readText [file join $cases analyticcheck-ngspice.out]] \
        {0.1 0.2 0.3 0.5 0.7 1.0}
} -result {peaking 2.500000e-08 threshold 5.000000e-02 pulse_centre 1.005000e-09 peak_time 2.471645e-08 tot {0.1 3.846092e-08 0.2 5.396703e-08 0.3 6.104171e-08 0.5 6.870776e-08 0.7 7.317608e-08 1.0 7.749706e-08}}

test analyticcheck-14 {missing ToT figure fails} -body {
    ::pecshaper::analyticcheck::readOutput [readText [file join $cases analyticcheck-missing.out]] \
        {0.1 0.2 0.3 0.5 0.7 1.0}
} -returnCodes error -result {ngspice printed no figure tot_50}

test analyticcheck-15 {garbled ToT figure fails} -body {
    ::pecshaper::analyticcheck::readOutput [readText [file join $cases analyticcheck-garbled.out]] \
        {0.1 0.2 0.3 0.5 0.7 1.0}
} -returnCodes error -result {figure tot_30 is not a number: '1.2.3'}

test analyticcheck-16 {ToT figure printed twice fails} -body {
    ::pecshaper::analyticcheck::readOutput [readText [file join $cases analyticcheck-twice.out]] \
        {0.1 0.2 0.3 0.5 0.7 1.0}
} -returnCodes error -result {ngspice printed figure tot_70 more than once}

test analyticcheck-17 {below is taken for a ToT but not for the peak time} -body {
    set text "peaking = 2.5e-08\nthreshold = 0.2\npulse_centre = 1.005e-09\npeak_time = below\ntot_10 = below\n"
    list [::pecshaper::analyticcheck::figure $text tot_10 1] \
         [catch {::pecshaper::analyticcheck::readOutput $text {0.1}} message] $message
} -result {below 1 {figure peak_time is not a number: 'below'}}

test analyticcheck-18 {bench run at another peaking than asked fails} -body {
    set figures [::pecshaper::analyticcheck::readOutput \
        [readText [file join $cases analyticcheck-ngspice.out]] {0.1 0.2 0.3 0.5 0.7 1.0}]
    ::pecshaper::analyticcheck::checkEcho $figures 5e-08 0.05
} -returnCodes error -result {ngspice ran with peaking 2.500000e-08, not the 5e-08 asked for}

# A triangle from 0 at 10 ns to its peak at 30 ns and back to 0 at 70 ns,
# so the ToT at level L of the peak is 60 - 60 L ns.
test analyticcheck-19 {search on samples gives the triangle's ToT} -body {
    set curve [::pecshaper::analyticcheck::searchSamples [file join $cases analyticcheck-triangle.data] \
        10e-9 {0.1 0.5 1.0} 0.05]
    lmap {amplitude tot} $curve {format "%s %.6f" $amplitude $tot}
} -result {{0.1 30.000000} {0.5 54.000000} {1.0 57.000000}}

test analyticcheck-29 {missing or garbled sample file fails} -body {
    list [catch {::pecshaper::analyticcheck::searchSamples [file join $cases analyticcheck-none.data] \
             10e-9 {0.1} 0.05} missing] [string match {waveform file not readable:*analyticcheck-none.data} $missing] \
         [catch {::pecshaper::analyticcheck::searchSamples [file join $cases analyticcheck-garbled.data] \
             10e-9 {0.1} 0.05} garbled] [string match {*analyticcheck-garbled.data:6: not a number:*} $garbled]
} -result {1 1 1 1}

# ---------------------------------------------------------------------------
# Command entry
# ---------------------------------------------------------------------------

test analyticcheck-20 {unknown option fails with a one-line error} -body {
    set status [catch {::pecshaper::analyticcheck::main {-corner tt}} message]
    list $status [llength [split $message "\n"]] $message
} -output "analytic check FAIL: unknown option '-corner', usage: pecshaper check-analytic ?-peaking T? ?-threshold F? ?-run DIR?\n" \
  -result {1 1 {unknown option '-corner', usage: pecshaper check-analytic ?-peaking T? ?-threshold F? ?-run DIR?}}

test analyticcheck-21 {the analytic model reads no kit, so -kit is refused} -body {
    ::pecshaper::analyticcheck::main {-kit nokit}
} -returnCodes error -match glob -output {analytic check FAIL: unknown option '-kit'*} \
  -result {unknown option '-kit'*}

test analyticcheck-22 {bad peaking values fail with a one-line error} -body {
    lmap value {fast 5n -25n} {
        list [catch {::pecshaper::analyticcheck::main [list -peaking $value]} message] $message
    }
} -output "analytic check FAIL: -peaking: not a number: 'fast'
analytic check FAIL: -peaking outside 10 ns to 500 ns: 5n
analytic check FAIL: -peaking must be positive: -25n
" -result {{1 {-peaking: not a number: 'fast'}} {1 {-peaking outside 10 ns to 500 ns: 5n}} {1 {-peaking must be positive: -25n}}}

test analyticcheck-23 {bad threshold values fail with a one-line error} -body {
    lmap value {1.5 0 half} {
        list [catch {::pecshaper::analyticcheck::main [list -threshold $value]} message] $message
    }
} -output "analytic check FAIL: -threshold must lie between 0 and 1: 1.5
analytic check FAIL: -threshold must lie between 0 and 1: 0
analytic check FAIL: -threshold must lie between 0 and 1: half
" -result {{1 {-threshold must lie between 0 and 1: 1.5}} {1 {-threshold must lie between 0 and 1: 0}} {1 {-threshold must lie between 0 and 1: half}}}

test analyticcheck-24 {option without a value fails} -body {
    ::pecshaper::analyticcheck::main {-peaking}
} -returnCodes error -output "analytic check FAIL: option -peaking needs a value\n" \
  -result {option -peaking needs a value}

test analyticcheck-25 {missing bench file fails} -setup {
    set saved $::pecshaper::analyticcheck::bench
    set ::pecshaper::analyticcheck::bench [file join $cases analyticcheck-none.sp]
} -body {
    ::pecshaper::analyticcheck::main [list -run [file join [temporaryDirectory] analyticcheck-nobench]]
} -cleanup {
    set ::pecshaper::analyticcheck::bench $saved
    file delete -force [file join [temporaryDirectory] analyticcheck-nobench]
} -returnCodes error -match glob -output {analytic check FAIL: bench not readable:*} \
  -result {bench not readable: *analyticcheck-none.sp}

test analyticcheck-26 {PATH without ngspice fails} -setup {
    set empty [file join [temporaryDirectory] analyticcheck-nopath]
    file mkdir $empty
} -body {
    runWithPath $empty [file join [temporaryDirectory] analyticcheck-nongspice]
} -cleanup {
    file delete -force $empty [file join [temporaryDirectory] analyticcheck-nongspice]
} -result {1 {analytic check FAIL: ngspice not found on PATH
pecshaper: ngspice not found on PATH}}

test analyticcheck-27 {ngspice stub that prints no figures fails} -body {
    runWithPath [file join $cases analyticcheck-stub] [file join [temporaryDirectory] analyticcheck-stub]
} -cleanup {
    file delete -force [file join [temporaryDirectory] analyticcheck-stub]
} -result {1 {analytic check FAIL: ngspice printed no figure peaking
pecshaper: ngspice printed no figure peaking}}

# ---------------------------------------------------------------------------
# Simulation of the transfer function
# ---------------------------------------------------------------------------

test analyticcheck-28 {ngspice s_xfer shaper matches the closed form at 25 ns} -body {
    ::pecshaper::analyticcheck::main [list -peaking 25n -run [file join [temporaryDirectory] analyticcheck]]
} -cleanup {
    file delete -force [file join [temporaryDirectory] analyticcheck]
} -match regexp -output {ngspice_difference_ns += -?0\.0[0-9]+\nngspice_difference_at += [0-9.]+\n.*analytic check PASS\n$} \
  -result {}

cleanupTests
