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

test csacheck-19 {rest levels are read from ngspice output} -body {
    ::pecshaper::csacheck::readFigures [readText [file join $cases csacheck-ngspice.out]] {out_rest in_rest}
} -result {out_rest 1.917216e+00 in_rest 8.561309e-01}

test csacheck-20 {ngspice output without in_rest fails} -body {
    ::pecshaper::csacheck::readFigures [readText [file join $cases csacheck-ngspice-short.out]] {out_rest in_rest}
} -returnCodes error -result {ngspice printed no figure in_rest}

test csacheck-21 {garbled figure in ngspice output fails} -body {
    ::pecshaper::csacheck::readFigures [readText [file join $cases csacheck-ngspice-garbled.out]] {out_rest in_rest}
} -returnCodes error -result {figure in_rest is not a number: '8.56#309e-01'}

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

cleanupTests
