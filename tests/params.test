# ---------------------------------------------------------------------------
# params.test   parameter file reader and writer
# ---------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] setup.tcl]

test params-1 {round trip keeps keys and values} -setup {
    set path [makeFile "" round.params]
} -body {
    ::pecshaper::params::write $path "test file" [dict create csa.in.w 400 csa.in.l 0.5]
    ::pecshaper::params::read $path
} -result {csa.in.w 400 csa.in.l 0.5}

test params-2 {missing file fails} -body {
    ::pecshaper::params::read [file join [temporaryDirectory] none.params]
} -returnCodes error -match glob -result {parameter file not readable*}

test params-3 {garbled line fails} -setup {
    set path [makeFile "csa.in.w 400\ncsa.in.l 0.5 extra\n" garbled.params]
} -body {
    ::pecshaper::params::read $path
} -returnCodes error -match glob -result {*:2: expected 'key value'*}

test params-4 {value that is not a number fails} -setup {
    set path [makeFile "csa.in.w four\n" word.params]
} -body {
    ::pecshaper::params::read $path
} -returnCodes error -match glob -result {*csa.in.w is not a number*}

test params-5 {repeated key fails} -setup {
    set path [makeFile "csa.in.w 400\ncsa.in.w 300\n" twice.params]
} -body {
    ::pecshaper::params::read $path
} -returnCodes error -match glob -result {*given twice*}

test params-6 {empty file fails} -setup {
    set path [makeFile "# nothing\n" empty.params]
} -body {
    ::pecshaper::params::read $path
} -returnCodes error -match glob -result {*holds no values*}

test params-7 {missing key fails} -body {
    ::pecshaper::params::get [dict create csa.in.w 400] csa.in.l
} -returnCodes error -result {parameter csa.in.l missing}

cleanupTests
