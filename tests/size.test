# ---------------------------------------------------------------------------
# size.test   sizing rules, size command and schematic writer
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

proc readFile {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# ---------------------------------------------------------------------------
# Rebuild of the default design
# ---------------------------------------------------------------------------

test size-1 {rebuild reproduces the committed parameters and schematics} -setup {
    set out [makeDirectory rebuild]
} -body {
    lassign [runTool size -peaking 25n -charge 1p -out $out] status output
    set same [list]
    lappend same [expr {[readFile [file join $out default.params]] eq [readFile [file join $::testRoot sizing default.params]]}]
    foreach cell {csa amp} {
        lappend same [expr {[readFile [file join $out $cell.sch]] eq [readFile [file join $::testRoot xschem $cell.sch]]}]
        lappend same [file exists [file join $out netlist $cell.spice]]
    }
    list $status $same
} -cleanup {
    removeDirectory rebuild
} -result {0 {1 1 1 1 1}}

# ---------------------------------------------------------------------------
# Bad input writes nothing
# ---------------------------------------------------------------------------

set badCases {
    2  {-peaking -5n -charge 1p}             {-peaking must be positive: -5n}
    3  {-peaking 25n}                        {missing -charge}
    4  {-charge 1p}                          {missing -peaking}
    5  {-peaking 25x -charge 1p}             {-peaking: not a number: '25x'}
    6  {-peaking 25n -charge 1p -speed 2}    {unknown option '-speed'}
    7  {-peaking 25n -charge 1p -kit nokit}  {kit not installed: nokit*}
    8  {-peaking 25n -charge 2.001p}         {*CSA step over 1.0 V*}
    9  {-peaking 25n -charge 0.0999p}        {*needs a Cf below*}
    10 {-peaking 9.99n -charge 1p}           {-peaking outside 10 ns to 500 ns: 9.99n}
    11 {-peaking 501n -charge 1p}            {-peaking outside 10 ns to 500 ns: 501n}
    12 {-peaking 25n -charge 0}              {-charge must be positive: 0}
    13 {-peaking 25n -charge 1p -cdet -1p}   {-cdet outside 0 to 100 pF: -1p}
    14 {-peaking 25n -charge 1p -cdet}       {option -cdet needs a value}
}
foreach {number arguments message} $badCases {
    test size-$number "bad input $arguments" -setup {
        set out [file join [temporaryDirectory] bad$number]
        file delete -force $out
    } -body {
        lassign [runTool size {*}$arguments -out $out] status output
        list $status [string match "pecshaper: $message" $output] \
            [llength [split $output \n]] [file exists $out]
    } -result {1 1 1 0}
}

test size-15 {largest charge still sizes, Cf rounded up to 2 pF} -body {
    # 31.47 um gives 1.9996 pF, so the side is rounded up
    lassign [::pecshaper::sizing::csa 2e-12 10e-12] values
    dict get $values csa.cf.w
} -result 31.48

test size-16 {smallest charge still sizes} -body {
    lassign [::pecshaper::sizing::csa 0.1e-12 10e-12] values
    expr {[dict get $values csa.cf.w] > 0}
} -result 1

test size-18 {both ends of the peaking range are read as inside it} -body {
    list [::pecshaper::size::peaking 10n] [::pecshaper::size::peaking 500n] \
         [catch {::pecshaper::size::peaking 500.01n}] [catch {::pecshaper::size::peaking 9.99n}]
} -result {1e-8 5.000000000000001e-7 1 1}

test size-17 {unknown command fails in one line} -body {
    lassign [runTool resize] status output
    list $status [string match "pecshaper: unknown command 'resize'*" $output] [llength [split $output \n]]
} -result {1 1 1}

# ---------------------------------------------------------------------------
# Hand calculations
# ---------------------------------------------------------------------------

test size-20 {CSA time constant of the plan's example} -body {
    # (10.7 x 0.3 + 10.7 x 1 + 0.3 x 1) pF2 / (5.1 mS x 1 pF) = 2.786 ns
    format %.3e [::pecshaper::sizing::csa_tau 5.1e-3 10.7e-12 0.3e-12 1e-12]
} -result 2.786e-09

test size-21 {time constant grows with Ct and falls with gm, in both orders} -body {
    set base [::pecshaper::sizing::csa_tau 5e-3 10e-12 0.3e-12 1e-12]
    list [expr {[::pecshaper::sizing::csa_tau 5e-3 11e-12 0.3e-12 1e-12] > $base}] \
         [expr {[::pecshaper::sizing::csa_tau 4e-3 10e-12 0.3e-12 1e-12] > $base}]
} -result {1 1}

test size-22 {MIM side for 1 pF} -body {
    # 2 fF/um2 x (w + 0.15)^2 = 1 pF gives w = 22.21 um
    ::pecshaper::sizing::mim_side 1e-12
} -result 22.21

test size-23 {xhigh_po length for 250 kOhm} -body {
    # heads 2 x 188.2 / (0.634 + 1.41) = 184.1 Ohm,
    # l = (250000 - 184.1) x 0.634 / 2000 + 0.0592 = 79.25 um
    ::pecshaper::sizing::poly_length 250e3
} -result 79.25

test size-24 {SI suffixes} -body {
    set values [list [::pecshaper::size::quantity -x 25n] [::pecshaper::size::quantity -x 1p] \
         [::pecshaper::size::quantity -x 2.5e-8] [::pecshaper::size::quantity -x 1meg]]
    lmap value $values expected {2.5e-8 1e-12 2.5e-8 1e6} {expr {abs($value / $expected - 1) < 1e-12}}
} -result {1 1 1 1}

test size-25 {garbled quantity fails} -body {
    ::pecshaper::size::quantity -charge 1pp
} -returnCodes error -result {-charge: not a number: '1pp'}

# ---------------------------------------------------------------------------
# Second simulation of the drawn passives
# ---------------------------------------------------------------------------

test size-30 {drawn Rf and Cf agree with the kit's models in ngspice} -setup {
    set directory [makeDirectory passives]
    set values [::pecshaper::params::read [file join $::testRoot sizing default.params]]
    set length [dict get $values csa.rf.l]
    set side [dict get $values csa.cf.w]
    set deck [file join $directory passives.sp]
    set channel [open $deck w]
    puts $channel "* drawn passives against the kit models
.lib [::pecshaper::kit::models] tt
V1 a 0 0.1
XR1 a 0 0 sky130_fd_pr__res_xhigh_po_0p69 L=$length mult=1 m=1
V2 b 0 0 ac 1
XC1 b 0 sky130_fd_pr__cap_mim_m3_1 W=$side L=$side MF=1 m=1
.control
op
print 0.1/abs(i(V1))
ac lin 1 1meg 1meg
print abs(imag(i(V2)))/(2*3.14159265358979*1e6)
.endc
.end"
    close $channel
} -body {
    set output [::pecshaper::kit::ngspice $deck]
    regexp {0\.1/abs\(i\(v1\)\) = ([-+0-9.e]+)} $output -> resistance
    regexp {abs\(imag\(i\(v2\)\)\)/\S+ = ([-+0-9.e]+)} $output -> capacitance
    set wantR [::pecshaper::sizing::poly_value $length]
    set wantC [::pecshaper::sizing::mim_value $side $side]
    list [expr {abs($resistance / $wantR - 1) < 0.005}] [expr {abs($capacitance / $wantC - 1) < 0.005}]
} -cleanup {
    removeDirectory passives
} -result {1 1}

# ---------------------------------------------------------------------------
# Choice of the input device
# ---------------------------------------------------------------------------

test size-40 {narrowest width within 2 % of the least time constant} -body {
    ::pecshaper::sizing::narrowest {{3.10 {100 0.5 5}} {3.00 {200 0.5 10}} {3.05 {160 0.5 8}}} 0.02
} -result {160 0.5 8}

test size-41 {the same candidates in the other order} -body {
    ::pecshaper::sizing::narrowest {{3.05 {160 0.5 8}} {3.00 {200 0.5 10}} {3.10 {100 0.5 5}}} 0.02
} -result {160 0.5 8}

test size-42 {a candidate just past 2 % is not taken} -body {
    ::pecshaper::sizing::narrowest {{3.0601 {160 0.5 8}} {3.00 {200 0.5 10}}} 0.02
} -result {200 0.5 10}

test size-43 {a candidate just inside 2 % is taken} -body {
    ::pecshaper::sizing::narrowest {{3.0599 {160 0.5 8}} {3.00 {200 0.5 10}}} 0.02
} -result {160 0.5 8}

test size-44 {no candidates fail} -body {
    ::pecshaper::sizing::narrowest {} 0.02
} -returnCodes error -result {no candidate sizes}

# ---------------------------------------------------------------------------
# A2 output coupling
# ---------------------------------------------------------------------------

test size-50 {Rb with Cb and the sink gate holds four peaking times} -body {
    lassign [::pecshaper::sizing::amp 25e-9] values
    set sink [::pecshaper::sizing::fet_point nfet \
        [list [dict get $values amp.sink.w] [dict get $values amp.sink.l] [dict get $values amp.sink.nf]] \
        [expr {[dict get $values amp.sink.nf] * [dict get $values amp.ibias] / [dict get $values amp.bias.nf]}]]
    set gate [dict get $sink cgg]
    set cb [::pecshaper::sizing::mim_value [dict get $values amp.cb.w] [dict get $values amp.cb.l]]
    set rb [::pecshaper::sizing::poly_value [dict get $values amp.rb.l]]
    list [expr {abs($rb * ($cb + $gate) / 100e-9 - 1) < 0.01}] [expr {abs($cb / $gate / 2.5 - 1) < 0.01}]
} -result {1 1}

test size-51 {a longer peaking time gives a longer Rb} -body {
    lassign [::pecshaper::sizing::amp 25e-9] short
    lassign [::pecshaper::sizing::amp 50e-9] long
    expr {[dict get $long amp.rb.l] > 1.9 * [dict get $short amp.rb.l]}
} -result 1

cleanupTests
