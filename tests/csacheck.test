# ---------------------------------------------------------------------------
# csacheck.test   csa time-constant and edge checks
# ---------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] setup.tcl]

set cases [file join $::testRoot tests cases]

proc near {expected actual} {
    expr {abs($actual - $expected) <= 0.01 * abs($expected)}
}

proc readText {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# ---------------------------------------------------------------------------
# Comparison limits
# ---------------------------------------------------------------------------

test csacheck-1 {tau 10.01 % above the tool fails, 9.99 % above passes} -body {
    list [dict get [::pecshaper::csacheck::compare [expr {2.84e-9 * 1.1001}] 2.84e-9 0.10] verdict] \
         [dict get [::pecshaper::csacheck::compare [expr {2.84e-9 * 1.0999}] 2.84e-9 0.10] verdict]
} -result {fail pass}

test csacheck-2 {tau 10.01 % below the tool fails, 9.99 % below passes} -body {
    list [dict get [::pecshaper::csacheck::compare [expr {2.84e-9 * 0.8999}] 2.84e-9 0.10] verdict] \
         [dict get [::pecshaper::csacheck::compare [expr {2.84e-9 * 0.9001}] 2.84e-9 0.10] verdict]
} -result {fail pass}

test csacheck-3 {edge 15.01 % above the small-signal tau fails, 14.99 % passes} -body {
    list [dict get [::pecshaper::csacheck::compare [expr {3e-9 * 1.1501}] 3e-9 0.15] verdict] \
         [dict get [::pecshaper::csacheck::compare [expr {3e-9 * 1.1499}] 3e-9 0.15] verdict]
} -result {fail pass}

test csacheck-4 {edge 15.01 % below the small-signal tau fails, 14.99 % passes} -body {
    list [dict get [::pecshaper::csacheck::compare [expr {3e-9 * 0.8499}] 3e-9 0.15] verdict] \
         [dict get [::pecshaper::csacheck::compare [expr {3e-9 * 0.8501}] 3e-9 0.15] verdict]
} -result {fail pass}

test csacheck-5 {zero reference fails} -body {
    ::pecshaper::csacheck::compare 3e-9 0 0.10
} -returnCodes error -result {reference value must be positive, got 0}

test csacheck-6 {one failing check fails the whole, in both orders} -body {
    set good {verdict pass reason ""}
    set bad {verdict fail reason "edge too slow"}
    list [::pecshaper::csacheck::verdict [list $good $bad]] \
         [::pecshaper::csacheck::verdict [list $bad $good]] \
         [::pecshaper::csacheck::verdict [list $good $good]]
} -result {{verdict fail reason {edge too slow}} {verdict fail reason {edge too slow}} {verdict pass reason {}}}

test csacheck-7 {no check at all fails} -body {
    dict get [::pecshaper::csacheck::verdict {}] verdict
} -result fail

# ---------------------------------------------------------------------------
# Edge measurement on synthetic waveforms
# ---------------------------------------------------------------------------

test csacheck-8 {falling exponential with Rf Cf droop gives tau and step within 1 %} -body {
    set edge [::pecshaper::csacheck::measureEdge [file join $cases csacheck-falling.data]]
    list [near 3e-9 [dict get $edge tau]] [near 0.005 [dict get $edge step]] \
         [expr {abs([dict get $edge shape] - 2.74) < 0.03}]
} -result {1 1 1}

test csacheck-9 {rising exponential read as a rising step gives tau within 1 %} -body {
    set edge [::pecshaper::csacheck::measureEdge [file join $cases csacheck-rising.data] rising]
    list [near 2e-9 [dict get $edge tau]] [near 0.5 [dict get $edge step]]
} -result {1 1}

test csacheck-10 {rising step read as a falling one fails} -body {
    ::pecshaper::csacheck::measureEdge [file join $cases csacheck-rising.data] falling
} -returnCodes error -result {output steps the wrong way: expected a falling step}

test csacheck-11 {linear ramp gives shape 1 and a tau that fails against the exponential} -body {
    set ramp [::pecshaper::csacheck::measureEdge [file join $cases csacheck-ramp.data]]
    set exponential [::pecshaper::csacheck::measureEdge [file join $cases csacheck-falling.data]]
    list [near [expr {0.8 * 12e-9 / log(9)}] [dict get $ramp tau]] \
         [expr {abs([dict get $ramp shape] - 1) < 0.02}] \
         [dict get [::pecshaper::csacheck::compare [dict get $ramp tau] [dict get $exponential tau] 0.15] verdict]
} -result {1 1 fail}

test csacheck-12 {waveform that never settles fails} -body {
    ::pecshaper::csacheck::measureEdge [file join $cases csacheck-unsettled.data]
} -returnCodes error -match glob -result {output has not settled:*}

test csacheck-13 {unknown edge sense fails} -body {
    ::pecshaper::csacheck::measureEdge [file join $cases csacheck-falling.data] sideways
} -returnCodes error -match glob -result {unknown edge sense 'sideways'*}

# 10 to 90 % time of the leading edge of a pulse with time constants tau
# and second, by bisection on the rise to its peak
proc pulseRise {tau second} {
    set peak [expr {$tau * $second / ($second - $tau) * log($second / $tau)}]
    set shape [list apply {{tau second time} {expr {exp(-$time / $second) - exp(-$time / $tau)}}} $tau $second]
    set height [{*}$shape $peak]
    foreach level {0.1 0.9} {
        set low 0.0
        set high $peak
        for {set step 0} {$step < 60} {incr step} {
            set middle [expr {($low + $high) / 2.0}]
            if {[{*}$shape $middle] < $level * $height} {
                set low $middle
            } else {
                set high $middle
            }
        }
        lappend times $low
    }
    return [expr {[lindex $times 1] - [lindex $times 0]}]
}

test csacheck-30 {pulse of 3 ns and 4.4 ns gives its leading edge within 1 %} -body {
    set edge [::pecshaper::csacheck::measurePulse [file join $cases csacheck-pulse.data]]
    # 0.005 x 4.4 / 1.4 x (e^(-t/4.4) - e^(-t/3)) peaks at 3.61 ns past the edge with 2.20 mV
    list [near [pulseRise 3e-9 4.4e-9] [dict get $edge rise]] [near 0.0022006 [dict get $edge height]] \
         [near 1.39779939 [dict get $edge extreme]]
} -result {1 1 1}

test csacheck-31 {slew-limited pulse gives shape 1 and fails against the exponential one} -body {
    set slewed [::pecshaper::csacheck::measurePulse [file join $cases csacheck-slewed.data]]
    set pulse [::pecshaper::csacheck::measurePulse [file join $cases csacheck-pulse.data]]
    list [expr {abs([dict get $slewed shape] - 1) < 0.05}] [expr {abs([dict get $pulse shape] - 1) > 0.5}] \
         [dict get [::pecshaper::csacheck::compare [dict get $slewed rise] [dict get $pulse rise] 0.15] verdict]
} -result {1 1 fail}

test csacheck-32 {pulse still falling at the end of the run fails} -body {
    ::pecshaper::csacheck::measurePulse [file join $cases csacheck-unsettled.data]
} -returnCodes error -result {output has not peaked: its extreme lies within the last 10 time points}

test csacheck-33 {rising step read as a falling pulse fails} -body {
    ::pecshaper::csacheck::measurePulse [file join $cases csacheck-rising.data] falling
} -returnCodes error -result {output steps the wrong way: expected a falling step}

test csacheck-34 {garbled and missing pulse waveforms fail} -body {
    list [catch {::pecshaper::csacheck::measurePulse [file join $cases csacheck-garbled.data]} garbled] \
         [string match {*csacheck-garbled.data:5: not a number*} $garbled] \
         [catch {::pecshaper::csacheck::measurePulse [file join $cases csacheck-none.data]} missing] \
         [string match {waveform file not readable:*} $missing]
} -result {1 1 1 1}

test csacheck-35 {unknown pulse sense fails} -body {
    ::pecshaper::csacheck::measurePulse [file join $cases csacheck-pulse.data] upwards
} -returnCodes error -match glob -result {unknown edge sense 'upwards'*}

# ---------------------------------------------------------------------------
# Waveform and figure input
# ---------------------------------------------------------------------------

test csacheck-14 {missing waveform file fails} -body {
    ::pecshaper::csacheck::measureEdge [file join $cases csacheck-none.data]
} -returnCodes error -match glob -result {waveform file not readable:*csacheck-none.data}

test csacheck-15 {garbled waveform value fails with its line} -body {
    ::pecshaper::csacheck::readWaveform [file join $cases csacheck-garbled.data]
} -returnCodes error -match glob -result {*csacheck-garbled.data:5: not a number: '1.9172x598e+00'}

test csacheck-16 {short waveform line fails} -body {
    ::pecshaper::csacheck::readWaveform [file join $cases csacheck-short.data]
} -returnCodes error -match glob -result {*csacheck-short.data:4: expected 3 numbers*}

test csacheck-17 {waveform of three points fails} -body {
    ::pecshaper::csacheck::readWaveform [file join $cases csacheck-few.data]
} -returnCodes error -match glob -result {*only 3 time points, at least 10 needed}

test csacheck-18 {waveform without the asked column fails} -body {
    ::pecshaper::csacheck::readWaveform [file join $cases csacheck-falling.data] v(in)
} -returnCodes error -match glob -result {*: no column v(in)}

set restFigures {out_rest in_rest hold_rest supply}

test csacheck-19 {rest levels and supply current are read from ngspice output} -body {
    ::pecshaper::csacheck::readFigures [readText [file join $cases csacheck-ngspice.out]] $restFigures
} -result {out_rest 1.419123e+00 in_rest 8.464301e-01 hold_rest 1.094272e+00 supply 5.634835e-04}

test csacheck-20 {ngspice output without in_rest fails} -body {
    ::pecshaper::csacheck::readFigures [readText [file join $cases csacheck-ngspice-short.out]] $restFigures
} -returnCodes error -result {ngspice printed no figure in_rest}

test csacheck-21 {garbled figure in ngspice output fails} -body {
    ::pecshaper::csacheck::readFigures [readText [file join $cases csacheck-ngspice-garbled.out]] $restFigures
} -returnCodes error -result {figure in_rest is not a number: '8.46#301e-01'}

test csacheck-40 {input device current is the load less Rf's current} -body {
    # supply 563.5 uA less the diodes' 14.55 uA and 131.9 uA, less
    # (1.419 - 0.846) V over 4 segments of 5.69 um (4486.7 Ohm) = 289.3 uA
    set values {csa.ibias 14.55e-6 csa.ioff 131.9e-6 csa.rf.l 5.69 csa.rf.segments 4}
    set figures {supply 563.5e-6 out_rest 1.419 in_rest 0.846}
    format %.4g [::pecshaper::csacheck::device $values $figures]
} -result 0.0002893

test csacheck-41 {drawn Rf follows the number of segments} -body {
    set four [::pecshaper::csacheck::feedback {csa.rf.l 5.69 csa.rf.segments 4}]
    set two [::pecshaper::csacheck::feedback {csa.rf.l 5.69 csa.rf.segments 2}]
    list [format %.1f $four] [expr {$two == 2 * $four}]
} -result {4486.7 1}

# ---------------------------------------------------------------------------
# Command entry
# ---------------------------------------------------------------------------

test csacheck-22 {kit nokit fails with a one-line error} -body {
    set status [catch {::pecshaper::csacheck::main {-kit nokit}} message]
    list $status [llength [split $message "\n"]] [string match {kit not installed: nokit*} $message]
} -output "csa check FAIL: kit not installed: nokit (no sky130 models under [file join $::env(PDK_ROOT) nokit])\n" \
  -result {1 1 1}

test csacheck-23 {missing netlist fails} -body {
    ::pecshaper::csacheck::main [list -netlist [file join [temporaryDirectory] none.spice]]
} -returnCodes error -match glob -output {csa check FAIL: netlist not readable:*} -result {netlist not readable:*none.spice}

test csacheck-24 {unknown option fails} -body {
    ::pecshaper::csacheck::main {-charge 1p}
} -returnCodes error -match glob -output {csa check FAIL: unknown option*} -result {unknown option '-charge'*}

# ---------------------------------------------------------------------------
# Simulation of the built netlist
# ---------------------------------------------------------------------------

# Both checks at tt, 27 C and 3.3 V on the netlist that the Makefile builds.
# The 1 pC edge is a listed miss, so the small-signal check is held again
# on its own in csacheck-27 and csacheck-28.
test csacheck-25 {csa netlist passes both checks} -body {
    ::pecshaper::csacheck::main [list -run [file join [temporaryDirectory] csacheck]]
} -cleanup {
    file delete -force [file join [temporaryDirectory] csacheck]
} -match regexp -output {small_tau += [0-9.e+-]+\n.*csa check PASS\n$} -result {}

test csacheck-26 {extracted csa netlist passes both checks} -body {
    ::pecshaper::csacheck::main [list -run [file join [temporaryDirectory] csacheck-extracted] \
        -netlist [file join $::testRoot build extracted csa.spice]]
} -cleanup {
    file delete -force [file join [temporaryDirectory] csacheck-extracted]
} -match regexp -output {small_tau += [0-9.e+-]+\n.*csa check PASS\n$} -result {}

proc smallCheck {run args} {
    set setup [::pecshaper::csacheck::setup -run $run {*}$args]
    set result [::pecshaper::csacheck::smallSignal $setup]
    return [list [dict get $result verdict] [dict get $result reason]]
}

test csacheck-27 {csa netlist meets the tool's small-signal time constant} -body {
    smallCheck [file join [temporaryDirectory] csacheck-small]
} -cleanup {
    file delete -force [file join [temporaryDirectory] csacheck-small]
} -result {pass {}}

test csacheck-28 {extracted csa netlist meets the tool's small-signal time constant} -body {
    smallCheck [file join [temporaryDirectory] csacheck-small-extracted] \
        -netlist [file join $::testRoot build extracted csa.spice]
} -cleanup {
    file delete -force [file join [temporaryDirectory] csacheck-small-extracted]
} -result {pass {}}

test csacheck-29 {a parameter file without the offset sink's size fails} -setup {
    set values [::pecshaper::params::read [file join $::testRoot sizing default.params]]
    set path [makeFile "" no-offset.params]
    ::pecshaper::params::write $path "csa.os.w left out" [dict remove $values csa.os.w]
} -body {
    ::pecshaper::csacheck::setup -params $path
} -returnCodes error -result {parameter csa.os.w missing}

cleanupTests
