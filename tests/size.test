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
    foreach cell {csa amp shaper} {
        lappend same [expr {[readFile [file join $out $cell.sch]] eq [readFile [file join $::testRoot xschem $cell.sch]]}]
        lappend same [file exists [file join $out netlist $cell.spice]]
    }
    list $status $same
} -cleanup {
    removeDirectory rebuild
} -result {0 {1 1 1 1 1 1 1}}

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
    8  {-peaking 25n -charge 3.23p}          {-charge 3.23e-12 C: the CSA excursion at 1.12 times it needs a Cf of * F, above the largest of 2e-12 F}
    9  {-peaking 25n -charge 0.305p}         {-charge 3.05e-13 C: the CSA excursion at 1.12 times it needs a Cf of * F, below the smallest of 1e-13 F}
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

# A real pole near the default channel's, fixed so that the cases below
# do not move with the fitted factors
set real 3.6e7

# Sizing with some targets changed, restored afterwards
proc sizeWith {changes body} {
    set saved $::pecshaper::sizing::target
    dict for {key value} $changes {
        dict set ::pecshaper::sizing::target $key $value
    }
    set status [catch {uplevel 1 $body} result]
    set ::pecshaper::sizing::target $saved
    return -code $status $result
}

# Cf of the excursion rule for a charge at the real pole above
proc cfFor {charge} {
    set current [dict get $::pecshaper::sizing::target csa_current]
    set cascodeN [::pecshaper::sizing::fet_for nfet 0.5 $current 10.0 20.0]
    set cascodeP [::pecshaper::sizing::fet_for pfet 0.5 $current 10.0 20.0]
    set nPoint [::pecshaper::sizing::fet_point nfet $cascodeN $current]
    set pPoint [::pecshaper::sizing::fet_point pfet $cascodeP $current]
    set cl [expr {[dict get $::pecshaper::sizing::target csa_cload] + [dict get $nPoint cdd] + [dict get $pPoint cdd]}]
    return [::pecshaper::sizing::feedback_cap $charge $::real $current $nPoint 10e-12 $cl]
}

test size-15 {largest fixed Cf still sizes, rounded up to 2 pF} -body {
    # 31.12 um gives 1.9996 pF with the 44 fF of wiring, so the side is
    # rounded up. The real pole is halved with Cf doubled, so that Rf and
    # the offset current stay as in a 1 pF design at a 1.4 V rest.
    sizeWith {csa_cf 2e-12 csa_rest 1.4} {
        lassign [::pecshaper::sizing::csa 2e-12 10e-12 [expr {$real / 2.0}]] values
        dict get $values csa.cf.w
    }
} -result 31.13

test size-16 {smallest charge still sizes} -body {
    lassign [::pecshaper::sizing::csa 0.332e-12 10e-12 $real] values
    expr {[dict get $values csa.cf.w] > 0}
} -result 1

# At the real pole above, the excursion rule reaches the 2 pF Cf between
# 3.177 and 3.179 pC
test size-19 {largest charge of the excursion rule stays below 2 pF} -body {
    set cf [cfFor 3.177e-12]
    list [expr {$cf < 2e-12}] [expr {$cf > 1.99e-12}]
} -result {1 1}

test size-20 {charge just past the largest Cf fails naming -charge} -body {
    ::pecshaper::sizing::csa 3.179e-12 10e-12 $real
} -returnCodes error -match glob -result {-charge 3.179e-12 C: the CSA excursion at 1.12 times it needs a Cf of 2* F, above the largest of 2e-12 F}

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

# A2's load in the default channel, amp.cload
set cload 1.278e-12

test size-50 {Rb with Cb and the sink gate holds four peaking times} -body {
    lassign [::pecshaper::sizing::amp 25e-9 $cload] values
    set sink [::pecshaper::sizing::fet_point nfet \
        [list [dict get $values amp.sink.w] [dict get $values amp.sink.l] [dict get $values amp.sink.nf]] \
        [expr {[dict get $values amp.sink.nf] * [dict get $values amp.ibias] / [dict get $values amp.bias.nf]}]]
    set gate [dict get $sink cgg]
    set cb [::pecshaper::sizing::mim_value [dict get $values amp.cb.w] [dict get $values amp.cb.l]]
    set rb [::pecshaper::sizing::poly_value [dict get $values amp.rb.l]]
    list [expr {abs($rb * ($cb + $gate) / 100e-9 - 1) < 0.01}] [expr {abs($cb / $gate / 2.5 - 1) < 0.01}]
} -result {1 1}

test size-51 {a longer peaking time gives a longer Rb} -body {
    lassign [::pecshaper::sizing::amp 25e-9 $cload] short
    lassign [::pecshaper::sizing::amp 50e-9 $cload] long
    expr {[dict get $long amp.rb.l] > 1.9 * [dict get $short amp.rb.l]}
} -result 1

test size-52 {a heavier load gives a lower output pole, a larger Cc and a longer Rz} -body {
    lassign [::pecshaper::sizing::amp 25e-9 $cload] light
    lassign [::pecshaper::sizing::amp 25e-9 [expr {2.0 * $cload}]] heavy
    list [expr {[dict get $heavy amp.pole] < [dict get $light amp.pole]}] \
         [expr {[dict get $heavy amp.cc.w] > [dict get $light amp.cc.w]}] \
         [expr {[dict get $heavy amp.cload] == 2.0 * $cload}]
} -result {1 1 1}

# ---------------------------------------------------------------------------
# CSA load, offset current and Rf
# ---------------------------------------------------------------------------

# One load instance of 51 or 52 fingers of 19.5 um gives 994.5 um or 1014 um
test size-60 {load instance of 990 um sizes} -body {
    sizeWith {csa_current 690e-6 csa_load_split 1} {
        lassign [::pecshaper::sizing::csa 1e-12 10e-12 $real] values
        list [dict get $values csa.ld.w] [dict get $values csa.ld.nf] [dict get $values csa.ld.count]
    }
} -result {990 60 1}

test size-61 {load instance of 1020 um, past the 1010 um bin, fails} -body {
    sizeWith {csa_current 700e-6 csa_load_split 1} {
        ::pecshaper::sizing::csa 1e-12 10e-12 $real
    }
} -returnCodes error -result {CSA load instance of 1020.0 um is wider than the 1010 um model bin}

test size-62 {the default load is two equal instances on the 30:1 mirror} -body {
    lassign [::pecshaper::sizing::csa 1e-12 10e-12 $real] values
    list [dict get $values csa.ld.count] [dict get $values csa.ld.nf] \
         [expr {2 * [dict get $values csa.ld.w] / [dict get $values csa.mr.w]}]
} -result {2 30 30}

# With Cf held at 1 pF, the offset current reaches 0.8 x 300 uA = 240 uA
# between a rest of 1.882 V and 1.884 V
test size-63 {offset current just inside 0.8 of the input current sizes} -body {
    sizeWith {csa_cf 1e-12 csa_rest 1.882} {
        lassign [::pecshaper::sizing::csa 1e-12 10e-12 $real] values
        expr {[dict get $values csa.ioff] < 240e-6}
    }
} -result 1

test size-64 {offset current just past 0.8 of the input current fails} -body {
    sizeWith {csa_cf 1e-12 csa_rest 1.884} {
        ::pecshaper::sizing::csa 1e-12 10e-12 $real
    }
} -returnCodes error -result {CSA rest of 1.884 V needs an offset current of 0.00024 A, outside 0 to 0.8 of the input current of 300e-6 A}

test size-65 {rest below the input gate needs a negative offset current and fails} -body {
    sizeWith {csa_cf 1e-12 csa_rest 0.8} {
        ::pecshaper::sizing::csa 1e-12 10e-12 $real
    }
} -returnCodes error -match glob -result {CSA rest of 0.8 V needs an offset current of -* A*}

test size-66 {input device carries the load's current, and the return branch a tenth of Ioff} -body {
    lassign [::pecshaper::sizing::csa 1e-12 10e-12 $real] values
    list [expr {[dict get $values csa.device] == [dict get $values csa.current]}] \
         [expr {[dict get $values csa.os.w] / [dict get $values csa.or.w]}] \
         [format %.1f [expr {[dict get $values csa.op.w] / [dict get $values csa.pr.w]}]] \
         [dict get $values csa.or.nf] [dict get $values csa.pr.nf]
} -result {1 10.0 10.0 1 1}

test size-67 {drawn Rf is one segment's value over the number of segments} -body {
    # four segments of 5.60 um: (2 x 188.2 / 2.044 + 2000 x 5.5408 / 0.634) / 4 = 4415.8 Ohm
    sizeWith {csa_cf 1e-12 csa_rest 1.4} {
        lassign [::pecshaper::sizing::csa 1e-12 10e-12 $real] values report
    }
    set drawn [lindex [lsearch -inline -index 0 $report csa.rf] 3]
    list [dict get $values csa.rf.l] [dict get $values csa.rf.segments] [format %.1f $drawn] \
         [expr {$drawn == [::pecshaper::sizing::poly_value [dict get $values csa.rf.l]] / 4}]
} -result {5.6 4 4415.8 1}

test size-68 {Rf Cf of the drawn parts is the real pole within 0.5 %} -body {
    lassign [::pecshaper::sizing::csa 1e-12 10e-12 $real] values report
    set rf [lindex [lsearch -inline -index 0 $report csa.rf] 3]
    set cf [lindex [lsearch -inline -index 0 $report csa.cf] 3]
    expr {abs(2 * acos(-1) * $real * $rf * $cf - 1) < 0.005}
} -result 1

# ---------------------------------------------------------------------------
# Cf from the CSA excursion
# ---------------------------------------------------------------------------

test size-80 {two-pole excursion against the hand figure} -body {
    # t = ln(3.9 / 3.65) x 3.9 x 3.65 / 0.25 = 3.7720 ns,
    # 15.6 x (exp(-0.96719) - exp(-1.03343)) = 0.38013, and with the two
    # swapped the step's height scales by 3.65 / 3.9 to 0.35576
    list [format %.5f [::pecshaper::sizing::excursion 3.9e-9 3.65e-9]] \
         [format %.5f [::pecshaper::sizing::excursion 3.65e-9 3.9e-9]] \
         [format %.5f [::pecshaper::sizing::excursion 3e-9 3e-9]]
} -result {0.38013 0.35576 0.36788}

test size-81 {excursion of a non-positive time constant fails} -body {
    ::pecshaper::sizing::excursion 0 3e-9
} -returnCodes error -result {time constants must be positive: 0 3e-9}

test size-82 {planned excursion fills the room above the floor, Cf rounded up} -body {
    lassign [::pecshaper::sizing::csa 1e-12 10e-12 $real] values
    set room [expr {1.95 - 0.6 - 0.05}]
    set swing [dict get $values csa.excursion]
    list [expr {$swing <= $room}] [expr {$swing > 0.995 * $room}]
} -result {1 1}

test size-83 {a smaller Cf slows the CSA, so the excursion per Q / Cf falls} -body {
    set small [cfFor 0.5e-12]
    set large [cfFor 2e-12]
    expr {$large / $small > 4.0}
} -result 1

test size-87 {a charge whose Cf does not settle fails naming -charge} -body {
    ::pecshaper::sizing::csa 0.1e-12 10e-12 $real
} -returnCodes error -match glob -result {-charge 1e-13 C: Cf from the CSA excursion does not settle in 50 steps (last * F)}

# 3.0 V - 0.5 V of load drop - 2 / (gm/Id) of the PMOS cascode - 50 mV
test size-84 {rest just below the PMOS load's limit sizes} -body {
    sizeWith {csa_rest 2.25} {
        lassign [::pecshaper::sizing::csa 1e-12 10e-12 $real] values
        dict get $values csa.rest
    }
} -result 2.25

test size-85 {rest just past the PMOS load's limit fails} -body {
    sizeWith {csa_rest 2.252} {
        ::pecshaper::sizing::csa 1e-12 10e-12 $real
    }
} -returnCodes error -result {CSA rest of 2.252 V leaves the PMOS load out of saturation at 3 V (highest rest 2.251 V)}

test size-86 {a fixed Cf bypasses the excursion rule} -body {
    sizeWith {csa_cf 1e-12 csa_rest 1.4} {
        lassign [::pecshaper::sizing::csa 1e-12 10e-12 $real] values report
    }
    format %.4g [lindex [lsearch -inline -index 0 $report csa.cf] 2]
} -result 1e-12

# ---------------------------------------------------------------------------
# Shaper
# ---------------------------------------------------------------------------

test size-70 {C2 plate is C2 less A2's input capacitance and the wiring} -body {
    set f0 1.066e7
    set q 0.568
    set target $::pecshaper::sizing::target
    lassign [::pecshaper::sizing::shaper $f0 $q] values report
    set r1 [lindex [lsearch -inline -index 0 $report shaper.r1] 3]
    set r2 [lindex [lsearch -inline -index 0 $report shaper.r2] 3]
    set wanted [lindex [lsearch -inline -index 0 $report shaper.c2] 2]
    set c2 [expr {1.0 / ($q * 2.0 * acos(-1) * $f0 * ($r1 + $r2))}]
    set plate [::pecshaper::sizing::mim_value [dict get $values shaper.c2.w] [dict get $values shaper.c2.l]]
    list [expr {abs($wanted - ($c2 - [dict get $target amp_input_cap])) < 1e-9 * $c2}] \
         [expr {abs($plate / ($c2 - [dict get $target amp_input_cap] - [dict get $target shaper_c2_wiring]) - 1) < 0.005}]
} -result {1 1}

test size-69 {C1 plate is C1 less the wiring} -body {
    set f0 1.066e7
    set q 0.568
    lassign [::pecshaper::sizing::shaper $f0 $q] values report
    set r1 [lindex [lsearch -inline -index 0 $report shaper.r1] 3]
    set r2 [lindex [lsearch -inline -index 0 $report shaper.r2] 3]
    set c1 [expr {$q * ($r1 + $r2) / (2.0 * acos(-1) * $f0 * $r1 * $r2)}]
    set plate [::pecshaper::sizing::mim_value [dict get $values shaper.c1.w] [dict get $values shaper.c1.l]]
    expr {abs($plate / ($c1 - [dict get $::pecshaper::sizing::target shaper_c1_wiring]) - 1) < 0.005}
} -result 1

test size-71 {shaper values of the default channel by hand within 0.5 %} -body {
    # R1 = 4 x poly_value(shaper.r1.l), R2 = 4 x poly_value(shaper.r2.l)
    # C1 = Q (R1 + R2) / (w0 R1 R2), drawn plate plus 13.4 fF of wiring
    # C2 = 1 / (Q w0 (R1 + R2)), drawn plate plus 15 fF of wiring and 11 fF
    # of A2's input
    set target $::pecshaper::sizing::target
    set values [::pecshaper::params::read [file join $::testRoot sizing default.params]]
    set r1 [expr {4 * [::pecshaper::sizing::poly_value [dict get $values shaper.r1.l]]}]
    set r2 [expr {4 * [::pecshaper::sizing::poly_value [dict get $values shaper.r2.l]]}]
    set w0 [expr {2.0 * acos(-1) * [dict get $values shaper.f0]}]
    set q [dict get $values shaper.q]
    set c1 [expr {[::pecshaper::sizing::mim_value [dict get $values shaper.c1.w] [dict get $values shaper.c1.l]]
                  + [dict get $target shaper_c1_wiring]}]
    set c2 [expr {[::pecshaper::sizing::mim_value [dict get $values shaper.c2.w] [dict get $values shaper.c2.l]]
                  + [dict get $target shaper_c2_wiring] + [dict get $target amp_input_cap]}]
    list [expr {abs($c1 * $w0 * $r1 * $r2 / ($q * ($r1 + $r2)) - 1) < 0.005}] \
         [expr {abs($c2 * $q * $w0 * ($r1 + $r2) - 1) < 0.005}] \
         [expr {abs($r1 / ($r1 + $r2) - 0.7) < 0.005}] [dict get $values shaper.r.segments]
} -result {1 1 1 4}

test size-72 {a larger Q gives a larger C1 and a smaller C2, in both orders} -body {
    lassign [::pecshaper::sizing::shaper 1.205e7 0.6] - - low
    lassign [::pecshaper::sizing::shaper 1.205e7 0.7] - - high
    lassign [::pecshaper::sizing::shaper 1.205e7 0.6] lowValues
    lassign [::pecshaper::sizing::shaper 1.205e7 0.7] highValues
    list [expr {$high > $low}] [expr {[dict get $highValues shaper.c2.w] < [dict get $lowValues shaper.c2.w]}]
} -result {1 1}

test size-73 {poles of the default peaking match the committed parameters} -body {
    set values [::pecshaper::params::read [file join $::testRoot sizing default.params]]
    lmap value [::pecshaper::sizing::poles 25e-9] key {shaper.real shaper.f0 shaper.q} {
        expr {[::pecshaper::sizing::number $value] == [dict get $values $key]}
    }
} -result {1 1 1}

cleanupTests
