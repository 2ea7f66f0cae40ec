# ---------------------------------------------------------------------------
# sizing.tcl   sizing rules of the CSA and the A2 amplifier
# ---------------------------------------------------------------------------

namespace eval ::pecshaper::sizing {

    # Targets of the default channel. The wiring beside Cf, C1 and C2 is
    # that of the first extracted cells and A2's input that of
    # bench/amp_input.sp. A2's own wiring is an allowance until its new
    # layout is extracted.
    variable target [dict create \
        csa_step         1.0      \
        csa_current      300e-6   \
        csa_rest         1.4      \
        csa_drain_floor  0.4      \
        csa_load_drop    0.5      \
        body_allowance   0.07     \
        csa_mirror       30       \
        csa_load_split   2        \
        csa_cload        0.2e-12  \
        csa_return_ratio 10       \
        csa_cf_wiring    44e-15   \
        rf_segments      4        \
        cf_min           0.1e-12  \
        cf_max           2e-12    \
        amp_current      170e-6   \
        amp_tail_share   0.25     \
        amp_bias_current 5e-6     \
        amp_supply       3.3      \
        amp_cload        1e-12    \
        amp_split        1.9      \
        amp_zero         1.2      \
        amp_pair_gm_id   13.5     \
        amp_pair_length  0.5      \
        amp_mirror_gm_id 8.0      \
        amp_sink_gm_id   6.0      \
        amp_out_gm_id    12.5     \
        amp_load_gm_id   7.0      \
        amp_load_finger  7.0      \
        amp_coupling     2.5      \
        amp_wiring       0.06e-12 \
        amp_node_wiring  0.03e-12 \
        amp_zero_wiring  15e-15   \
        amp_diode_wiring 0.01e-12 \
        amp_input_cap    5.5e-15  \
        shaper_factors   {3.3795 0.8239 0.9174} \
        shaper_impedance 60e3     \
        shaper_segments  4        \
        shaper_input_share 0.7    \
        shaper_c1_wiring 13.4e-15 \
        shaper_c2_wiring 15e-15   \
        blh_current      10e-9    \
        blh_ratio        10       \
        blh_hold_units   4        \
        blh_hold_side    30       \
    ]

    # Kit constants of the passives, from the combined sky130 models
    variable mim_area_cap  2e-15
    variable mim_grow      0.15
    variable poly_sheet    2000.0
    variable poly_width    0.69
    variable poly_shrink   0.056
    variable poly_lshrink  0.0592
    variable poly_head     188.2
}

# ---------------------------------------------------------------------------
# Passives
# ---------------------------------------------------------------------------

# cap_mim_m3_1 is C = ca (w + dw)(l + dw), square plates on a 10 nm grid
proc ::pecshaper::sizing::mim_side {capacitance} {
    variable mim_area_cap
    variable mim_grow
    set side [expr {sqrt($capacitance / $mim_area_cap) - $mim_grow}]
    return [format %.2f [expr {round($side * 100.0) / 100.0}]]
}

proc ::pecshaper::sizing::mim_value {width length} {
    variable mim_area_cap
    variable mim_grow
    return [expr {$mim_area_cap * ($width + $mim_grow) * ($length + $mim_grow)}]
}

# res_xhigh_po_0p69: two heads plus the body of the effective length
proc ::pecshaper::sizing::poly_terms {} {
    variable poly_width
    variable poly_shrink
    variable poly_head
    set width [expr {$poly_width - $poly_shrink}]
    return [list $width [expr {$poly_head / ($width + 1.41)}]]
}

proc ::pecshaper::sizing::poly_value {length} {
    variable poly_sheet
    variable poly_lshrink
    lassign [poly_terms] width head
    return [expr {2.0 * $head + $poly_sheet * ($length - $poly_lshrink) / $width}]
}

proc ::pecshaper::sizing::poly_length {resistance} {
    variable poly_sheet
    variable poly_lshrink
    lassign [poly_terms] width head
    set length [expr {($resistance - 2.0 * $head) * $width / $poly_sheet + $poly_lshrink}]
    if {$length < 0.5} {
        error "resistor of $resistance Ohm is shorter than 0.5 um of xhigh_po"
    }
    return [format %.2f [expr {round($length * 100.0) / 100.0}]]
}

# ---------------------------------------------------------------------------
# Transistors
# ---------------------------------------------------------------------------

# Width for a current at a gm/Id, with a whole number of fingers of at
# most the given finger width, each finger on a 0.5 um grid
proc ::pecshaper::sizing::fet_for {type length current efficiency finger} {
    set point [::pecshaper::devices::at_gm_id $type $length $efficiency]
    set width [expr {$current / [dict get $point id_w]}]
    set fingers [expr {max(1, int(ceil($width / $finger)))}]
    set each [expr {max(1.0, round(2.0 * $width / $fingers) / 2.0)}]
    return [list [expr {$each * $fingers}] $length $fingers]
}

# Operating point of a sized device. The drain junction scales with the
# share of fingers that end on a drain, as in the symbols' ad formula.
proc ::pecshaper::sizing::fet_point {type size current} {
    lassign $size width length fingers
    set point [::pecshaper::devices::at_density $type $length [expr {$current / $width}]]
    set drains [expr {double(($fingers + 1) / 2) / $fingers}]
    dict set point gm   [expr {[dict get $point gm_id] * $current}]
    dict set point gds  [expr {[dict get $point gds_id] * $current}]
    dict set point cgg  [expr {[dict get $point cgg_w] * $width}]
    dict set point cdd  [expr {([dict get $point cdd_w] + $drains * [dict get $point cjd_w]) * $width}]
    return $point
}

# The same width in a given number of fingers, each on a 0.5 um grid
proc ::pecshaper::sizing::fingered {size fingers} {
    lassign $size width length
    set each [expr {max(1.0, round(2.0 * $width / $fingers) / 2.0)}]
    return [list [expr {$each * $fingers}] $length $fingers]
}

proc ::pecshaper::sizing::effective_gm {input cascode} {
    set gm [dict get $input gm]
    set gds [dict get $input gds]
    set source [dict get $cascode gm]
    return [expr {$gm * $source / ($source + $gds)}]
}

proc ::pecshaper::sizing::store {valuesName prefix size} {
    upvar 1 $valuesName values
    lassign $size width length fingers
    dict set values $prefix.w  [number $width]
    dict set values $prefix.l  [number $length]
    dict set values $prefix.nf $fingers
}

proc ::pecshaper::sizing::number {value} {
    set text [format %.4g $value]
    if {[string first e $text] < 0 && [string first . $text] >= 0} {
        set text [string trimright [string trimright $text 0] .]
    }
    return $text
}

# ---------------------------------------------------------------------------
# Charge-sensitive amplifier
# ---------------------------------------------------------------------------

# Of candidates {tau size}, the narrowest size whose tau lies within the
# given fraction of the least tau, whatever the order of the list
proc ::pecshaper::sizing::narrowest {candidates fraction} {
    if {[llength $candidates] == 0} {
        error "no candidate sizes"
    }
    set least [lindex [lsort -real -index 0 $candidates] 0 0]
    set chosen {}
    foreach candidate $candidates {
        lassign $candidate tau size
        if {$tau <= (1.0 + $fraction) * $least} {
            if {$chosen eq "" || [lindex $size 0] < [lindex $chosen 0]} {
                set chosen $size
            }
        }
    }
    return $chosen
}

# Closed-loop time constant of the single-device CSA
proc ::pecshaper::sizing::csa_tau {gm ct cl cf} {
    return [expr {($ct * $cl + $ct * $cf + $cl * $cf) / ($gm * $cf)}]
}

# The CSA's Rf Cf is the shaper's real pole, so Rf comes from the fitted
# pole. Rf is drawn as parallel segments, the shape of a trim array.
proc ::pecshaper::sizing::csa {charge cdet real} {
    variable target
    set current [dict get $target csa_current]
    set values [dict create]

    # feedback network
    set cf [expr {$charge / [dict get $target csa_step]}]
    if {$cf > [dict get $target cf_max]} {
        error "charge $charge C gives a CSA step over [dict get $target csa_step] V with the largest Cf of [dict get $target cf_max] F"
    }
    if {$cf < [dict get $target cf_min]} {
        error "charge $charge C needs a Cf below [dict get $target cf_min] F"
    }

    # Round Cf up, so that the full-scale step stays within its limit. The
    # extracted cell puts the wiring between in and out beside the plate.
    set wiring [dict get $target csa_cf_wiring]
    set side [mim_side [expr {$cf - $wiring}]]
    while {[mim_value $side $side] + $wiring < $cf * (1.0 - 1e-9)} {
        set side [format %.2f [expr {$side + 0.01}]]
    }
    set cfDrawn [expr {[mim_value $side $side] + $wiring}]
    set rf [expr {1.0 / (2.0 * acos(-1) * $real * $cfDrawn)}]
    set segments [dict get $target rf_segments]
    set segment [poly_length [expr {$rf * $segments}]]
    set rfDrawn [expr {[poly_value $segment] / $segments}]

    # Cascodes and load. The load is split into repeated instances, each
    # inside the kit's widest model bin of 1.01 mm.
    set cascodeN [fet_for nfet 0.5 $current 10.0 20.0]
    set cascodeP [fet_for pfet 0.5 $current 10.0 20.0]
    set loadSize [fet_for pfet 2 $current 7.0 20.0]
    lassign $loadSize loadWidth loadLength loadFingers
    set mirror [dict get $target csa_mirror]
    set split [dict get $target csa_load_split]
    set unit [expr {$mirror * $split}]
    # The finger count is rounded up to whole mirror units and the fingers
    # narrowed to keep the width, on a 0.5 um grid
    set loadFingers [expr {$unit * int(ceil(double($loadFingers) / $unit))}]
    set finger [expr {max(1.0, round(2.0 * $loadWidth / $loadFingers) / 2.0)}]
    set loadSize [list [expr {$finger * $loadFingers}] $loadLength $loadFingers]
    set loadWidth [lindex $loadSize 0]
    set partSize [list [expr {$loadWidth / $split}] $loadLength [expr {$loadFingers / $split}]]
    if {[lindex $partSize 0] > 1010.0} {
        error "CSA load instance of [lindex $partSize 0] um is wider than the 1010 um model bin"
    }
    set mirrorSize [list [expr {$loadWidth / $mirror}] $loadLength [expr {$loadFingers / $mirror}]]
    set nPoint [fet_point nfet $cascodeN $current]
    set pPoint [fet_point pfet $cascodeP $current]
    set loadPoint [fet_point pfet $loadSize $current]
    set diodePoint [fet_point pfet $mirrorSize [expr {$current / $mirror}]]
    set load [dict get $target csa_cload]
    set cl [expr {$load + [dict get $nPoint cdd] + [dict get $pPoint cdd]}]

    # The load runs at a lower |Vds| than its diode, both read from tables
    # at 1 V, so the reference is raised by the ratio of their output
    # conductance terms.
    set drop [dict get $target csa_load_drop]
    set shortfall [expr {(1.0 + [dict get $loadPoint gds_id] * ($drop - 1.0)) \
        / (1.0 + [dict get $diodePoint gds_id] * ([dict get $diodePoint vgs] - 1.0))}]
    set ibias [expr {$current / $mirror / $shortfall}]

    # The input width is the one of least time constant at the full
    # current, taking the narrowest one within 2 % of that least value.
    # Its drain current divides between its own gds and the cascode's
    # source.
    set best {}
    for {set fingers 4} {$fingers <= 60} {incr fingers} {
        set size [list [expr {20.0 * $fingers}] 0.5 $fingers]
        if {[catch {fet_point nfet $size $current} point]} {
            continue
        }
        set gm [effective_gm $point $nPoint]
        set ct [expr {$cdet + [dict get $point cgg]}]
        lappend best [list [csa_tau $gm $ct $cl $cfDrawn] $size]
    }
    if {[llength $best] == 0} {
        error "no input device width found in the nfet table"
    }
    set inputSize [narrowest $best 0.02]
    set input [fet_point nfet $inputSize $current]

    # The offset current through Rf lifts the output to its rest. A replica
    # of the offset sink on the same gate feeds a PMOS mirror that returns
    # the same current into the load's node, so the input device keeps the
    # load's current whatever the holder sets.
    set rest [dict get $target csa_rest]
    set ioff [expr {($rest - [dict get $input vgs]) / $rfDrawn}]
    if {$ioff <= 0 || $ioff > 0.8 * $current} {
        error "CSA rest of $rest V needs an offset current of [format %.3g $ioff] A, outside 0 to 0.8 of the input current of $current A"
    }
    set device $current

    # Bias voltages at the ports. The tables hold Vsb = 0, so the cascodes
    # get an allowance for their raised threshold.
    set allowance [dict get $target body_allowance]
    set vcasn [expr {[dict get $target csa_drain_floor] + [dict get $nPoint vgs] + $allowance}]
    set vcaspDrop [expr {[dict get $target csa_load_drop] + [dict get $pPoint vgs] + $allowance}]

    # The offset sink's gate is the baseline holder's output. The replica
    # and the return mirror's diode are one finger of the sink and of the
    # return source, so the return branch costs a tenth of Ioff.
    set ratio [dict get $target csa_return_ratio]
    set offset [fingered [fet_for nfet 1 $ioff 6.0 10.0] $ratio]
    set offsetPoint [fet_point nfet $offset $ioff]
    set returnSize [fingered [fet_for pfet 1 $ioff 6.0 10.0] $ratio]
    set replicaSize [list [expr {[lindex $offset 0] / $ratio}] 1 1]
    set diodeSize [list [expr {[lindex $returnSize 0] / $ratio}] 1 1]

    # time constant as drawn, at the input device's own current
    set ct [expr {$cdet + [dict get $input cgg] + [dict get $offsetPoint cdd]}]
    set gm [effective_gm $input $nPoint]
    set tau [csa_tau $gm $ct $cl $cfDrawn]

    dict set values csa.current    [number $current]
    dict set values csa.device     [number $device]
    dict set values csa.ibias      [number $ibias]
    dict set values csa.ioff       [number $ioff]
    dict set values csa.rest       [number $rest]
    dict set values csa.vcasn      [number $vcasn]
    dict set values csa.vcasp_drop [number $vcaspDrop]
    dict set values csa.cload      [number $load]
    dict set values csa.gm         [number $gm]
    dict set values csa.ct         [number $ct]
    dict set values csa.cl         [number $cl]
    dict set values csa.tau        [number $tau]
    store values csa.in $inputSize
    store values csa.cn $cascodeN
    store values csa.cp $cascodeP
    store values csa.ld $partSize
    dict set values csa.ld.count $split
    store values csa.mr $mirrorSize
    store values csa.os $offset
    store values csa.or $replicaSize
    store values csa.op $returnSize
    store values csa.pr $diodeSize
    dict set values csa.cf.w [number $side]
    dict set values csa.cf.l [number $side]
    dict set values csa.rf.l [number $segment]
    dict set values csa.rf.segments $segments

    set report [list \
        [list csa.cf "Cf" $cf $cfDrawn F] \
        [list csa.rf "Rf" $rf $rfDrawn Ohm]]
    return [list $values $report]
}

# ---------------------------------------------------------------------------
# A2 amplifier of the biquad
# ---------------------------------------------------------------------------

# Complex numbers as {re im}
proc ::pecshaper::sizing::complex_product {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc ::pecshaper::sizing::complex_quotient {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    return [list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]]
}

proc ::pecshaper::sizing::complex_sum {args} {
    set re 0.0
    set im 0.0
    foreach value $args {
        set re [expr {$re + [lindex $value 0]}]
        set im [expr {$im + [lindex $value 1]}]
    }
    return [list $re $im]
}

proc ::pecshaper::sizing::complex_negative {a} {
    return [list [expr {-[lindex $a 0]}] [expr {-[lindex $a 1]}]]
}

proc ::pecshaper::sizing::determinant {m} {
    lassign $m r0 r1 r2
    set terms {}
    foreach {i j k sign} {0 1 2 1 1 2 0 1 2 0 1 1 0 2 1 -1 1 0 2 -1 2 1 0 -1} {
        set term [complex_product [complex_product [lindex $r0 $i] [lindex $r1 $j]] [lindex $r2 $k]]
        if {$sign < 0} {
            set term [complex_negative $term]
        }
        lappend terms $term
    }
    return [complex_sum {*}$terms]
}

# Open-loop gain of A2 at one frequency, from the nodal equations of o1, z
# and out. The first stage drives o1 with gm times the mirror: the diode
# pole on both halves and the NMOS mirror's pole on one half.
proc ::pecshaper::sizing::amp_gain {model frequency} {
    dict with model {}
    set w [expr {2.0 * acos(-1) * $frequency}]
    set diode [complex_quotient {1.0 0.0} [list 1.0 [expr {$frequency / $diodePole}]]]
    set half [complex_quotient {1.0 0.0} [list 1.0 [expr {$frequency / $mirrorPole}]]]
    set mirror [complex_product $diode [list [expr {(1.0 + [lindex $half 0]) / 2.0}] [expr {[lindex $half 1] / 2.0}]]]
    set drive [complex_product [list $gm 0.0] $mirror]

    set g [expr {1.0 / $rz}]
    set yo1 [list [expr {$go1 + $g}] [expr {$w * $co1}]]
    set yz  [list $g [expr {$w * ($cc + $cz)}]]
    set yout [list $gout [expr {$w * ($cc + $cout)}]]
    set coupling [list 0.0 [expr {-$w * $cc}]]
    set matrix [list \
        [list $yo1 [list [expr {-$g}] 0.0] {0.0 0.0}] \
        [list [list [expr {-$g}] 0.0] $yz $coupling] \
        [list [list $gmOut 0.0] $coupling $yout]]
    set column [list $drive {0.0 0.0} {0.0 0.0}]
    set replaced {}
    foreach row $matrix value $column {
        lappend replaced [lreplace $row 2 2 $value]
    }
    return [complex_negative [complex_quotient [determinant $replaced] [determinant $matrix]]]
}

# Unity-gain frequency and phase margin of the model, by bisection on a
# logarithmic scale between 1 MHz and 10 GHz
proc ::pecshaper::sizing::amp_crossing {model} {
    set magnitude {{value} {expr {hypot([lindex $value 0], [lindex $value 1])}}}
    set low 1e6
    set high 1e10
    if {[apply $magnitude [amp_gain $model $low]] <= 1.0 || [apply $magnitude [amp_gain $model $high]] >= 1.0} {
        error "A2 model does not cross unity gain between 1 MHz and 10 GHz"
    }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {[apply $magnitude [amp_gain $model $middle]] > 1.0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set gain [amp_gain $model $low]
    set margin [expr {180.0 + 180.0 / acos(-1) * atan2([lindex $gain 1], [lindex $gain 0])}]
    # a lag past 180 degrees comes back from atan2 as a lead
    if {$margin > 180.0} {
        set margin [expr {$margin - 360.0}]
    }
    return [list $low $margin]
}

# Current of a mirror output against its diode, from the tables' output
# conductance at |Vds| = 1 V
proc ::pecshaper::sizing::mirrored {current point diode output} {
    set slope [dict get $point gds_id]
    return [expr {$current * (1.0 + $slope * ($output - 1.0)) / (1.0 + $slope * ($diode - 1.0))}]
}

# Current-mirror OTA into an NMOS common-source output. The output's PMOS
# source has its gate held to VDD by Ccb, so the output does not follow
# VDD. Mpc and Mpd sit at a larger |Vds| than their diodes and carry more
# than the pair, which the budget counts.
proc ::pecshaper::sizing::amp {peaking cload} {
    variable target
    set total  [dict get $target amp_current]
    set bias   [dict get $target amp_bias_current]
    set supply [dict get $target amp_supply]
    set rest   [dict get $target csa_rest]
    set values [dict create]

    # bias diode, tail and the load's bias branch share one finger
    set biasSize [fet_for nfet 2 $bias 8.0 20.0]
    lassign $biasSize biasWidth sourceLength biasFingers
    set finger [expr {$biasWidth / $biasFingers}]
    set wanted [expr {[dict get $target amp_tail_share] * ($total - 2.0 * $bias)}]
    set tailFingers [expr {max(2, int(round($biasFingers * $wanted / $bias)))}]
    set tailSize [list [expr {$finger * $tailFingers}] $sourceLength $tailFingers]
    set tail [expr {$bias * $tailFingers / $biasFingers}]
    set biasPoint [fet_point nfet $biasSize $bias]

    # output device first, because o1 sits at its Vgs
    set outEfficiency [dict get $target amp_out_gm_id]
    set outVgs [dict get [::pecshaper::devices::at_gm_id nfet 0.5 $outEfficiency] vgs]

    # first stage
    set half [expr {$tail / 2.0}]
    set pairSize [fet_for nfet [dict get $target amp_pair_length] $half [dict get $target amp_pair_gm_id] 10.0]
    set pair [fet_point nfet $pairSize $half]
    set diodeSize [fet_for pfet 0.5 $half [dict get $target amp_mirror_gm_id] 10.0]
    set diode [fet_point pfet $diodeSize $half]
    set branch [mirrored $half $diode [dict get $diode vgs] [expr {$supply - $outVgs}]]
    set mirrorOut [fet_point pfet $diodeSize $branch]
    set sinkSize [fet_for nfet 1 $branch [dict get $target amp_sink_gm_id] 5.0]
    set sink [fet_point nfet $sinkSize $branch]

    # The load and its diode have fingers of at least 7 um at L = 2 um,
    # where the kit gives one finger and many the same current per finger.
    set loadSize [fet_for pfet 2 $bias [dict get $target amp_load_gm_id] 20.0]
    set loadFinger [expr {max([lindex $loadSize 0], [dict get $target amp_load_finger])}]
    set loadDiodeSize [list $loadFinger 2 1]
    set loadDiode [fet_point pfet $loadDiodeSize $bias]
    set feed [mirrored $bias $biasPoint [dict get $biasPoint vgs] [expr {$supply - [dict get $loadDiode vgs]}]]
    set loadDiode [fet_point pfet $loadDiodeSize $feed]
    set perFinger [mirrored $feed $loadDiode [dict get $loadDiode vgs] [expr {$supply - $rest}]]
    set left [expr {$total - $bias - $feed - $tail - 2.0 * $branch}]
    set loadFingers [expr {int(floor($left / $perFinger))}]
    if {$loadFingers < 2} {
        error [format "A2 at %.3g A leaves %.3g A for its output stage" $total $left]
    }
    set output [expr {$loadFingers * $perFinger}]
    set loadSize [list [expr {$loadFinger * $loadFingers}] 2 $loadFingers]
    set load [fet_point pfet $loadSize $output]
    set outSize [fet_for nfet 0.5 $output $outEfficiency 10.0]
    set outPoint [fet_point nfet $outSize $output]

    # nodes of the small-signal model. o1 holds Mout's gate, both drains
    # and its wiring; the diode node both PMOS gates, two drains and its
    # wiring; nd both NMOS gates and two drains.
    set twoPi [expr {2.0 * acos(-1)}]
    set diodeWiring [dict get $target amp_diode_wiring]
    set co1 [expr {[dict get $outPoint cgg] + [dict get $mirrorOut cdd] + [dict get $sink cdd] \
        + [dict get $target amp_node_wiring]}]
    set cout [expr {$cload + [dict get $target amp_wiring] + [dict get $outPoint cdd] + [dict get $load cdd]}]
    set cda [expr {[dict get $diode cgg] + [dict get $mirrorOut cgg] + [dict get $diode cdd] \
        + [dict get $pair cdd] + $diodeWiring}]
    set cnd [expr {2.0 * [dict get $sink cgg] + [dict get $sink cdd] + [dict get $mirrorOut cdd] + $diodeWiring}]
    set diodeGm [dict get $diode gm]
    set gm [expr {[dict get $pair gm] * $branch / $half \
        * $diodeGm / ($diodeGm + [dict get $diode gds] + [dict get $pair gds])}]
    set gmOut [dict get $outPoint gm]

    # The Miller frequency is amp_split times the output pole. Rz puts the
    # zero at amp_zero times that pole, a little above it, because at
    # -40 C the pair's gm and so the crossing rise by half while Rz, and
    # the pole it makes with o1, stay.
    set pole [expr {$gmOut / ($twoPi * $cout)}]
    set cc [expr {$gm / ($twoPi * [dict get $target amp_split] * $pole)}]
    set ccSide [mim_side $cc]
    set ccDrawn [mim_value $ccSide $ccSide]
    set rz [expr {1.0 / $gmOut + 1.0 / ($twoPi * [dict get $target amp_zero] * $pole * $ccDrawn)}]
    set rzLength [poly_length $rz]
    set rzDrawn [poly_value $rzLength]

    set model [dict create gm $gm gmOut $gmOut rz $rzDrawn cc $ccDrawn co1 $co1 \
        cz [dict get $target amp_zero_wiring] cout $cout \
        go1 [expr {[dict get $mirrorOut gds] + [dict get $sink gds]}] \
        gout [expr {[dict get $outPoint gds] + [dict get $load gds]}] \
        diodePole [expr {$diodeGm / ($twoPi * $cda)}] \
        mirrorPole [expr {[dict get $sink gm] / ($twoPi * $cnd)}]]
    lassign [amp_crossing $model] unity margin

    # Ccb holds the load's gate to VDD. Rb with Ccb and that gate keeps
    # the bias diode's noise out for four peaking times.
    set gate [dict get $load cgg]
    set cb [expr {[dict get $target amp_coupling] * $gate}]
    set cbSide [mim_side $cb]
    set cbDrawn [mim_value $cbSide $cbSide]
    set rb [expr {4.0 * $peaking / ($cbDrawn + $gate)}]
    set rbLength [poly_length $rb]

    dict set values amp.current  [number [expr {$bias + $tail + $feed + 2.0 * $branch + $output}]]
    dict set values amp.ibias    [number $bias]
    dict set values amp.itail    [number $tail]
    dict set values amp.ibranch  [number $branch]
    dict set values amp.ifeed    [number $feed]
    dict set values amp.iout     [number $output]
    dict set values amp.cload    [number $cload]
    dict set values amp.gm_pair  [number [dict get $pair gm]]
    dict set values amp.gm_out   [number $gmOut]
    dict set values amp.unity    [number $unity]
    dict set values amp.margin   [number $margin]
    dict set values amp.next     [number [expr {1.0 / ($twoPi * $rzDrawn * $co1)}]]
    dict set values amp.pole     [number $pole]
    store values amp.bias $biasSize
    store values amp.tail $tailSize
    store values amp.pair $pairSize
    store values amp.pm   $diodeSize
    store values amp.nm   $sinkSize
    store values amp.out  $outSize
    store values amp.ld   $loadSize
    store values amp.bp   $loadDiodeSize
    dict set values amp.cc.w [number $ccSide]
    dict set values amp.cc.l [number $ccSide]
    dict set values amp.rz.l [number $rzLength]
    dict set values amp.cb.w [number $cbSide]
    dict set values amp.cb.l [number $cbSide]
    dict set values amp.rb.l [number $rbLength]

    set report [list \
        [list amp.cc "Cc" $cc $ccDrawn F] \
        [list amp.rz "Rz" $rz $rzDrawn Ohm] \
        [list amp.cb "Cb" $cb $cbDrawn F] \
        [list amp.rb "Rb" $rb [poly_value $rbLength] Ohm]]
    return [list $values $report]
}

# ---------------------------------------------------------------------------
# Shaper
# ---------------------------------------------------------------------------

# Unity-gain Sallen-Key with A2 as its follower, R1 and R2 as series
# segments. R1 takes 0.7 of R1 + R2, because the CSA's edge reaches the
# output through R1 and C1 ahead of the pulse, as a lobe that falls as R1
# grows. A2's gate sits on C2, so its input capacitance is taken off the
# drawn plate.
proc ::pecshaper::sizing::shaper {f0 q} {
    variable target
    set values [dict create]
    set w0 [expr {2.0 * acos(-1) * $f0}]
    set r [dict get $target shaper_impedance]
    set share [dict get $target shaper_input_share]
    set segments [dict get $target shaper_segments]
    set segment1 [poly_length [expr {2.0 * $r * $share / $segments}]]
    set segment2 [poly_length [expr {2.0 * $r * (1.0 - $share) / $segments}]]
    set r1 [expr {$segments * [poly_value $segment1]}]
    set r2 [expr {$segments * [poly_value $segment2]}]
    set c1 [expr {$q * ($r1 + $r2) / ($w0 * $r1 * $r2)}]
    set c2 [expr {1.0 / ($q * $w0 * ($r1 + $r2))}]
    # The extracted cell puts wiring beside each plate (m to out, ap to VSS)
    set plate1 [expr {$c1 - [dict get $target shaper_c1_wiring]}]
    set plate2 [expr {$c2 - [dict get $target amp_input_cap] - [dict get $target shaper_c2_wiring]}]
    set c1Side [mim_side $plate1]
    set c2Side [mim_side $plate2]
    set c1Drawn [expr {[mim_value $c1Side $c1Side] + [dict get $target shaper_c1_wiring]}]
    set c2Drawn [expr {[mim_value $c2Side $c2Side] + [dict get $target shaper_c2_wiring]}]

    # Baseline holder: a PMOS-input transconductor at about 1 nA that
    # integrates on the hold plates at the offset sink's gate. The kit
    # shifts the threshold with the total width of a device, so the tail
    # and its diode have equal 5 um fingers.
    set holdSide [dict get $target blh_hold_side]
    set units [dict get $target blh_hold_units]
    set ratio [dict get $target blh_ratio]
    dict set values shaper.r1.l       [number $segment1]
    dict set values shaper.r2.l       [number $segment2]
    dict set values shaper.r.segments $segments
    dict set values shaper.c1.w       [number $c1Side]
    dict set values shaper.c1.l       [number $c1Side]
    dict set values shaper.c2.w       [number $c2Side]
    dict set values shaper.c2.l       [number $c2Side]
    dict set values shaper.vref       [number [dict get $target csa_rest]]
    dict set values shaper.iblh       [number [dict get $target blh_current]]
    dict set values shaper.hold       [number [expr {$units * [mim_value $holdSide $holdSide]}]]
    foreach {name size} [list \
        bp [list 2 4 1] \
        bl [list 2 4 1] \
        bt [list 5 4 1] \
        bd [list [expr {5 * $ratio}] 4 $ratio]] {
        store values shaper.$name $size
    }
    dict set values shaper.ch.w     [number $holdSide]
    dict set values shaper.ch.l     [number $holdSide]
    dict set values shaper.ch.count $units

    set report [list \
        [list shaper.r1 "R1" [expr {2.0 * $r * $share}] $r1 Ohm] \
        [list shaper.r2 "R2" [expr {2.0 * $r * (1.0 - $share)}] $r2 Ohm] \
        [list shaper.c1 "C1" $c1 $c1Drawn F] \
        [list shaper.c2 "C2" [expr {$c2 - [dict get $target amp_input_cap]}] $c2Drawn F]]
    return [list $values $report $c1Drawn]
}

# ---------------------------------------------------------------------------
# Whole design
# ---------------------------------------------------------------------------

# Poles of the shaper from the fitted factors of the chain study
proc ::pecshaper::sizing::poles {peaking} {
    variable target
    set poles [::pecshaper::fit::poles $peaking [dict get $target shaper_factors]]
    return [::pecshaper::fit::pole_figures $poles]
}

proc ::pecshaper::sizing::design {peaking charge cdet} {
    variable target
    set values [dict create \
        design.peaking [number $peaking] \
        design.charge  [number $charge]  \
        design.cdet    [number $cdet]]
    lassign [poles $peaking] real f0 q
    dict set values shaper.real [number $real]
    dict set values shaper.f0   [number $f0]
    dict set values shaper.q    [number $q]
    lassign [csa $charge $cdet $real] csaValues csaReport
    lassign [shaper $f0 $q] shaperValues shaperReport c1
    lassign [amp $peaking [expr {[dict get $target amp_cload] + $c1}]] ampValues ampReport
    return [list [dict merge $values $csaValues $ampValues $shaperValues] [concat $csaReport $ampReport $shaperReport]]
}
