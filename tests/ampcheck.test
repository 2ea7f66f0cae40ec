# ---------------------------------------------------------------------------
# ampcheck.test   loop gain check of the A2 amplifier
# ---------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] setup.tcl]

proc figures {unity margin gain {loop 12} {supply 160e-6}} {
    return [dict create unity_hz $unity margin $margin dc_gain_db $gain loop_gain $loop supply_a $supply]
}

# ---------------------------------------------------------------------------
# Limits
# ---------------------------------------------------------------------------

test ampcheck-1 {unity gain 14.9 % above the tool passes} -body {
    dict get [::pecshaper::ampcheck::judge [figures 114.9e6 64 64] 100e6] verdict
} -result pass

test ampcheck-2 {unity gain 15.1 % above the tool fails} -body {
    dict get [::pecshaper::ampcheck::judge [figures 115.1e6 64 64] 100e6] reason
} -match glob -result {unity gain at * is +15.1 % from the tool's*}

test ampcheck-3 {unity gain 14.9 % below the tool passes} -body {
    dict get [::pecshaper::ampcheck::judge [figures 85.1e6 64 64] 100e6] verdict
} -result pass

test ampcheck-4 {unity gain 15.1 % below the tool fails} -body {
    dict get [::pecshaper::ampcheck::judge [figures 84.9e6 64 64] 100e6] verdict
} -result fail

test ampcheck-5 {phase margin just below 45 degrees fails} -body {
    dict get [::pecshaper::ampcheck::judge [figures 100e6 44.9 64] 100e6] reason
} -result {phase margin 44.9 degrees is below 45}

test ampcheck-6 {phase margin just above 45 degrees passes} -body {
    dict get [::pecshaper::ampcheck::judge [figures 100e6 45.1 64] 100e6] verdict
} -result pass

test ampcheck-7 {gain just below 60 dB fails} -body {
    dict get [::pecshaper::ampcheck::judge [figures 100e6 64 59.9] 100e6] verdict
} -result fail

test ampcheck-8 {two failures are both named} -body {
    dict get [::pecshaper::ampcheck::judge [figures 50e6 30 64] 100e6] reason
} -match glob -result {unity gain*; phase margin 30.0 degrees*}

test ampcheck-14 {loop gain just below 10 at f0 fails} -body {
    dict get [::pecshaper::ampcheck::judge [figures 100e6 64 64 9.99] 100e6] reason
} -result {loop gain 9.99 at f0 in the shaper is below 10}

test ampcheck-15 {loop gain just above 10 at f0 passes} -body {
    dict get [::pecshaper::ampcheck::judge [figures 100e6 64 64 10.01] 100e6] verdict
} -result pass

test ampcheck-16 {a low loop gain is named beside a low margin and fails on its own} -body {
    list [dict get [::pecshaper::ampcheck::judge [figures 100e6 44 64 7.7] 100e6] reason] \
         [dict get [::pecshaper::ampcheck::judge [figures 100e6 64 64 7.7] 100e6] verdict]
} -result {{phase margin 44.0 degrees is below 45; loop gain 7.70 at f0 in the shaper is below 10} fail}

test ampcheck-26 {supply current just above the 170 uA budget fails} -body {
    dict get [::pecshaper::ampcheck::judge [figures 100e6 64 64 12 170.1e-6] 100e6] reason
} -result {supply current 170.1 uA is above the budget of 170.0 uA}

test ampcheck-27 {supply current just below the 170 uA budget passes} -body {
    dict get [::pecshaper::ampcheck::judge [figures 100e6 64 64 12 169.9e-6] 100e6] verdict
} -result pass

test ampcheck-28 {a high supply current is named after a low gain} -body {
    dict get [::pecshaper::ampcheck::judge [figures 100e6 64 59 12 180e-6] 100e6] reason
} -result {gain 59.0 dB is below 60 dB; supply current 180.0 uA is above the budget of 170.0 uA}

# ---------------------------------------------------------------------------
# Shaper network
# ---------------------------------------------------------------------------

test ampcheck-17 {network takes the drawn R1, R2, C1 and C2 of the parameters} -body {
    # R1 = 4 x (2 x 188.2 / 2.044 + 2000 x 6.6008 / 0.634) = 84027.4 Ohm
    # R2 = 4 x (2 x 188.2 / 2.044 + 2000 x 2.7908 / 0.634) = 35951.7 Ohm
    # C1 = 2 fF x (11.45 + 0.15)^2 + 13.4 fF = 282.52 fF
    # C2 = 2 fF x (9.72 + 0.15)^2 + 15 fF = 209.83 fF
    set values {shaper.vref 1.4 shaper.r1.l 6.66 shaper.r2.l 2.85 shaper.r.segments 4 shaper.c1.w 11.45
                shaper.c1.l 11.45 shaper.c2.w 9.72 shaper.c2.l 9.72 shaper.f0 1.066e7}
    set network [::pecshaper::ampcheck::network $values]
    list [dict get $network vrest] [format %.1f [dict get $network r1]] [format %.1f [dict get $network r2]] \
         [format %.5g [dict get $network c1]] [format %.5g [dict get $network c2]] \
         [dict get $network load] [dict get $network f0]
} -result {1.4 84027.4 35951.7 2.8252e-13 2.0983e-13 1e-12 1.066e7}

test ampcheck-18 {a parameter file without f0 fails} -body {
    ::pecshaper::ampcheck::network {shaper.vref 1.4 shaper.r1.l 6.66 shaper.r2.l 2.85 shaper.r.segments 4 shaper.c1.w 11.45
        shaper.c1.l 11.45 shaper.c2.w 9.72 shaper.c2.l 9.72}
} -returnCodes error -result {parameter shaper.f0 missing}

# ---------------------------------------------------------------------------
# Bad input
# ---------------------------------------------------------------------------

proc caseText {name} {
    set channel [open [file join $::testRoot tests cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

set ampFigures {unity_hz margin dc_gain_db loop_gain}

test ampcheck-10 {ngspice output without the margin fails} -body {
    ::pecshaper::csacheck::readFigures [caseText ampcheck-short.out] $ampFigures
} -returnCodes error -result {ngspice printed no figure margin}

test ampcheck-9 {ngspice output without the loop gain fails} -body {
    ::pecshaper::csacheck::readFigures [caseText ampcheck-noloop.out] $ampFigures
} -returnCodes error -result {ngspice printed no figure loop_gain}

test ampcheck-19 {garbled loop gain fails} -body {
    ::pecshaper::csacheck::readFigures [caseText ampcheck-garbled.out] $ampFigures
} -returnCodes error -result {figure loop_gain is not a number: '7.7x3762e+00'}

test ampcheck-23 {complete ngspice output is read} -body {
    ::pecshaper::csacheck::readFigures [caseText ampcheck-loop.out] $ampFigures
} -result {unity_hz 1.339935e+08 margin 3.791380e+01 dc_gain_db 5.851916e+01 loop_gain 7.733762e+00}

set inputFigures {input_cap supply_a}

test ampcheck-29 {complete input run is read} -body {
    ::pecshaper::csacheck::readFigures [caseText ampcheck-input.out] $inputFigures
} -result {input_cap 5.498261e-15 supply_a 1.632917e-04}

test ampcheck-30 {input run without the supply current fails} -body {
    ::pecshaper::csacheck::readFigures [caseText ampcheck-nosupply.out] $inputFigures
} -returnCodes error -result {ngspice printed no figure supply_a}

test ampcheck-31 {garbled supply current fails} -body {
    ::pecshaper::csacheck::readFigures [caseText ampcheck-garbledsupply.out] $inputFigures
} -returnCodes error -result {figure supply_a is not a number: '1.63z917e-04'}

test ampcheck-11 {missing netlist fails} -body {
    ::pecshaper::ampcheck::run [dict create -netlist [file join [temporaryDirectory] none.spice]]
} -returnCodes error -match glob -result {netlist not readable:*}

test ampcheck-12 {wrong kit fails} -body {
    ::pecshaper::ampcheck::run [dict create -kit nokit]
} -returnCodes error -match glob -result {kit not installed: nokit*}

test ampcheck-13 {unknown option fails} -body {
    ::pecshaper::ampcheck::main {-corners tt}
} -returnCodes error -result {unknown option '-corners'}

# ---------------------------------------------------------------------------
# The built amplifier
# ---------------------------------------------------------------------------

# Reasons of one run on a netlist, split into the loop gain in the shaper
# and the amplifier's own checks
proc ampReasons {name args} {
    set directory [makeDirectory $name]
    try {
        set result [::pecshaper::ampcheck::run [dict create -run $directory {*}$args]]
    } finally {
        removeDirectory $name
    }
    set reasons [split [dict get $result reason] ";"]
    set loop [lsearch -all -inline -glob $reasons "*loop gain*"]
    set own [lsearch -all -inline -not -glob $reasons "*loop gain*"]
    return [list [lmap reason $own {string trim $reason}] [lmap reason $loop {string trim $reason}]]
}

set extracted [file join $::testRoot build extracted amp.spice]

test ampcheck-20 {amp netlist meets the sizing's unity gain, margin, gain and current} -body {
    lindex [ampReasons ampcheck] 0
} -result {}

test ampcheck-21 {extracted amp netlist meets the sizing's unity gain, margin, gain and current} -body {
    lindex [ampReasons ampcheck-extracted -netlist $extracted] 0
} -result {}

# The loop gain at f0 is a listed miss, so it is held apart from the
# amplifier's own checks
test ampcheck-24 {amp netlist keeps a loop gain of 10 at f0 in the shaper} -body {
    lindex [ampReasons ampcheck-loop] 1
} -result {}

test ampcheck-25 {extracted amp netlist keeps a loop gain of 10 at f0 in the shaper} -body {
    lindex [ampReasons ampcheck-loop-extracted -netlist $extracted] 1
} -result {}

cleanupTests
