# ---------------------------------------------------------------------------
# sizing.tcl   sizing rules of the CSA and the A2 amplifier
# ---------------------------------------------------------------------------

namespace eval ::pecshaper::sizing {

    # Targets of the default channel. The wiring beside Cf, C1 and C2 and
    # A2's input are those of the first extracted cells and of
    # bench/amp_input.sp.
    variable target [dict create \
        csa_cf           {}       \
        csa_overdrive    1.12     \
        csa_floor        0.6      \
        csa_floor_margin 0.05     \
        csa_large_signal 1.57     \
        csa_supply_low   3.0      \
        csa_current      300e-6   \
        csa_rest         1.95     \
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
        amp_tail_share   0.3      \
        amp_bias_current 5e-6     \
        amp_cload        1e-12    \
        amp_split        1.0      \
        amp_pair_gm_id   15.0     \
        amp_pair_length  0.5      \
        amp_coupling     2.5      \
        amp_wiring       0.06e-12 \
        amp_node_wiring  0.063e-12 \
        amp_input_cap    11e-15   \
        shaper_factors   {3.0983 0.8421 0.8971} \
        shaper_impedance 60e3     \
        shaper_segments  4        \
        shaper_input_share 0.7    \
        shaper_c1_wiring 13.4e-15 \
        shaper_c2_wiring 15e-15   \
        blh_current      10e-9    \
        blh_ratio        10       \
        blh_hold_units   4        \
        blh_hold_side    30       \
        blh_bias_mirror  {5 4}    \
        blh_sink         {4 8}    \
        blh_pair         {8 8}    \
        blh_mirror       {4 20}   \
        blh_cascode      {4 8}    \
        blh_return       {4 12}   \
        blh_offset_limit 4e-3     \
    ]

    # Kit constants of the passives, from the combined sky130 models
    variable mim_area_cap  2e-15
    variable mim_grow      0.15
    variable poly_sheet    2000.0
    variable poly_width    0.69
    variable poly_shrink   0.056
    variable poly_lshrink  0.0592
    variable poly_head     188.2

    # Threshold mismatch of one device in V um, sigma times sqrt(W L)
    variable vth_match {nfet 8.2e-3 pfet 12e-3}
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

# Peak of a unit step that decays with tauf, seen through the CSA's own
# pole tauc: the small-signal CSA excursion per unit Q / Cf
proc ::pecshaper::sizing::excursion {tauf tauc} {
    if {$tauf <= 0 || $tauc <= 0} {
        error "time constants must be positive: $tauf $tauc"
    }
    if {abs($tauf - $tauc) < 1e-6 * $tauf} {
        return [expr {exp(-1.0)}]
    }
    set time [expr {log($tauf / $tauc) * $tauf * $tauc / ($tauf - $tauc)}]
    return [expr {$tauf / ($tauf - $tauc) * (exp(-$time / $tauf) - exp(-$time / $tauc))}]
}

# Input devices of 4 to 60 fingers of 20 um at L = 0.5 um, each with its
# time constant at the full current and a given Cf. Its drain current
# divides between its own gds and the cascode's source.
proc ::pecshaper::sizing::input_choices {current cascode cdet cl cf} {
    set choices {}
    for {set fingers 4} {$fingers <= 60} {incr fingers} {
        set size [list [expr {20.0 * $fingers}] 0.5 $fingers]
        if {[catch {fet_point nfet $size $current} point]} {
            continue
        }
        set gm [effective_gm $point $cascode]
        set ct [expr {$cdet + [dict get $point cgg]}]
        lappend choices [list [csa_tau $gm $ct $cl $cf] $size]
    }
    if {[llength $choices] == 0} {
        error "no input device width found in the nfet table"
    }
    return $choices
}

# Cf from the CSA's large-signal excursion at the overdriven charge. The
# output must stay floor_margin above the cascode floor at the low supply.
# The excursion is the two-pole small-signal one times csa_large_signal,
# the ratio that the chain model gives at the worst of ff, 3.0 V and ss,
# 3.0 V, -40 C, where the MIM is low or the CSA edge fast: 1.5636 at ff,
# 3.0 V with Cf = 0.5024 pF and run 3b's factors, rounded up. The CSA
# pole grows as Cf falls, so Cf and the input device are solved together.
proc ::pecshaper::sizing::feedback_cap {charge real current cascode cdet cl} {
    variable target
    set rest [dict get $target csa_rest]
    set room [expr {$rest - [dict get $target csa_floor] - [dict get $target csa_floor_margin]}]
    if {$room <= 0} {
        error "CSA rest of $rest V leaves no room above the cascode floor"
    }
    set tauf [expr {1.0 / (2.0 * acos(-1) * $real)}]
    set scale [expr {[dict get $target csa_overdrive] * [dict get $target csa_large_signal] * $charge / $room}]
    set cf [expr {$scale * 0.4}]
    for {set step 0} {$step < 50} {incr step} {
        set size [narrowest [input_choices $current $cascode $cdet $cl $cf] 0.02]
        set point [fet_point nfet $size $current]
        set tauc [csa_tau [effective_gm $point $cascode] [expr {$cdet + [dict get $point cgg]}] $cl $cf]
        set next [expr {$scale * [excursion $tauf $tauc]}]
        if {abs($next - $cf) <= 1e-9 * $cf} {
            return $next
        }
        set cf $next
    }

    # A small charge slows the CSA with its small Cf, and Cf then falls
    # with every step instead of settling
    error [format "-charge %g C: Cf from the CSA excursion does not settle in 50 steps (last %.3g F)" $charge $next]
}

# The CSA's Rf Cf is the shaper's real pole, so Rf comes from the fitted
# pole. Rf is drawn as parallel segments, the shape of a trim array.
proc ::pecshaper::sizing::csa {charge cdet real} {
    variable target
    set current [dict get $target csa_current]
    set values [dict create]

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

    # The PMOS cascode must stay in saturation at the rest and the low supply
    set rest [dict get $target csa_rest]
    set drop [dict get $target csa_load_drop]
    set saturation [expr {2.0 / [dict get $pPoint gm_id]}]
    set highest [expr {[dict get $target csa_supply_low] - $drop - $saturation - [dict get $target csa_floor_margin]}]
    if {$rest > $highest} {
        error [format "CSA rest of %g V leaves the PMOS load out of saturation at %g V (highest rest %.3f V)" \
            $rest [dict get $target csa_supply_low] $highest]
    }

    # feedback network
    if {[dict get $target csa_cf] ne ""} {
        set cf [dict get $target csa_cf]
    } else {
        set cf [feedback_cap $charge $real $current $nPoint $cdet $cl]
    }
    if {$cf > [dict get $target cf_max]} {
        error [format "-charge %g C: the CSA excursion at %g times it needs a Cf of %.3g F, above the largest of %g F" \
            $charge [dict get $target csa_overdrive] $cf [dict get $target cf_max]]
    }
    if {$cf < [dict get $target cf_min]} {
        error [format "-charge %g C: the CSA excursion at %g times it needs a Cf of %.3g F, below the smallest of %g F" \
            $charge [dict get $target csa_overdrive] $cf [dict get $target cf_min]]
    }

    # Round Cf up, so that the excursion stays within its room. The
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

    # The load runs at a lower |Vds| than its diode, both read from tables
    # at 1 V, so the reference is raised by the ratio of their output
    # conductance terms.
    set shortfall [expr {(1.0 + [dict get $loadPoint gds_id] * ($drop - 1.0)) \
        / (1.0 + [dict get $diodePoint gds_id] * ([dict get $diodePoint vgs] - 1.0))}]
    set ibias [expr {$current / $mirror / $shortfall}]

    # The input width is the one of least time constant at the full
    # current, taking the narrowest one within 2 % of that least value.
    set inputSize [narrowest [input_choices $current $nPoint $cdet $cl $cfDrawn] 0.02]
    set input [fet_point nfet $inputSize $current]

    # The offset current through Rf lifts the output to its rest. A replica
    # of the offset sink on the same gate feeds a PMOS mirror that returns
    # the same current into the load's node, so the input device keeps the
    # load's current whatever the holder sets.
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

    # planned excursion at the overdriven charge, as Cf was chosen
    set tauf [expr {$rfDrawn * $cfDrawn}]
    set swing [expr {[dict get $target csa_overdrive] * [dict get $target csa_large_signal] \
        * [excursion $tauf $tau] * $charge / $cfDrawn}]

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
    dict set values csa.excursion  [number $swing]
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

# Two-stage Miller amplifier with a class-AB output. The unity-gain
# frequency is set at the output pole and Rz puts the zero onto that pole,
# so the next pole, at Rz and the first-stage node, sets the margin.
proc ::pecshaper::sizing::amp {peaking cload} {
    variable target
    set total [dict get $target amp_current]
    set bias [dict get $target amp_bias_current]
    set tail [expr {[dict get $target amp_tail_share] * ($total - $bias)}]
    set output [expr {$total - $bias - $tail}]
    set values [dict create]

    # current sources share one finger width
    set biasSize [fet_for nfet 2 $bias 8.0 20.0]
    lassign $biasSize biasWidth sourceLength biasFingers
    set finger [expr {$biasWidth / $biasFingers}]
    set tailFingers [expr {int(round($biasFingers * $tail / $bias))}]
    set sinkFingers [expr {int(round($biasFingers * $output / $bias))}]
    set tailSize [list [expr {$finger * $tailFingers}] $sourceLength $tailFingers]
    set sinkSize [list [expr {$finger * $sinkFingers}] $sourceLength $sinkFingers]
    set tail [expr {$bias * $tailFingers / $biasFingers}]
    set output [expr {$bias * $sinkFingers / $biasFingers}]

    # input pair near weak inversion
    set pairSize [fet_for nfet [dict get $target amp_pair_length] [expr {$tail / 2.0}] [dict get $target amp_pair_gm_id] 10.0]
    set pair [fet_point nfet $pairSize [expr {$tail / 2.0}]]

    # mirror load and output device, same finger and length, so the output
    # device carries its current with no systematic offset
    set loadSize [fet_for pfet 0.5 [expr {$tail / 2.0}] 14.0 10.0]
    lassign $loadSize loadWidth loadLength loadFingers
    set outFingers [expr {int(round($loadFingers * 2.0 * $output / $tail))}]
    set outSize [list [expr {$loadWidth / $loadFingers * $outFingers}] $loadLength $outFingers]
    set outPoint [fet_point pfet $outSize $output]

    # compensation
    # The output node's wiring comes from the first extracted layout
    set wiring [dict get $target amp_wiring]
    set pole [expr {[dict get $outPoint gm] / (2.0 * acos(-1) * ($cload + $wiring + [dict get $outPoint cdd]))}]
    set unity [expr {[dict get $target amp_split] * $pole}]
    set cc [expr {[dict get $pair gm] / (2.0 * acos(-1) * $unity)}]
    set ccSide [mim_side $cc]
    set ccDrawn [mim_value $ccSide $ccSide]
    set rz [expr {($ccDrawn + $cload) / ([dict get $outPoint gm] * $ccDrawn)}]
    set rzLength [poly_length $rz]

    # The sink's gate is coupled to the first-stage output, so the sink
    # pulls down harder while the output falls. Its DC bias comes through
    # Rb from the mirror, with a time constant of four peaking times.
    set sinkPoint [fet_point nfet $sinkSize $output]
    set gate [dict get $sinkPoint cgg]
    set cb [expr {[dict get $target amp_coupling] * $gate}]
    set cbSide [mim_side $cb]
    set cbDrawn [mim_value $cbSide $cbSide]
    set rb [expr {4.0 * $peaking / ($cbDrawn + $gate)}]
    set rbLength [poly_length $rb]

    dict set values amp.current  [number [expr {$bias + $tail + $output}]]
    dict set values amp.ibias    [number $bias]
    dict set values amp.cload    [number $cload]
    dict set values amp.gm_pair  [number [dict get $pair gm]]
    dict set values amp.gm_out   [number [dict get $outPoint gm]]
    # Rz and the first-stage node make the next pole. That node holds
    # Mout's gate, Ccb in series with the sink's gate, both drains and its
    # wiring, and it pulls the crossing below gm / 2 pi Cc.
    set loadPoint [fet_point pfet $loadSize [expr {$tail / 2.0}]]
    set node [expr {[dict get $outPoint cgg] + [dict get $pair cdd] + [dict get $loadPoint cdd] \
        + $cbDrawn * $gate / ($cbDrawn + $gate) + [dict get $target amp_node_wiring]}]
    set rzDrawn [poly_value $rzLength]
    set next [expr {1.0 / (2.0 * acos(-1) * $rzDrawn * $node)}]
    set miller [expr {[dict get $pair gm] / (2.0 * acos(-1) * $ccDrawn)}]
    set square [expr {$next * $next * (sqrt(1.0 + 4.0 * $miller * $miller / ($next * $next)) - 1.0) / 2.0}]
    dict set values amp.unity    [number [expr {sqrt($square)}]]
    dict set values amp.next     [number $next]
    dict set values amp.pole     [number $pole]
    store values amp.pair $pairSize
    store values amp.load $loadSize
    store values amp.out  $outSize
    store values amp.sink $sinkSize
    store values amp.tail $tailSize
    store values amp.bias $biasSize
    dict set values amp.cc.w [number $ccSide]
    dict set values amp.cc.l [number $ccSide]
    dict set values amp.rz.l [number $rzLength]
    dict set values amp.cb.w [number $cbSide]
    dict set values amp.cb.l [number $cbSide]
    dict set values amp.rb.l [number $rbLength]

    set report [list \
        [list amp.cc "Cc" $cc $ccDrawn F] \
        [list amp.rz "Rz" $rz [poly_value $rzLength] Ohm] \
        [list amp.cb "Cb" $cb $cbDrawn F] \
        [list amp.rb "Rb" $rb [poly_value $rbLength] Ohm]]
    return [list $values $report]
}

# ---------------------------------------------------------------------------
# Shaper
# ---------------------------------------------------------------------------

# Holder devices as {width length fingers}. The kit shifts the threshold
# with the total width of a device, so the 10:1 mirror and its diode have
# equal fingers.
proc ::pecshaper::sizing::holder_sizes {} {
    variable target
    set ratio [dict get $target blh_ratio]
    lassign [dict get $target blh_bias_mirror] finger length
    set sizes [list \
        bd [list [expr {$finger * $ratio}] $length $ratio] \
        br [list $finger $length 1]]
    foreach {name key} {bt blh_sink bi blh_pair bu blh_mirror bk blh_cascode bl blh_return} {
        lassign [dict get $target $key] width length
        lappend sizes $name [list $width $length 1]
    }
    return $sizes
}

# Random offset of the holder at its input, sigma in V, from the threshold
# mismatch of the pair, the two PMOS mirrors and the NMOS mirror. Every
# device runs in weak inversion at about the same gm/Id, so each pair of
# devices counts at its own threshold spread.
proc ::pecshaper::sizing::holder_offset {} {
    variable target
    variable vth_match
    set sum 0.0
    foreach {key type count} {blh_pair nfet 1 blh_mirror pfet 2 blh_return nfet 1} {
        lassign [dict get $target $key] width length
        if {![string is double -strict $width] || ![string is double -strict $length] \
                || $width <= 0 || $length <= 0} {
            error "holder size $key is not a positive width and length: [dict get $target $key]"
        }
        set sum [expr {$sum + $count * 2.0 * [dict get $vth_match $type] ** 2 / ($width * $length)}]
    }
    set sigma [expr {sqrt($sum)}]
    set limit [dict get $target blh_offset_limit]
    if {$sigma > $limit} {
        error "holder offset sigma of [format %.3g $sigma] V is over the limit of $limit V"
    }
    return $sigma
}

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

    # Baseline holder, an NMOS-input transconductor at 1 nA. Its PMOS
    # outputs are cascoded from a stack of two diodes, so that both sides
    # see the same drain voltage whatever level hold takes.
    set holdSide [dict get $target blh_hold_side]
    set units [dict get $target blh_hold_units]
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
    foreach {name size} [holder_sizes] {
        store values shaper.$name $size
    }
    dict set values shaper.offset   [number [holder_offset]]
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
