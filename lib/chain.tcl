# ---------------------------------------------------------------------------
# chain.tcl   chain model of the CSA and the shaper candidates
# ---------------------------------------------------------------------------

namespace eval ::pecshaper::chain {

    # Corners of the specification. The passives' factors are those of the
    # kit's corner files (xhigh_po sheet 2000 +-300 Ohm, MIM +11.5 and -11 %).
    # shift is the CSA input's level against the tt tables, for the
    # operating point's start (runs 3b and Cf from the excursion)
    variable corners {
        tt {process tt vdd 3.3 temp 27  res typical cap typical rscale 1.0  cscale 1.0   shift 0.0}
        ss {process ss vdd 3.0 temp 85  res high    cap high    rscale 1.15 cscale 1.115 shift -0.03}
        ff {process ff vdd 3.6 temp -40 res low     cap low     rscale 0.85 cscale 0.89  shift 0.04}
        sc {process ss vdd 3.0 temp -40 res high    cap high    rscale 1.15 cscale 1.115 shift 0.13}
        fh {process ff vdd 3.0 temp 85  res low     cap low     rscale 0.85 cscale 0.89  shift -0.07}
    }

    # Bias currents against tt, as the Vgs over R reference gives them in
    # ngspice (bench/reference_corners.sp, and the chain bench at the
    # crossings sc, ss at 3.0 V and -40 C, and fh, ff at 3.0 V and 85 C),
    # and as a Vgs over a resistor trimmed to hold R C would give them
    # (hand figure from the same runs, the crossings at 3.6 V from the
    # reference bench with the resistor at R_nom / C). trimmed_vgs and
    # constant_gm are the CSA's and A2's laws of the rebuilt chain, from
    # make bias-laws (doc/bias/laws.txt).
    variable biasLaws {
        reference   {tt 1.0 ss 0.816  ff 1.258  sc 0.967  fh 1.060}
        trimmed     {tt 1.0 ss 1.046  ff 0.952  sc 1.259  fh 0.778}
        trimmed_vgs {tt 1.0 ss 1.0916 ff 0.9191 sc 1.2800 fh 0.7630}
        constant_gm {tt 1.0 ss 1.3581 ff 0.6816 sc 0.8886 fh 1.0369}
    }
    # the laws of the CSA and of A2 in use
    variable bias {csa reference amp reference}

    # Currents of the study and the A2 load besides the network
    variable study {
        csa_current      300e-6
        amp_current      170e-6
    }
    variable outputLoad 1e-12

    # Baseline holder as a transconductor into the hold plates at the CSA
    # offset sink's gate; it holds the output (candidate 3) or the CSA
    # output (the others) at the rest
    variable holder {gm 14e-9 cap 7.27e-12}

    variable amplitudes {0.1 0.15 0.2 0.3 0.4 0.5 0.7 0.85 1.0}
    variable threshold  0.05
    variable small      0.01
    variable start      5e-9
    variable centroid   5.75e-9
    variable window     400e-9

    # Filtered references: a source resistance, then an RC low-pass
    variable reference {source 100e3 filter 100e3 cap 10e-12 buffer 100 bufferCurrent 40e-6}

    # Swing plan at the slow and cold crossing
    variable swing {vdd 3.0 overdrive 1.12 floor 0.6 rail 0.4}

    variable candidates {1 2 3 4}

    # Latest small-signal peak of the fit at tt, in ns
    variable latest 26.5

    # Candidate 3: Sallen-Key resistors and the CSA rest level
    variable sallenKey 60e3
    # Factors at which the cells of candidate 3 are sized before the fit
    variable cellFactors {3.0 0.8 0.9}

    # R1 against R1 + R2: the feed-through falls as R1 grows
    variable inputShare 0.7

    # Largest offset current against the CSA current in the fit
    variable offsetShare 0.5
    variable csaRest   1.95

    # Cf held by -cf; empty takes the sizing's rule from the CSA excursion
    variable feedback  {}

    # With -margin, the fit takes the largest full scale among points within
    # this many ns of the least ToT error
    variable margin    {}
}

# ---------------------------------------------------------------------------
# Polynomials, lowest power first
# ---------------------------------------------------------------------------

proc ::pecshaper::chain::polyAdd {a b} {
    set result [list]
    for {set i 0} {$i < max([llength $a], [llength $b])} {incr i} {
        set x [expr {$i < [llength $a] ? [lindex $a $i] : 0.0}]
        set y [expr {$i < [llength $b] ? [lindex $b $i] : 0.0}]
        lappend result [expr {$x + $y}]
    }
    return $result
}

proc ::pecshaper::chain::polyMul {a b} {
    set result [lrepeat [expr {[llength $a] + [llength $b] - 1}] 0.0]
    set i 0
    foreach x $a {
        set j 0
        foreach y $b {
            lset result [expr {$i + $j}] [expr {[lindex $result [expr {$i + $j}]] + $x * $y}]
            incr j
        }
        incr i
    }
    return $result
}

proc ::pecshaper::chain::polyScale {a factor} {
    return [lmap x $a {expr {$x * $factor}}]
}

# Monic polynomial of a real pole and a complex pair
proc ::pecshaper::chain::target {real f0 q} {
    set w0 [expr {2.0 * acos(-1) * $f0}]
    set p  [expr {2.0 * acos(-1) * $real}]
    return [polyMul [list $p 1.0] [list [expr {$w0 * $w0}] [expr {$w0 / $q}] 1.0]]
}

# ---------------------------------------------------------------------------
# Newton solve in log space
# ---------------------------------------------------------------------------

proc ::pecshaper::chain::linear {matrix vector} {
    set n [llength $vector]
    for {set k 0} {$k < $n} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            if {abs([lindex $matrix $i $k]) > abs([lindex $matrix $pivot $k])} {
                set pivot $i
            }
        }
        if {abs([lindex $matrix $pivot $k]) < 1e-300} {
            error "singular matrix in the network solve"
        }
        if {$pivot != $k} {
            set row [lindex $matrix $k]
            lset matrix $k [lindex $matrix $pivot]
            lset matrix $pivot $row
            set value [lindex $vector $k]
            lset vector $k [lindex $vector $pivot]
            lset vector $pivot $value
        }
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            set factor [expr {[lindex $matrix $i $k] / [lindex $matrix $k $k]}]
            for {set j $k} {$j < $n} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] - $factor * [lindex $matrix $k $j]}]
            }
            lset vector $i [expr {[lindex $vector $i] - $factor * [lindex $vector $k]}]
        }
    }
    set result [lrepeat $n 0.0]
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $vector $i]
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            set sum [expr {$sum - [lindex $matrix $i $j] * [lindex $result $j]}]
        }
        lset result $i [expr {$sum / [lindex $matrix $i $i]}]
    }
    return $result
}

proc ::pecshaper::chain::norm {vector} {
    set sum 0.0
    foreach x $vector {
        set sum [expr {$sum + $x * $x}]
    }
    return [expr {sqrt($sum)}]
}

# The residual command takes a list of values and returns a list of
# relative errors as long as the list of values.
proc ::pecshaper::chain::solve {residual start {count 60}} {
    set x [lmap value $start {expr {log($value)}}]
    set values [lmap value $x {expr {exp($value)}}]
    set r [{*}$residual $values]
    for {set iteration 0} {$iteration < $count && [norm $r] > 1e-10} {incr iteration} {
        set jacobian [list]
        foreach index [lsearch -all $x *] {
            set shifted $x
            lset shifted $index [expr {[lindex $x $index] + 1e-6}]
            set rs [{*}$residual [lmap value $shifted {expr {exp($value)}}]]
            lappend jacobian [lmap a $rs b $r {expr {($a - $b) / 1e-6}}]
        }
        set matrix [list]
        foreach i [lsearch -all $r *] {
            lappend matrix [lmap column $jacobian {lindex $column $i}]
        }
        set step [linear $matrix [lmap value $r {expr {-$value}}]]
        set damping 1.0
        while {1} {
            set trial [lmap a $x b $step {expr {$a + $damping * min(max($b, -1.0), 1.0)}}]
            set rt [{*}$residual [lmap value $trial {expr {exp($value)}}]]
            if {[norm $rt] < [norm $r] || $damping < 1e-3} {
                break
            }
            set damping [expr {$damping / 2.0}]
        }
        set x $trial
        set r $rt
    }
    if {[norm $r] > 1e-6} {
        error "network solve did not converge (residual [format %.3g [norm $r]])"
    }
    return [lmap value $x {expr {exp($value)}}]
}

# Starts from the guess and from it scaled up and down, because a far
# start can leave the damped Newton steps in a valley without a root
proc ::pecshaper::chain::solveNear {residual guess} {
    set failure ""
    foreach factor {1.0 0.5 2.0 0.25 4.0} {
        set start [lmap value $guess {expr {$value * $factor}}]
        if {![catch {solve $residual $start} result]} {
            return $result
        }
        if {$failure eq ""} {
            set failure $result
        }
    }
    error $failure
}

# Relative errors of a cubic against the target, both made monic
proc ::pecshaper::chain::misfit {denominator wanted} {
    set lead [lindex $denominator end]
    set result [list]
    foreach index {0 1 2} {
        lappend result [expr {[lindex $denominator $index] / $lead / [lindex $wanted $index] - 1.0}]
    }
    return $result
}

# ---------------------------------------------------------------------------
# Networks
# ---------------------------------------------------------------------------

# Each network is sized with an ideal A2 and an ideal CSA of output
# -V/(s + 1/tau), where Rz Cz cancels tau. The chain fit absorbs the rest.
# Elements are {name node node value kind}, kind R (pole-setting, trimmed),
# Z (PZC, follows the resistor corner) or C.

proc ::pecshaper::chain::peakOf {wanted} {
    # Peak of the impulse response of 1/wanted, from the analytic model
    lassign [roots $wanted] real pair
    set model [::pecshaper::analytic::model [list [list [expr {-$real}] 0.0] $pair [list [lindex $pair 0] [expr {-[lindex $pair 1]}]]]]
    set end [expr {20.0 / $real + 20.0 / abs([lindex $pair 0])}]
    lassign [::pecshaper::analytic::samples $model [expr {$end / 20000.0}] $end] times values
    set best 0.0
    foreach value $values {
        set best [expr {max($best, $value)}]
    }
    return $best
}

# Real pole and upper complex pole of a monic cubic made by target
proc ::pecshaper::chain::roots {wanted} {
    lassign $wanted a0 a1 a2
    # Newton on the real root from above, then deflation
    set p [expr {$a2}]
    for {set i 0} {$i < 100} {incr i} {
        set f [expr {-$p * $p * $p + $a2 * $p * $p - $a1 * $p + $a0}]
        set d [expr {-3.0 * $p * $p + 2.0 * $a2 * $p - $a1}]
        set p [expr {$p - $f / $d}]
    }
    set b1 [expr {$a2 - $p}]
    set b0 [expr {$a0 / $p}]
    set re [expr {-$b1 / 2.0}]
    set im [expr {sqrt(max(0.0, $b0 - $re * $re))}]
    return [list $p [list $re $im]]
}

proc ::pecshaper::chain::network {candidate poles csa} {
    lassign $poles real f0 q
    set wanted [target $real $f0 $q]
    set tauf [dict get $csa tauf]
    set step [dict get $csa step]
    set full 0.8
    set height [peakOf $wanted]
    set taur [expr {1.0 / (2.0 * acos(-1) * $real)}]
    set w0 [expr {2.0 * acos(-1) * $f0}]

    switch -- $candidate {
        1 {
            # PZC into VREFD, then an inverting MFB low-pass with gain
            set cz 0.5e-12
            set rz [expr {$tauf / $cz}]
            set rin [expr {4.0 * $taur / $cz}]
            set rv $rin
            set residual [list apply {{cz rz rin rv wanted height step full values} {
                lassign $values rp cg cfb rfb
                set gz [expr {1.0 / $rz}]; set gp [expr {1.0 / $rp}]
                set gin [expr {1.0 / $rin}]; set gv [expr {1.0 / $rv}]; set gfb [expr {1.0 / $rfb}]
                set m [list [expr {$gfb * $gv}] [expr {$cfb * ($gin + $gfb + $gv)}] [expr {$cfb * $cg}]]
                set d [::pecshaper::chain::polyAdd \
                    [::pecshaper::chain::polyMul $m [list [expr {$gz + $gp + $gin}] $cz]] \
                    [list 0.0 [expr {-$cfb * $gin * $gin}]]]
                set gain [expr {$step * $gv * $gin / ($cfb * $cg) * $height / $full - 1.0}]
                return [concat [::pecshaper::chain::misfit $d $wanted] [list $gain]]
            }} $cz $rz $rin $rv $wanted $height $step $full]
            set guess [list [expr {$taur / $cz}] 0.2e-12 0.03e-12 [expr {2.0 * $rin}]]
            lassign [solveNear $residual $guess] rp cg cfb rfb
            set elements [list \
                [list Cz cout a $cz C] [list Rz cout a $rz Z] [list Rp a vrefd $rp R] \
                [list Rin a x $rin R] [list Cg x 0 $cg C] [list Rfb x aout $rfb R] \
                [list Rv x an $rv R] [list Cfb an aout $cfb C]]
            return [dict create elements $elements inverting 1 follower 0 \
                references {vref vrefd} load $cfb]
        }
        2 {
            # passive real pole, then an MFB band-pass with Cz || Rz into A2
            set cz 1e-12
            set cr 2e-12
            set rz [expr {$tauf / $cz}]
            set residual [list apply {{cz cr rz wanted height step full values} {
                lassign $values rr r1 r2 cb
                set gz [expr {1.0 / $rz}]; set gr [expr {1.0 / $rr}]
                set g1 [expr {1.0 / $r1}]; set g2 [expr {1.0 / $r2}]
                set d [list \
                    [expr {$g2 * ($gr * $g1 + $gz * $gr + $gz * $g1)}] \
                    [expr {$g2 * (($g1 + $gz) * $cr + ($cz + $cb) * ($gr + $g1)) + $cb * ($gr + $g1) * $gz}] \
                    [expr {$g2 * ($cz + $cb) * $cr + $cb * ($cr * $gz + $cz * ($gr + $g1))}] \
                    [expr {$cb * $cr * $cz}]]
                set gain [expr {$step * $gr * $g1 / ($cb * $cr) * $height / $full - 1.0}]
                return [concat [::pecshaper::chain::misfit $d $wanted] [list $gain]]
            }} $cz $cr $rz $wanted $height $step $full]
            set guess [list [expr {$taur / $cr}] [expr {$taur / $cr}] 50e3 0.5e-12]
            lassign [solveNear $residual $guess] rr r1 r2 cb
            set elements [list \
                [list Rr cout n1 $rr R] [list Cr n1 0 $cr C] [list R1 n1 x $r1 R] \
                [list Cz x an $cz C] [list Rz x an $rz Z] [list Cb x aout $cb C] \
                [list R2 aout an $r2 R]]
            return [dict create elements $elements inverting 1 follower 0 \
                references {vref} load $cb]
        }
        3 {
            # the CSA's Rf Cf as the real pole, a unity-gain Sallen-Key
            set cf [dict get $csa cf]
            set rf [expr {$taur / $cf}]
            # R1 carries the CSA's fast edge into C1 and the A2 output, so
            # it is made large to keep that feed-through below threshold
            set r $::pecshaper::chain::sallenKey
            set share $::pecshaper::chain::inputShare
            set ra [expr {2.0 * $r * $share}]
            set rb [expr {2.0 * $r * (1.0 - $share)}]
            set c1 [expr {$q * ($ra + $rb) / ($w0 * $ra * $rb)}]
            # A2's gate sits on C2, so the bench element is the plate alone
            set c2 [expr {1.0 / ($q * $w0 * ($ra + $rb)) - [dict get $csa cin]}]
            set elements [list \
                [list Rf in cout $rf R] [list R1 cout m $ra R] [list C1 m aout $c1 C] \
                [list R2 m ap $rb R] [list C2 ap 0 $c2 C]]
            return [dict create elements $elements inverting 0 follower 1 \
                references {} load $c1 rf $rf]
        }
        4 {
            # PZC into VREFD, then a unity-gain Sallen-Key, as one network
            set cz 0.5e-12
            set rz [expr {$tauf / $cz}]
            set r [expr {4.0 * $taur / $cz}]
            set residual [list apply {{cz rz r wanted values} {
                lassign $values rp c1 c2
                set gz [expr {1.0 / $rz}]; set gp [expr {1.0 / $rp}]; set g [expr {1.0 / $r}]
                set q2 [list [expr {$g * $g}] [expr {$c2 * 2.0 * $g}] [expr {$c1 * $c2}]]
                set d [::pecshaper::chain::polyAdd \
                    [::pecshaper::chain::polyMul $q2 [list [expr {$gz + $gp + $g}] $cz]] \
                    [list [expr {-$g * $g * $g}] [expr {-$g * $g * $c2}]]]
                return [::pecshaper::chain::misfit $d $wanted]
            }} $cz $rz $r $wanted]
            set guess [list [expr {$taur / $cz}] [expr {2.0 * $q / ($w0 * $r)}] [expr {1.0 / (2.0 * $q * $w0 * $r)}]]
            lassign [solveNear $residual $guess] rp c1 c2
            set elements [list \
                [list Cz cout a $cz C] [list Rz cout a $rz Z] [list Rp a vrefd $rp R] \
                [list R1 a m $r R] [list C1 m aout $c1 C] [list R2 m ap $r R] [list C2 ap 0 $c2 C]]
            return [dict create elements $elements inverting 0 follower 1 \
                references {vrefd} load $c1]
        }
        default {
            error "-candidate must be one of 1 2 3 4: $candidate"
        }
    }
}

# ---------------------------------------------------------------------------
# Cells at the study currents
# ---------------------------------------------------------------------------

proc ::pecshaper::chain::cornerOf {name} {
    variable corners
    if {![dict exists $corners $name]} {
        error "-corners: unknown corner '$name' (tt, ss, ff, sc, fh)"
    }
    return [dict get $corners $name]
}

# The two transistor models of the signal path, cut from the kit's model
# file, so that each run loads in about a second instead of six
proc ::pecshaper::chain::models {root} {
    set trimmed [file join $root fet5v.spice]
    if {[file exists $trimmed]} {
        return $trimmed
    }
    set source [file join [file dirname [::pecshaper::kit::models]] continuous models_fet.spice]
    set text [::pecshaper::params::text $source "kit model file not readable: $source"]
    set keep [list "* cut by pecshaper chain from $source"]
    set inside 0
    set found 0
    foreach line [split $text "\n"] {
        if {[regexp {^\.subckt\s+sky130_fd_pr__[np]fet_g5v0d10v5\s} $line]} {
            set inside 1
            incr found
        }
        if {$inside} {
            lappend keep $line
            if {[regexp {^\.ends} $line]} {
                set inside 0
            }
        }
    }
    if {$found != 2} {
        error "kit model file holds $found of the two g5v0d10v5 models"
    }
    file mkdir $root
    set partial $trimmed.[pid]
    set channel [open $partial w]
    puts $channel [join $keep "\n"]
    close $channel
    file rename -force $partial $trimmed
    return $trimmed
}

proc ::pecshaper::chain::header {folder root corner} {
    set kit [file dirname [::pecshaper::kit::models]]
    set files {typical nom high high low low}
    set res [dict get $corner res]
    set cap [dict get $corner cap]
    set lines [list "* generated by pecshaper chain: models of one corner"]
    foreach parameter {MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1} {
        lappend lines ".param $parameter"
    }
    lappend lines ".include \"$kit/continuous/parameters_fet_[dict get $corner process].spice\""
    lappend lines ".include \"$kit/continuous/parameters_res_[dict get $files $res].spice\""
    lappend lines ".include \"$kit/continuous/parameters_cap_[dict get $files $cap].spice\""
    lappend lines ".include \"$kit/continuous/models_global.spice\""
    lappend lines ".include \"[models $root]\""
    lappend lines ".include \"$kit/continuous/models_resistors.spice\""
    lappend lines ".include \"$kit/continuous/models_capacitors.spice\""
    lappend lines ".include \"$kit/rescap/res_${res}__cap_${cap}.spice\""
    file mkdir $folder
    set channel [open [file join $folder models.spice] w]
    puts $channel [join $lines "\n"]
    close $channel
}

# CSA and A2 sized by the tool's rules at the study currents, with the A2
# load and Cf of the candidate. In candidate 3 the CSA's Rf Cf is the real
# pole, with Cf from the sizing's excursion rule unless -cf holds it; the
# others keep a fixed Cf, the 2 us Rf Cf of a PZC and a rest of 1.9 V.
proc ::pecshaper::chain::targets {candidate} {
    variable study
    variable csaRest
    variable feedback
    set target $::pecshaper::sizing::target
    dict for {key value} $study {
        dict set target $key $value
    }
    dict set target csa_rest [expr {$candidate == 3 ? $csaRest : 1.9}]
    if {$candidate != 3} {
        dict set target csa_cf [expr {$candidate == 2 ? 2e-12 : 1e-12}]
    } elseif {$feedback ne ""} {
        dict set target csa_cf $feedback
    }
    return $target
}

# Cf that the sizing would draw at these factors, wiring included
proc ::pecshaper::chain::feedbackOf {factors} {
    set saved $::pecshaper::sizing::target
    set ::pecshaper::sizing::target [targets 3]
    set status [catch {
        ::pecshaper::sizing::csa 1e-12 10e-12 [lindex [shaper $factors] 0]
    } result]
    set ::pecshaper::sizing::target $saved
    if {$status} {
        error $result
    }
    return [lindex [lsearch -inline -index 0 [lindex $result 1] csa.cf] 3]
}

proc ::pecshaper::chain::cells {folder candidate load factors} {
    variable outputLoad
    set saved $::pecshaper::sizing::target
    set ::pecshaper::sizing::target [targets $candidate]
    set status [catch {
        if {$candidate == 3} {
            set real [lindex [shaper $factors] 0]
        } else {
            set real [expr {1.0 / (2.0 * acos(-1) * 2e-6)}]
        }
        lassign [::pecshaper::sizing::csa 1e-12 10e-12 $real] csaValues
        lassign [::pecshaper::sizing::amp 25e-9 [expr {$outputLoad + $load}]] ampValues
        dict merge $csaValues $ampValues
    } values]
    set ::pecshaper::sizing::target $saved
    if {$status} {
        error $values
    }

    set root $::pecshaper::root
    file mkdir $folder
    foreach cell {csa amp} {
        set source [::pecshaper::schematic::read_text [file join $root xschem $cell.sch]]
        set text [::pecshaper::schematic::fill $cell $source $values]
        ::pecshaper::schematic::write_text [file join $folder $cell.sch] $text
        ::pecshaper::schematic::netlist [file join $folder $cell.sch] [file join $folder netlist]
    }

    # Candidate 3 takes Rf out of the cell, as a trimmed bench element
    if {$candidate == 3} {
        set path [file join $folder netlist csa.spice]
        set lines [split [::pecshaper::params::text $path "no csa netlist"] "\n"]
        set kept [lsearch -all -inline -not -regexp $lines {^XRf[0-9]}]
        set channel [open $path w]
        puts $channel [join $kept "\n"]
        close $channel
    }

    set wiring [dict get $::pecshaper::sizing::target csa_cf_wiring]
    set cf [expr {[::pecshaper::sizing::mim_value [dict get $values csa.cf.w] [dict get $values csa.cf.l]] + $wiring}]
    set rf [expr {[::pecshaper::sizing::poly_value [dict get $values csa.rf.l]] / [dict get $values csa.rf.segments]}]
    set vgs [expr {[dict get $values csa.rest] - [dict get $values csa.ioff] * $rf}]
    set csa [dict create cf $cf tauf [expr {$rf * $cf}] step [expr {1e-12 / $cf}] vgs $vgs \
        cin [dict get $::pecshaper::sizing::target amp_input_cap] wiring $wiring]
    return [list $values $csa]
}

# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

proc ::pecshaper::chain::si {value} {
    return [format %.6g $value]
}

# Reference nodes of a design: cascode gates, filtered voltages and the
# diodes of the bias mirrors
proc ::pecshaper::chain::referenceNodes {design} {
    return [concat {vcasn vcasp cib hold aib} [dict get $design net references]]
}

proc ::pecshaper::chain::netlist {design corner analysis charge} {
    variable reference
    variable outputLoad
    variable holder
    variable start
    set values [dict get $design values]
    set net [dict get $design net]
    set vdd [dict get $corner vdd]
    if {$analysis eq "swing"} {
        set vdd [dict get $::pecshaper::chain::swing vdd]
    }
    set cells [dict get $design cells]

    set lines [list "* pecshaper chain: candidate [dict get $design candidate], corner [dict get $corner name], $analysis"]
    lappend lines ".include \"models.spice\""
    lappend lines ".include \"$cells/netlist/csa.spice\""
    lappend lines ".include \"$cells/netlist/amp.spice\""
    lappend lines ".temp [dict get $corner temp]"
    # Dynamic gmin stepping can overflow the kit's xhigh_po body at ss and
    # ff, so the operating point goes to source stepping instead
    lappend lines ".options reltol=1e-5 abstol=1e-15 vntol=1e-9 chgtol=1e-18 gminsteps=0"

    # supplies: CSA, A2 and the bench's bias sources apart
    lappend lines "Vdd  vdd  0 [si $vdd]"
    lappend lines "Vdda vdda 0 [si $vdd]"
    lappend lines "Vddb vddb 0 [si $vdd]"

    lappend lines "Xcsa in cout cib hold vcasn vcasp vdd 0 csa"
    lappend lines "Xamp ap ag aout aib vdda 0 amp"
    set feedback [expr {[dict get $net follower] ? "aout" : "an"}]
    set injection [expr {$analysis eq "loop" ? 1 : 0}]
    lappend lines "Vloop ag $feedback dc 0 ac $injection"
    # starting levels of the operating point
    set rest [expr {[dict exists $net rf] ? [dict get $design rest] : 1.9}]
    set output [expr {[dict get $net follower] && [dict exists $net rf] ? $rest : 1.55}]
    set input [expr {[dict get $design csa vgs] + [dict get $corner shift]}]
    lappend lines ".nodeset v(in)=[si $input] v(cout)=[si $rest] v(aout)=[si $output] v(hold)=1.1"
    # the extracted csa puts this beside Cf, and the sizing counts it
    lappend lines "Cfw in cout [si [dict get $design csa wiring]]"
    lappend lines "Cdet in 0 10p"
    lappend lines "Cload aout 0 [si $outputLoad]"
    set acInput [expr {$analysis eq "noise" ? 1 : 0}]
    lappend lines "Iq 0 in dc 0 ac $acInput pulse(0 [si [expr {$charge / 1e-9}]] [si $start] 0.5n 0.5n 0.5n 1)"

    # bias currents as the reference gives them at this corner
    lappend lines "Icib cib 0 [si [expr {[dict get $corner csaRatio] * [dict get $values csa.ibias]}]]"
    lappend lines "Iaib vddb aib [si [expr {[dict get $corner ampRatio] * [dict get $values amp.ibias]}]]"

    # baseline holder on the offset sink's gate
    set held [expr {[dict exists $net rf] ? "aout" : "cout"}]
    lappend lines "Vrest rest 0 [si $rest]"
    lappend lines "Gholder 0 hold rest $held [si [dict get $holder gm]]"
    lappend lines "Chold hold 0 [si [dict get $holder cap]]"

    # filtered references
    set sources [dict create \
        vcasn [list 0 [dict get $values csa.vcasn]] \
        vcasp [list vdd [expr {-[dict get $values csa.vcasp_drop]}]] \
        vref  [list 0 1.55] \
        vrefd [list 0 1.55]]
    foreach node [concat {vcasn vcasp} [dict get $net references]] {
        lassign [dict get $sources $node] return level
        lappend lines "Vs_$node ${node}_s $return [si $level]"
        if {$node eq "vrefd" && [dict get $design buffered]} {
            # a buffer's output resistance in place of the filter
            lappend lines "Rs_$node ${node}_s $node [si [dict get $reference buffer]]"
            continue
        }
        lappend lines "Rs_$node ${node}_s ${node}_r [si [dict get $reference source]]"
        lappend lines "Rl_$node ${node}_r $node [si [dict get $reference filter]]"
        lappend lines "Cl_$node $node $return [si [dict get $reference cap]]"
    }
    if {"vref" in [dict get $net references]} {
        lappend lines "Vap ap vref dc 0"
    }

    # ngspice gives the body of an xhigh_po no thermal noise, so the cell's
    # Rf gets a twin that carries only its noise: both ends sit at v(in)
    if {$analysis eq "noise" && ![dict exists $net rf]} {
        set rf [expr {[dict get $design csa tauf] / [dict get $design csa cf] * [dict get $corner rscale]}]
        lappend lines "Rfn in fn [si $rf]" "Efn fn 0 in 0 1"
    }

    # network, trimmed so that R C is nominal; Rz follows Rf
    foreach element [dict get $net elements] {
        lassign $element name plus minus value kind
        switch -- $kind {
            R { set value [expr {$value / [dict get $corner cscale]}] }
            Z { set value [expr {$value * [dict get $corner rscale]}] }
            C { set value [expr {$value * [dict get $corner cscale]}] }
        }
        lappend lines "$name $plus $minus [si $value]"
    }
    return $lines
}

# Resistors whose noise is listed: the network's and the twin of Rf
proc ::pecshaper::chain::noisy {design} {
    set names [list]
    foreach element [dict get $design net elements] {
        if {[lindex $element 4] in {R Z}} {
            lappend names [string tolower [lindex $element 0]]
        }
    }
    if {![dict exists $design net rf]} {
        lappend names rfn
    }
    return $names
}

proc ::pecshaper::chain::write {path lines} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines "\n"]
    close $channel
    return $path
}

proc ::pecshaper::chain::saved {design} {
    return [concat {v(aout) v(cout) v(in)} [lmap node [referenceNodes $design] {string cat v( $node )}]]
}

proc ::pecshaper::chain::tran {} {
    variable window
    return "tran 20p [si $window] 0 50p"
}

proc ::pecshaper::chain::run {folder design corner analysis} {
    variable amplitudes
    variable small
    variable swing
    set full 1e-12
    set lines [list]
    switch -- $analysis {
        small {
            set lines [netlist $design $corner small [expr {$small * $full}]]
            lappend lines ".control" "set wr_singlescale" "set wr_vecnames" "option numdgt=10"
            lappend lines [tran] "wrdata small.data v(aout) v(cout)" ".endc" ".end"
        }
        pulse {
            set lines [netlist $design $corner pulse $full]
            lappend lines ".control" "set wr_singlescale" "set wr_vecnames" "option numdgt=10"
            set index 0
            foreach amplitude $amplitudes {
                set current [si [expr {$amplitude * $full / 1e-9}]]
                lappend lines "alter @iq\[pulse\] = \[ 0 $current [si $::pecshaper::chain::start] 0.5n 0.5n 0.5n 1 \]"
                lappend lines [tran] "wrdata pulse$index.data [join [saved $design]]" "destroy all"
                incr index
            }
            lappend lines ".endc" ".end"
        }
        swing {
            set lines [netlist $design $corner swing [expr {[dict get $swing overdrive] * $full}]]
            lappend lines ".control" [tran]
            foreach {name vector function} {
                csa_min v(cout) min csa_max v(cout) max amp_min v(aout) min amp_max v(aout) max in_max v(in) max
            } {
                lappend lines "meas tran $name $function $vector"
            }
            lappend lines ".endc" ".end"
        }
        loop {
            set lines [netlist $design $corner loop 0.0]
            set back [expr {[dict get $design net follower] ? "aout" : "an"}]
            lappend lines ".control" "ac dec 50 1e5 1e9"
            # Return ratio of A2 through both inputs: the network carries the
            # injected signal from the output to the feedback node and to ap
            lappend lines "let loop = (v($back) - v(ap))/(v(ap) - v(ag))" "let loopmag = mag(loop)" "let loopphase = 180/pi*cph(loop)"
            lappend lines "meas ac loop_gain find loopmag at=[si [dict get $design f0]]"
            lappend lines "meas ac loop_phase_deg find loopphase at=[si [dict get $design f0]]"
            lappend lines "meas ac loop_unity_hz when loopmag=1"
            lappend lines ".endc" ".end"
        }
        noise {
            set lines [netlist $design $corner noise 0.0]
            lappend lines ".control" "noise v(aout) iq dec 20 1e3 1e9 1" "print noise2.onoise_total"
            foreach name [noisy $design] {
                lappend lines "print noise2.onoise_total_$name"
            }
            lappend lines "setplot noise2" "print all > noise2.txt" ".endc" ".end"
        }
        op {
            set lines [netlist $design $corner op 0.0]
            lappend lines ".control" "op"
            foreach {name vector} {supply_csa -i(vdd) supply_amp -i(vdda) supply_bias -i(vddb) rest_cout v(cout) rest_aout v(aout) rest_in v(in)} {
                lappend lines "let $name = $vector" "print $name"
            }
            lappend lines ".endc" ".end"
        }
        default {
            error "no analysis $analysis"
        }
    }
    set deck [write [file join $folder $analysis.sp] $lines]
    set output [::pecshaper::kit::ngspice $deck $folder]
    write [file join $folder $analysis.out] [list $output]
    return $output
}

# ---------------------------------------------------------------------------
# Measurements
# ---------------------------------------------------------------------------

# Deviation from the rest level in the pulse's own sense
proc ::pecshaper::chain::deviation {path column sense} {
    variable start
    lassign [::pecshaper::csacheck::readWaveform $path $column] times values
    set base ""
    foreach time $times value $values {
        if {$time >= $start} {
            break
        }
        set base $value
    }
    if {$base eq ""} {
        error "$path: no sample before the charge"
    }
    return [list $times [lmap value $values {expr {$sense * ($value - $base)}}]]
}

# Largest sample, refined by a parabola through its neighbours
proc ::pecshaper::chain::crest {times values} {
    set largest [tcl::mathfunc::max {*}$values]
    set index [lsearch -exact -real $values $largest]
    if {$index <= 0 || $index >= [llength $values] - 1} {
        error "pulse peak at the end of the window"
    }
    lassign [lrange $times [expr {$index - 1}] [expr {$index + 1}]] t0 t1 t2
    lassign [lrange $values [expr {$index - 1}] [expr {$index + 1}]] y0 y1 y2
    set d1 [expr {($y1 - $y0) / ($t1 - $t0)}]
    set d2 [expr {($y2 - $y1) / ($t2 - $t1)}]
    set curvature [expr {($d2 - $d1) / (($t2 - $t0) / 2.0)}]
    if {$curvature >= 0} {
        return [list $t1 $y1]
    }
    set time [expr {($t0 + $t1) / 2.0 - $d1 / $curvature}]
    set value [expr {$y1 + 0.5 * $curvature * ($time - $t1) ** 2 + ($d1 + $d2) / 2.0 * ($time - $t1)}]
    return [list [expr {min(max($time, $t0), $t2)}] [expr {max($value, $y1)}]]
}

# A pulse read in the wrong sense shows its real lobe below zero
proc ::pecshaper::chain::lobe {times values} {
    set result [crest $times $values]
    set least [tcl::mathfunc::min {*}$values]
    if {-$least > 0.5 * [lindex $result 1]} {
        error "pulse runs against its sense: [format %.3g $least] below the rest, peak [format %.3g [lindex $result 1]]"
    }
    return $result
}

proc ::pecshaper::chain::sense {design} {
    return [expr {[dict get $design net inverting] ? 1.0 : -1.0}]
}

proc ::pecshaper::chain::referenceCurve {} {
    variable amplitudes
    variable threshold
    variable referenceCache
    if {![info exists referenceCache]} {
        set referenceCache [::pecshaper::analytic::reference 25e-9 $threshold $amplitudes]
    }
    return $referenceCache
}

# Errors of a ToT curve in ns against the analytic one, as {amplitude error}
proc ::pecshaper::chain::errors {curve} {
    return [::pecshaper::fit::errors $curve [referenceCurve]]
}

# The small-signal pulse: peak, ToT curve at its own threshold and errors
proc ::pecshaper::chain::smallFigures {folder design} {
    variable amplitudes
    variable threshold
    variable centroid
    lassign [deviation [file join $folder small.data] v(aout) [sense $design]] times values
    lassign [lobe $times $values] time height
    set normalised [lmap value $values {expr {$value / $height}}]
    set curve [::pecshaper::analytic::nanoseconds [::pecshaper::tot::curve $times $normalised $amplitudes $threshold]]
    set errors [errors $curve]
    return [dict create peak_ns [expr {($time - $centroid) * 1e9}] height $height curve $curve errors $errors \
        worst [::pecshaper::tot::worst $errors]]
}

proc ::pecshaper::chain::pulseFigures {folder design} {
    variable amplitudes
    variable threshold
    variable centroid
    set sense [sense $design]
    set last [expr {[llength $amplitudes] - 1}]
    set path [file join $folder pulse$last.data]
    lassign [deviation $path v(aout) $sense] times values
    lassign [lobe $times $values] time full
    set curve [list]
    set index 0
    foreach amplitude $amplitudes {
        lassign [deviation [file join $folder pulse$index.data] v(aout) $sense] t v
        set level [expr {$threshold * $full}]
        if {[tcl::mathfunc::max {*}$v] <= $level} {
            lappend curve $amplitude below
        } else {
            lappend curve $amplitude [expr {[::pecshaper::tot::width $t $v $level] * 1e9}]
        }
        incr index
    }
    set errors [errors $curve]
    set ownTot [expr {[::pecshaper::tot::width $times $values [expr {$threshold * $full}]] * 1e9}]
    return [dict create peak_ns [expr {($time - $centroid) * 1e9}] full $full curve $curve \
        errors $errors worst [::pecshaper::tot::worst $errors] tot_full_ns $ownTot]
}

# The three devices of largest output noise, from the noise2 listing
proc ::pecshaper::chain::largestNoise {path} {
    set text [::pecshaper::params::text $path "noise listing not readable: $path"]
    set found [list]
    foreach line [split $text "\n"] {
        # The kit gives a fully-on nfet_g5v0d10v5 negative thermal noise,
        # so a negative term voids the sum
        if {[regexp {^onoise_total\S*\s+=\s+(-\S+)$} $line -> value] && $value < 0} {
            error "$path: negative noise term: $line"
        }
        if {[regexp {^onoise_total\.m\.(\S+?)\.msky130\S*_g5v0d10v5\s+=\s+(\S+)$} $line -> device value]} {
            lappend found [list $device $value]
        }
    }
    if {[llength $found] == 0} {
        error "$path: no device noise listed"
    }
    return [concat {*}[lrange [lsort -real -decreasing -index 1 $found] 0 2]]
}

proc ::pecshaper::chain::figures {output names} {
    set result [dict create]
    foreach name $names {
        dict set result $name [::pecshaper::csacheck::figureText $output $name]
    }
    return $result
}

# Swing margins at the overdriven charge: the CSA output above the cascode
# floor, and the A2 output away from either rail
proc ::pecshaper::chain::margins {figures} {
    variable swing
    set low [expr {[dict get $figures amp_min] - [dict get $swing rail]}]
    set high [expr {[dict get $swing vdd] - [dict get $swing rail] - [dict get $figures amp_max]}]
    return [dict create csa_margin_v [expr {[dict get $figures csa_min] - [dict get $swing floor]}] \
        amp_margin_v [expr {min($low, $high)}]]
}

# ---------------------------------------------------------------------------
# Designs and the fit on the chain
# ---------------------------------------------------------------------------

proc ::pecshaper::chain::shaper {factors} {
    return [::pecshaper::fit::pole_figures [::pecshaper::fit::poles 25e-9 $factors]]
}

proc ::pecshaper::chain::prepare {root candidate factors} {
    set poles [shaper $factors]
    set cells [file join $root cells]
    lassign [cells $cells $candidate 0.5e-12 $factors] values csa
    set net [network $candidate $poles $csa]
    lassign [cells $cells $candidate [dict get $net load] $factors] values csa
    set net [network $candidate $poles $csa]
    return [dict create candidate $candidate cells [file normalize $cells] values $values csa $csa \
        net $net factors $factors f0 [lindex $poles 1] rest $::pecshaper::chain::csaRest buffered 0]
}

proc ::pecshaper::chain::redesign {design factors} {
    set poles [shaper $factors]
    dict set design net [network [dict get $design candidate] $poles [dict get $design csa]]
    dict set design factors $factors
    dict set design f0 [lindex $poles 1]
    return $design
}

proc ::pecshaper::chain::corner {name} {
    variable bias
    variable biasLaws
    set corner [cornerOf $name]
    dict set corner name $name
    dict set corner csaRatio [dict get $biasLaws [dict get $bias csa] $name]
    dict set corner ampRatio [dict get $biasLaws [dict get $bias amp] $name]
    return $corner
}

# Largest ToT error of the small-signal chain at tt, with the peak held at
# or below the latest peak (26.5 ns unless -peak) by a penalty
proc ::pecshaper::chain::objective {root design factors} {
    variable trail
    if {[catch {redesign $design $factors} changed]} {
        lappend trail [list $factors failed $changed]
        return 1e3
    }
    if {[catch {offsetCheck $changed} message]} {
        lappend trail [list $factors failed $message]
        return 1e3
    }
    set folder [file join $root fit]
    header $folder [file dirname $root] [corner tt]
    if {[catch {
        run $folder $changed [corner tt] small
        smallFigures $folder $changed
    } small]} {
        lappend trail [list $factors failed $small]
        return 1e3
    }
    set error [expr {abs([lindex [dict get $small worst] 1])}]
    set peak [dict get $small peak_ns]
    lappend trail [list $factors $peak $error [fullScale $changed $factors [dict get $small height]]]
    return [score $peak $error]
}

# Full scale at 1 pC that the chain would have once its cells are sized
# at these factors: the small pulse's height scaled to 1 pC, and Cf moved
# from the design's to the one that the excursion rule gives here
proc ::pecshaper::chain::fullScale {design factors height} {
    variable small
    set cf [dict get $design csa cf]
    if {[dict get $design candidate] == 3} {
        set cf [feedbackOf $factors]
    }
    return [expr {$height / $small * [dict get $design csa cf] / $cf}]
}

# Among the points of the trail within margin of the least error and
# inside the peak limit, the one of largest full scale
proc ::pecshaper::chain::largest {trail least margin} {
    variable latest
    set chosen ""
    foreach entry $trail {
        lassign $entry factors peak error scale
        if {$peak eq "failed" || $error > $least + $margin || $peak > $latest} {
            continue
        }
        if {$chosen eq "" || $scale > [lindex $chosen 3]} {
            set chosen $entry
        }
    }
    if {$chosen eq ""} {
        error "no point of the fit lies within $margin ns of the least error and inside the peak limit"
    }
    return $chosen
}

# Second search: the largest full scale, with every ns of error past the
# margin and every ns of peak past the limit costing as much as the whole
# full scale
proc ::pecshaper::chain::amplitudeObjective {root design least margin reference logs} {
    variable trail
    variable latest
    set factors [lmap value $logs {expr {exp($value)}}]
    if {[objective $root $design $factors] >= 1e3} {
        return 1e3
    }
    lassign [lindex $trail end] - peak error scale
    set value [expr {-$scale / $reference}]
    if {$error > $least + $margin} {
        set value [expr {$value + 1.0 + ($error - $least - $margin)}]
    }
    if {$peak > $latest} {
        set value [expr {$value + 1.0 + ($peak - $latest)}]
    }
    return $value
}

# Where Rf is the real pole, a fast real pole means a small Rf and a large
# offset current, which the CSA's offset branch must carry from VDD
proc ::pecshaper::chain::offsetCheck {design} {
    variable offsetShare
    if {![dict exists $design net rf]} {
        return
    }
    set current [dict get $::pecshaper::chain::study csa_current]
    set offset [expr {([dict get $design rest] - [dict get $design csa vgs]) / [dict get $design net rf]}]
    if {$offset > $offsetShare * $current} {
        error [format "offset current %.3g A above %g of the CSA current" $offset $offsetShare]
    }
}

# A start whose real pole would need more offset current than the fit
# allows is moved to 0.95 of that limit, so that the simplex starts on a
# valid point
proc ::pecshaper::chain::startWithin {design factors} {
    variable offsetShare
    if {[dict get $design candidate] != 3} {
        return $factors
    }
    set current [dict get $::pecshaper::chain::study csa_current]
    set least [expr {([dict get $design rest] - [dict get $design csa vgs]) / ($offsetShare * $current)}]
    set highest [expr {0.95 / (2.0 * acos(-1) * $least * [dict get $design csa cf])}]
    set unit [lindex [shaper {1.0 1.0 1.0}] 0]
    set real [expr {min([lindex $factors 0], $highest / $unit)}]
    return [lreplace $factors 0 0 $real]
}

proc ::pecshaper::chain::score {peak error} {
    variable latest
    return [expr {$error + ($peak > $latest ? 5.0 * ($peak - $latest) : 0.0)}]
}

proc ::pecshaper::chain::logObjective {root design logs} {
    return [objective $root $design [lmap value $logs {expr {exp($value)}}]]
}

# The simplex runs on the logarithms of the factors from two starts: the
# ideal fit around the CSA pole and the A2 unity-gain time constant, and
# that point with its time scale set by two steps on the measured peak.
# Each start gets half of the count.
proc ::pecshaper::chain::fit {root design count} {
    variable trail
    set trail [list]
    set values [dict get $design values]
    set extra [list [dict get $values csa.tau] [expr {1.0 / (2.0 * acos(-1) * [dict get $values amp.unity])}]]
    set ideal [startWithin $design [dict get [::pecshaper::fit::run 25e-9 $extra] factors]]

    set scaled $ideal
    for {set step 0} {$step < 2} {incr step} {
        objective $root $design $scaled
        set peak [lindex $trail end 1]
        if {![string is double -strict $peak]} {
            break
        }
        set scale [expr {$peak / 25.5}]
        set scaled [startWithin $design [list [expr {[lindex $scaled 0] * $scale}] \
            [expr {[lindex $scaled 1] * $scale}] [lindex $scaled 2]]]
    }

    set best ""
    foreach start [list $ideal $scaled] {
        set search [::pecshaper::fit::simplex [list [namespace current]::logObjective $root $design] \
            [lmap value $start {expr {log($value)}}] {0.15 0.15 0.1} [expr {max(4, $count / 2)}]]
        if {$best eq "" || [dict get $search value] < [dict get $best value]} {
            set best $search
            dict set best start $start
        }
    }
    set factors [lmap value [dict get $best point] {expr {exp($value)}}]
    set result [dict create start [dict get $best start] extra $extra factors $factors \
        value [dict get $best value] least [dict get $best value] evaluations [llength $trail] trail $trail]

    # the largest full scale within the margin, from the least-error point
    variable margin
    if {$margin ne ""} {
        set least [dict get $best value]
        set reference 0.0
        foreach entry $trail {
            if {[lindex $entry 1] ne "failed"} {
                set reference [expr {max($reference, [lindex $entry 3])}]
            }
        }
        ::pecshaper::fit::simplex [list [namespace current]::amplitudeObjective $root $design $least $margin $reference] \
            [dict get $best point] {0.15 0.15 0.1} [expr {max(4, $count / 2)}]
        lassign [largest $trail $least $margin] factors peak error
        dict set result factors $factors
        dict set result value $error
        dict set result evaluations [llength $trail]
        dict set result trail $trail
    }
    return $result
}

# ---------------------------------------------------------------------------
# Figures at one corner
# ---------------------------------------------------------------------------

proc ::pecshaper::chain::evaluate {root design name} {
    variable swing
    variable small
    set corner [corner $name]
    set folder [file join $root $name]
    header $folder [file dirname $root] $corner
    set result [dict create]

    # power with the planned bias core of 35 uA following the reference
    set op [figures [run $folder $design $corner op] {supply_csa supply_amp supply_bias rest_cout rest_aout rest_in}]
    set vdd [dict get $corner vdd]
    set core [expr {35e-6 * [dict get $corner csaRatio]}]
    if {[dict get $design buffered]} {
        set core [expr {$core + [dict get $::pecshaper::chain::reference bufferCurrent] * [dict get $corner csaRatio]}]
    }
    set current [expr {[dict get $op supply_csa] + [dict get $op supply_amp] + [dict get $op supply_bias] + $core}]
    dict set result power_mw [expr {1e3 * $vdd * $current}]
    dict set result current_ua [expr {1e6 * $current}]
    foreach key {supply_csa supply_amp supply_bias} {
        dict set result ${key}_ua [expr {1e6 * [dict get $op $key]}]
    }
    dict set result bias_core_ua [expr {1e6 * $core}]
    foreach key {rest_cout rest_aout rest_in} {
        dict set result ${key}_v [dict get $op $key]
    }

    # small-signal pulse: its height always, its ToT curve where it closes
    run $folder $design $corner small
    lassign [deviation [file join $folder small.data] v(aout) [sense $design]] times values
    lassign [lobe $times $values] time height
    dict set result small_peak_ns [expr {($time - $::pecshaper::chain::centroid) * 1e9}]
    set smallCurve ""
    if {[catch {smallFigures $folder $design} smallResult]} {
        dict set result small_failed $smallResult
    } else {
        dict set result small_tot_error_ns [lindex [dict get $smallResult worst] 1]
        dict set result small_errors [dict get $smallResult errors]
        set smallCurve [dict get $smallResult curve]
    }

    # large pulses: peak, full scale and droop, then the ToT curve
    run $folder $design $corner pulse
    set last [expr {[llength $::pecshaper::chain::amplitudes] - 1}]
    set path [file join $folder pulse$last.data]
    lassign [deviation $path v(aout) [sense $design]] times values
    lassign [lobe $times $values] time full
    dict set result peak_ns [expr {($time - $::pecshaper::chain::centroid) * 1e9}]
    dict set result full_scale_v $full
    set largest 0.0
    foreach node [referenceNodes $design] {
        lassign [deviation $path v($node) 1.0] t v
        set droop 0.0
        foreach value $v {
            set droop [expr {max($droop, abs($value))}]
        }
        dict set result droop_${node}_mv [expr {1e3 * $droop}]
        set largest [expr {max($largest, $droop)}]
    }
    dict set result droop_pct [expr {100.0 * $largest / $full}]
    if {[catch {pulseFigures $folder $design} pulse]} {
        dict set result pulse_failed $pulse
    } else {
        lassign [dict get $pulse worst] amplitude error
        dict set result tot_error_ns $error
        dict set result tot_error_amplitude $amplitude
        if {$smallCurve ne ""} {
            dict set result amplitude_term_ns [expr {[dict get $pulse tot_full_ns] - [dict get $smallCurve 1.0]}]
        }
        dict set result errors [dict get $pulse errors]
    }

    set loop [figures [run $folder $design $corner loop] {loop_gain loop_phase_deg}]
    dict set result loop_gain [dict get $loop loop_gain]
    dict set result loop_phase_deg [dict get $loop loop_phase_deg]

    set swingFigures [figures [run $folder $design $corner swing] {csa_min csa_max amp_min amp_max in_max}]
    dict for {key value} [margins $swingFigures] {
        dict set result $key $value
    }

    # ENC: output noise over the peak of one electron
    set noiseNames [concat noise2.onoise_total [lmap name [noisy $design] {string cat noise2.onoise_total_ $name}]]
    set noise [figures [run $folder $design $corner noise] $noiseNames]
    set perElectron [expr {$height / ($small * 1e-12 / 1.602176634e-19)}]
    dict set result enc_e [expr {[dict get $noise noise2.onoise_total] / $perElectron}]
    set sum 0.0
    foreach name [noisy $design] {
        set enc [expr {[dict get $noise noise2.onoise_total_$name] / $perElectron}]
        dict set result enc_${name}_e $enc
        set sum [expr {$sum + $enc * $enc}]
    }
    dict set result enc_resistors_e [expr {sqrt($sum)}]
    set devices [list]
    foreach {device value} [largestNoise [file join $folder noise2.txt]] {
        lappend devices [format %s:%.0f $device [expr {$value / $perElectron}]]
    }
    dict set result enc_largest [join $devices " "]
    return $result
}

# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

proc ::pecshaper::chain::number {value} {
    return [::pecshaper::analytic::number $value]
}

proc ::pecshaper::chain::main {arguments} {
    variable candidates
    set options [::pecshaper::size::options $arguments {-candidate -corners -count -run -factors -buffer -bias -amp -peak -impedance -rest -cf -margin}]
    if {![dict exists $options -candidate]} {
        error "missing -candidate"
    }
    set candidate [dict get $options -candidate]
    if {$candidate ni $candidates} {
        error "-candidate must be one of [join $candidates {, }]: $candidate"
    }
    set names {tt ss ff}
    if {[dict exists $options -corners]} {
        set names [split [dict get $options -corners] ,]
        foreach name $names {
            cornerOf $name
        }
    }
    variable sallenKey
    variable csaRest
    variable feedback
    foreach {option low high unit} {-impedance 5e3 200e3 kOhm -rest 1.1 2.25 V -cf 0.1e-12 2e-12 pF} {
        if {![dict exists $options $option]} {
            continue
        }
        if {$candidate != 3} {
            error "$option applies to candidate 3 only"
        }
        set value [::pecshaper::size::quantity $option [dict get $options $option]]
        if {$value < $low || $value > $high} {
            set scale [dict get {kOhm 1e3 V 1.0 pF 1e-12} $unit]
            error "$option outside [expr {$low / $scale}] $unit to [expr {$high / $scale}] $unit: [dict get $options $option]"
        }
        switch -- $option {
            -impedance { set sallenKey $value }
            -rest      { set csaRest $value }
            -cf        { set feedback $value }
        }
    }
    variable margin
    if {[dict exists $options -margin]} {
        set text [dict get $options -margin]
        set value [::pecshaper::size::quantity -margin $text]
        if {$value < 0 || $value > 1e-9 * (1.0 + 1e-9)} {
            error "-margin outside 0 to 1 ns: $text"
        }
        set margin [expr {$value * 1e9}]
    }
    variable latest
    if {[dict exists $options -peak]} {
        set peak [::pecshaper::size::quantity -peak [dict get $options -peak]]
        if {$peak < 23e-9 || $peak > 26.5e-9} {
            error "-peak outside 23 ns to 26.5 ns: [dict get $options -peak]"
        }
        set latest [expr {$peak * 1e9}]
    }
    set count 30
    if {[dict exists $options -count]} {
        set count [dict get $options -count]
        if {![string is integer -strict $count] || $count < 0} {
            error "-count must be a whole number: $count"
        }
    }
    variable biasLaws
    variable bias
    set law reference
    if {[dict exists $options -bias]} {
        set law [dict get $options -bias]
    }
    set laws [split $law ,]
    if {[llength $laws] == 1} {
        lappend laws [lindex $laws 0]
    }
    if {[llength $laws] != 2 || [lindex $laws 0] ni [dict keys $biasLaws] || [lindex $laws 1] ni [dict keys $biasLaws]} {
        error "-bias must be one law or two, the CSA's and A2's, of [join [dict keys $biasLaws] {, }]: $law"
    }
    set bias [dict create csa [lindex $laws 0] amp [lindex $laws 1]]
    variable study
    if {[dict exists $options -amp]} {
        set current [::pecshaper::size::quantity -amp [dict get $options -amp]]
        if {$current < 50e-6 || $current > 400e-6} {
            error "-amp outside 50 to 400 uA: [dict get $options -amp]"
        }
        dict set study amp_current $current
        dict set study amp_bias_current [expr {$current / 10.0}]
    }
    set root [file normalize [file join build chain candidate$candidate]]
    if {[dict exists $options -run]} {
        set root [file normalize [dict get $options -run]]
    }
    file mkdir $root

    if {[dict exists $options -factors]} {
        set factors [split [dict get $options -factors] ,]
        ::pecshaper::fit::poles 25e-9 $factors
    } elseif {$candidate == 3} {
        # The cells of candidate 3 are first sized at fixed factors, so that
        # the fit does not depend on the factors that the sizing holds
        set factors $::pecshaper::chain::cellFactors
    } else {
        set factors [dict get [::pecshaper::fit::run 25e-9 {2.2e-9 1.1e-9}] factors]
    }
    set design [prepare $root $candidate $factors]
    if {[dict exists $options -buffer]} {
        set buffer [dict get $options -buffer]
        if {$buffer ni {yes no}} {
            error "-buffer must be yes or no: $buffer"
        }
        if {$buffer eq "yes" && "vrefd" ni [dict get $design net references]} {
            error "-buffer yes: candidate $candidate has no reference that carries signal current"
        }
        dict set design buffered [expr {$buffer eq "yes"}]
    }
    if {$count > 0} {
        set search [fit $root $design $count]
        set factors [dict get $search factors]

        # The cells are sized again at the fitted poles, as the tool sizes
        # them, so that the corners run the design that would be drawn
        set buffered [dict get $design buffered]
        set design [prepare $root $candidate $factors]
        dict set design buffered $buffered
        puts "fit_start = [join [lmap value [dict get $search start] {format %.4f $value}] ,]"
        puts "fit_extra_ns = [join [lmap value [dict get $search extra] {format %.3f [expr {$value * 1e9}]}] ,]"
        puts "fit_evaluations = [dict get $search evaluations]"
        puts "fit_value_ns = [number [dict get $search value]]"
        if {$margin ne ""} {
            puts "fit_least_ns = [number [dict get $search least]]"
            puts "fit_margin_ns = [number $margin]"
        }
    }
    lassign [shaper $factors] real f0 q
    puts "candidate = $candidate"
    puts "peak_limit_ns = [number $latest]"
    if {$candidate == 3} {
        puts "sallen_key_ohm = [number $sallenKey]"
        puts "csa_rest_v = [number $csaRest]"
        puts "csa_cf_rule = [expr {$feedback eq "" ? "excursion" : "fixed"}]"
    }
    puts "bias_law = [dict get $bias csa],[dict get $bias amp]"
    foreach cell {csa amp} {
        puts "bias_ratio_$cell = [join [lmap {name value} [dict get $biasLaws [dict get $bias $cell]] {string cat $name: $value}] { }]"
    }
    puts "factors = [join [lmap value $factors {format %.4f $value}] ,]"
    puts "real_pole_hz = [number $real]"
    puts "f0_hz = [number $f0]"
    puts "q = [number $q]"
    foreach element [dict get $design net elements] {
        lassign $element name plus minus value kind
        puts "element.$name = [format %.4g $value]"
    }
    puts "csa.current = [dict get $design values csa.current]"
    puts "csa.tau = [dict get $design values csa.tau]"
    puts "csa.cf = [format %.4g [dict get $design csa cf]]"
    puts "csa.ioff = [dict get $design values csa.ioff]"
    puts "csa.excursion = [dict get $design values csa.excursion]"
    puts "amp.current = [dict get $design values amp.current]"
    puts "amp.unity = [dict get $design values amp.unity]"
    foreach name $names {
        set result [evaluate $root $design $name]
        dict for {key value} $result {
            if {$key in {errors small_errors}} {
                puts "$name.$key = [join [lmap {a e} $value {format %s:%.3f $a $e}] { }]"
            } elseif {[string is double -strict $value]} {
                puts "$name.$key = [number $value]"
            } else {
                puts "$name.$key = $value"
            }
        }
    }
}
