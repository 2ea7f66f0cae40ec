# ---------------------------------------------------------------------------
# amplitudecheck.test   amplitude per CSA step against its ngspice twin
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

proc within {expected actual tolerance} {
    expr {abs($actual - $expected) <= $tolerance}
}

# The command in its own tclsh with the given PATH, as {exit output}
proc runWithPath {path folder} {
    set saved $::env(PATH)
    set ::env(PATH) $path
    set status [catch {exec [info nameofexecutable] [file join $::testRoot pecshaper] \
        check-amplitude -run $folder 2>@1} output options]
    set ::env(PATH) $saved
    set exit 0
    if {$status && [lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} {
        set exit [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output "" output
    }
    return [list $exit $output]
}

proc verdictAt {closed ngspice} {
    dict get [::pecshaper::amplitudecheck::compare $closed $ngspice 0.005] verdict
}

# Figures of a check report, the last line its verdict
proc parseCheck {text} {
    set figures [dict create]
    foreach line [split [string trim $text] "\n"] {
        if {[regexp {^(\S+)\s+=\s+(.*)$} $line -> name value]} {
            dict set figures $name $value
        } elseif {[regexp {^amplitude check (PASS|FAIL)} $line -> verdict]} {
            dict set figures verdict $verdict
        } else {
            error "unparsed line '$line'"
        }
    }
    return $figures
}

# ---------------------------------------------------------------------------
# Comparison
# ---------------------------------------------------------------------------

test amplitudecheck-1 {0.51 % above the closed form fails, 0.49 % passes} -body {
    list [verdictAt 0.1 0.100510] [verdictAt 0.1 0.100490]
} -result {fail pass}

test amplitudecheck-2 {0.51 % below the closed form fails, 0.49 % passes} -body {
    list [verdictAt 0.1 0.099490] [verdictAt 0.1 0.099510]
} -result {fail pass}

test amplitudecheck-3 {half the closed form and twice it fail} -body {
    list [verdictAt 0.3262 0.1631] [verdictAt 0.1631 0.3262]
} -result {fail fail}

test amplitudecheck-4 {a failing amplitude names both figures, the difference and the limit} -body {
    dict get [::pecshaper::amplitudecheck::compare 0.1 0.101 0.005] reason
} -result {ngspice amplitude 0.10100 differs from the closed form 0.10000 by +1.000 % (limit 0.5 %)}

test amplitudecheck-5 {a closed form of zero fails} -body {
    ::pecshaper::amplitudecheck::compare 0.0 0.1 0.005
} -returnCodes error -result {closed-form amplitude is not positive: 0.0}

# ---------------------------------------------------------------------------
# Sections and deck
# ---------------------------------------------------------------------------

# The note's poles: p0 = 1.263, w0 = hypot(1.149, 0.786) = 1.39212 and
# Q = 1.39212 / 2.298 = 0.60580 per alpha; 2 ns is 0.12 alpha at 25 ns.
test amplitudecheck-6 {sections of the analytic poles in units of alpha} -body {
    set sections [::pecshaper::amplitudecheck::sections 25e-9 {1 1 1} {2e-9 1e-9}]
    list [within 1.263 [dict get $sections p0] 1e-9] [within 1.39212 [dict get $sections w0] 1e-5] \
         [within 0.60580 [dict get $sections q] 1e-5] \
         [lmap value [dict get $sections extra] {format %.4f $value}]
} -result {1 1 1 {0.1200 0.0600}}

test amplitudecheck-7 {the deck chains one section for each extra pole from pair to out} -body {
    set sections [dict create p0 1.263 w0 1.39212 q 0.6058 extra {0.12 0.06}]
    set lines [split [::pecshaper::amplitudecheck::deck 25e-9 $sections bench.sp] "\n"]
    list [lsearch -all -inline -regexp $lines {^a}] [llength [lsearch -all -regexp $lines {den_coeff = \[0\.(12|06) 1\]}]] \
         [llength [lsearch -all -regexp $lines {^vextra}]]
} -result {{{aextra1 pair extra1 extra1} {aextra2 extra1 out extra2}} 2 0}

test amplitudecheck-8 {without extra poles the deck joins pair to out} -body {
    set sections [dict create p0 1.263 w0 1.39212 q 0.6058 extra {}]
    set lines [split [::pecshaper::amplitudecheck::deck 25e-9 $sections bench.sp] "\n"]
    list [lsearch -all -inline -regexp $lines {^(a|v)}]
} -result {{{vextra pair out dc 0}}}

# ---------------------------------------------------------------------------
# Reading ngspice output
# ---------------------------------------------------------------------------

test amplitudecheck-9 {figures are read from ngspice output} -body {
    ::pecshaper::amplitudecheck::readOutput [readText [file join $cases amplitudecheck-ngspice.out]]
} -result {peaking 2.500000e-08 p0 1.263000e+00 w0 1.392120e+00 q 6.057962e-01 peak_value 3.262929e-01}

test amplitudecheck-10 {missing, garbled or repeated peak fails} -body {
    lmap name {missing garbled twice} {
        catch {::pecshaper::amplitudecheck::readOutput [readText [file join $cases amplitudecheck-$name.out]]} message
        set message
    }
} -result {{ngspice printed no figure peak_value} {figure peak_value is not a number: '3.26.2929e-01'} {ngspice printed figure peak_value more than once}}

test amplitudecheck-11 {a bench run with another Q than asked fails} -body {
    set figures [::pecshaper::amplitudecheck::readOutput [readText [file join $cases amplitudecheck-ngspice.out]]]
    ::pecshaper::amplitudecheck::checkEcho $figures 25e-9 [dict create p0 1.263 w0 1.39212 q 0.6158]
} -returnCodes error -result {ngspice ran with q 6.057962e-01, not the 0.6158 asked for}

# ---------------------------------------------------------------------------
# Command entry
# ---------------------------------------------------------------------------

set badCases {
    12 {-kit nokit}                {unknown option '-kit'}
    13 {-factors 1,1}              {-factors is not a list of three factors: '1,1'}
    14 {-factors 1,0,1}            {-factors: each factor must be a positive number: '0'}
    15 {-factors 1,1,0.8}          {-factors: q_factor 0.8 leaves no complex pair (Q at or below 0.5)}
    16 {-extra 2n,,1n}             {-extra is not a list of time constants: '2n,,1n'}
    17 {-extra 30n}                {-extra: time constant above the peaking time: '30n'}
    18 {-peaking 5n}               {-peaking outside 10 ns to 500 ns: 5n}
    19 {-run}                      {option -run needs a value}
}
foreach {number arguments message} $badCases {
    test amplitudecheck-$number "bad input $arguments fails with one line" -body {
        list [catch {::pecshaper::amplitudecheck::main $arguments} result] $result
    } -output "amplitude check FAIL: $message\n" -result [list 1 $message]
}

test amplitudecheck-20 {missing bench file fails} -setup {
    set saved $::pecshaper::amplitudecheck::bench
    set ::pecshaper::amplitudecheck::bench [file join $cases amplitudecheck-none.sp]
} -body {
    ::pecshaper::amplitudecheck::main [list -run [file join [temporaryDirectory] amplitudecheck-nobench]]
} -cleanup {
    set ::pecshaper::amplitudecheck::bench $saved
    file delete -force [file join [temporaryDirectory] amplitudecheck-nobench]
} -returnCodes error -match glob -output {amplitude check FAIL: bench not readable:*} \
  -result {bench not readable: *amplitudecheck-none.sp}

test amplitudecheck-21 {PATH without ngspice fails} -setup {
    set empty [file join [temporaryDirectory] amplitudecheck-nopath]
    file mkdir $empty
} -body {
    runWithPath $empty [file join [temporaryDirectory] amplitudecheck-nongspice]
} -cleanup {
    file delete -force $empty [file join [temporaryDirectory] amplitudecheck-nongspice]
} -result {1 {amplitude check FAIL: ngspice not found on PATH
pecshaper: ngspice not found on PATH}}

test amplitudecheck-22 {ngspice stub that prints no figures fails} -body {
    runWithPath [file join $cases analyticcheck-stub] [file join [temporaryDirectory] amplitudecheck-stub]
} -cleanup {
    file delete -force [file join [temporaryDirectory] amplitudecheck-stub]
} -result {1 {amplitude check FAIL: ngspice printed no figure peaking
pecshaper: ngspice printed no figure peaking}}

# ---------------------------------------------------------------------------
# Simulation of the step response
# ---------------------------------------------------------------------------

test amplitudecheck-23 {ngspice step response of the analytic poles matches the closed form and 0.4118 / 1.263} -body {
    set folder [file join [temporaryDirectory] amplitudecheck-analytic]
    set status [catch {exec [info nameofexecutable] [file join $::testRoot pecshaper] \
        check-amplitude -run $folder 2>@1} output]
    set figures [parseCheck $output]
    set ngspice [dict get $figures ngspice_amplitude_per_step]
    list $status [dict get $figures verdict] [within 0.32625 [dict get $figures closed_amplitude_per_step] 0.00001] \
         [within [expr {0.4118 / 1.263}] $ngspice [expr {0.005 * 0.4118 / 1.263}]]
} -cleanup {
    file delete -force [file join [temporaryDirectory] amplitudecheck-analytic]
} -result {0 PASS 1 1}

test amplitudecheck-24 {ngspice step response at the built chain's factors with 3.65 ns and 1 ns matches the closed form} -body {
    set folder [file join [temporaryDirectory] amplitudecheck-built]
    set status [catch {exec [info nameofexecutable] [file join $::testRoot pecshaper] \
        check-amplitude -extra 3.65n,1n -factors 3.3795,0.8239,0.9174 -run $folder 2>@1} output]
    set figures [parseCheck $output]
    list $status [dict get $figures verdict] [dict get $figures extra_ns] \
         [expr {abs([dict get $figures difference_percent]) <= 0.5}] \
         [within 0.0977 [dict get $figures ngspice_amplitude_per_step] 0.0005]
} -cleanup {
    file delete -force [file join [temporaryDirectory] amplitudecheck-built]
} -result {0 PASS 3.650,1.000 1 1}

cleanupTests
