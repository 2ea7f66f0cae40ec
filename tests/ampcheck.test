# ---------------------------------------------------------------------------
# ampcheck.test   loop gain check of the A2 amplifier
# ---------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] setup.tcl]

proc figures {unity margin gain} {
    return [dict create unity_hz $unity margin $margin dc_gain_db $gain]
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

# ---------------------------------------------------------------------------
# Bad input
# ---------------------------------------------------------------------------

test ampcheck-10 {ngspice output without the margin fails} -body {
    set channel [open [file join $::testRoot tests cases ampcheck-short.out] r]
    set text [read $channel]
    close $channel
    ::pecshaper::csacheck::readFigures $text {unity_hz margin dc_gain_db}
} -returnCodes error -result {ngspice printed no figure margin}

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

test ampcheck-20 {amp netlist meets the sizing's unity gain and margin} -setup {
    set directory [makeDirectory ampcheck]
} -body {
    set result [::pecshaper::ampcheck::run [dict create -run $directory]]
    list [dict get $result verdict] [dict get $result reason]
} -cleanup {
    removeDirectory ampcheck
} -result {pass {}}

test ampcheck-21 {extracted amp netlist meets the sizing's unity gain and margin} -setup {
    set directory [makeDirectory ampcheck-extracted]
} -body {
    set result [::pecshaper::ampcheck::run [dict create -run $directory \
        -netlist [file join $::testRoot build extracted amp.spice]]]
    list [dict get $result verdict] [dict get $result reason]
} -cleanup {
    removeDirectory ampcheck-extracted
} -result {pass {}}

cleanupTests
