# ---------------------------------------------------------------------------
# csa.tcl   layout of the charge-sensitive amplifier
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] lib.tcl]

::pecshaper::layout::run csa {
namespace eval ::pecshaper::layout {

    load_params sizing/default.params
    load csa

    # -----------------------------------------------------------------------
    # Sizes
    # -----------------------------------------------------------------------

    lassign [mos_size csa.in] in_w in_l in_nf
    lassign [mos_size csa.cn] cn_w cn_l cn_nf
    lassign [mos_size csa.cp] cp_w cp_l cp_nf
    lassign [mos_size csa.ld] ld_w ld_l ld_nf
    lassign [mos_size csa.mr] mr_w mr_l mr_nf
    lassign [mos_size csa.os] os_w os_l os_nf
    lassign [mos_size csa.or] or_w or_l or_nf
    lassign [mos_size csa.op] op_w op_l op_nf
    lassign [mos_size csa.pr] pr_w pr_l pr_nf
    set ld_count  [param csa.ld.count]
    set cf_w      [param csa.cf.w]
    set cf_l      [param csa.cf.l]
    set rf_l      [param csa.rf.l]
    set rf_count  [param csa.rf.segments]
    set rf_w      0.69
    if {![string is integer -strict $rf_count] || $rf_count < 1} {
        error "parameter csa.rf.segments must be a positive integer, got '$rf_count'"
    }

    # The load is drawn as one row for each of Mld1 and Mld2
    if {$ld_count != 2} {
        error "csa.ld.count must be 2 (one row for each of Mld1 and Mld2), got '$ld_count'"
    }

    # -----------------------------------------------------------------------
    # Floorplan
    # -----------------------------------------------------------------------

    set rail        2.0
    set edge        3.0
    set gap_n       1.2
    set gap_pair    0.8
    set gap_strap   2.4
    set gap_rows    1.6
    set gap_wells   3.5
    set gap_columns 3.2
    set gap_return  1.5

    lassign [resistor_extent $rf_w $rf_l $rf_count] rf_width rf_height
    lassign [mos_extent n $in_w $in_l $in_nf] in_width in_height
    lassign [mos_extent n $cn_w $cn_l $cn_nf] cn_width cn_height
    lassign [mos_extent p $cp_w $cp_l $cp_nf] cp_width cp_height
    lassign [mos_extent n $os_w $os_l $os_nf] os_width os_height
    lassign [mos_extent n $or_w $or_l $or_nf] or_width or_height
    lassign [mos_extent p $mr_w $mr_l $mr_nf] mr_width mr_height
    lassign [mos_extent p $ld_w $ld_l $ld_nf] ld_width ld_height
    lassign [mos_extent p $op_w $op_l $op_nf] op_width op_height
    lassign [mos_extent p $pr_w $pr_l $pr_nf] pr_width pr_height
    lassign [mim_extent $cf_w $cf_l] mim_width mim_height

    # Lower band, left to right: Min, Mcn, Rf over Mos with Mor beside it,
    # Ccf, then Mps, Mpr and Mmr in a well of their own. Mcn sits under
    # Mcp, so that out stays between Mcn, Rf and Ccf and only in crosses a
    # device (Mcn, on metal4).
    set in_x0  [expr {$edge}]
    set cn_x0  [expr {$in_x0 + $in_width + $gap_strap}]
    set rf_x0  [expr {$cn_x0 + $cn_width + $gap_n}]
    set rf_column [expr {max($rf_width, $os_width)}]
    set column_x  [expr {$rf_x0 + $rf_column / 2.0}]
    set return_x  [expr {$column_x + ($os_width + $or_width) / 2.0 + $gap_pair}]
    set mim_x0 [expr {max($rf_x0 + $rf_column, $return_x + $or_width / 2.0) + $gap_n}]
    set ps_x   [expr {$mim_x0 + $mim_width + $gap_return + $op_width / 2.0}]
    set pr_x   [expr {$ps_x + ($op_width + $pr_width) / 2.0 + $gap_pair}]
    set mr_x   [expr {$pr_x + ($pr_width + $mr_width) / 2.0 + $gap_n}]

    # Upper band: Mcp right-aligned over Mcn, then the Mld1 row with the
    # Mld2 row above it
    set cascode_x [expr {$cn_x0 + $cn_width - $cp_width / 2.0}]
    set load_x0   [expr {$cascode_x + $cp_width / 2.0 + $gap_columns}]
    set load_x1   [expr {$load_x0 + $ld_width}]

    set band_1 [expr {$rail + 1.0}]

    # The return PMOS keep 2 um clear at the bottom of the band for the
    # hold bar, which passes under them to the right edge
    set band_1_height [expr {max($in_height, $cn_height, $mim_height,
                                 $rf_height + $gap_n + max($os_height, $or_height),
                                 max($op_height, $pr_height, $mr_height) + 2.0)}]
    set band_2 [expr {$band_1 + $band_1_height + $gap_wells}]
    set band_3 [expr {$band_2 + $ld_height + $gap_rows}]
    set band_2_height [expr {max($cp_height, $band_3 + $ld_height - $band_2)}]
    set top [expr {$band_2 + $band_2_height + 1.0}]
    set side_x [expr {max($load_x1, $mr_x + $mr_width / 2.0) + 1.0}]
    set right  [expr {$side_x + $edge - 1.0}]
    set band_1_middle [expr {$band_1 + $band_1_height / 2.0}]
    set band_1_top [expr {$band_1 + $band_1_height}]

    # -----------------------------------------------------------------------
    # Devices
    # -----------------------------------------------------------------------

    set in [mos Min n [expr {$in_x0 + $in_width / 2.0}] $band_1_middle $in_w $in_l $in_nf]
    set cn [mos Mcn n [expr {$cn_x0 + $cn_width / 2.0}] $band_1_middle $cn_w $cn_l $cn_nf]

    set rf [resistor Rf sky130_fd_pr__res_xhigh_po_0p69 \
        $column_x [expr {$band_1_top - $rf_height / 2.0}] $rf_w $rf_l $rf_count]
    # Mor is bottom-aligned with Mos, which puts both rows of gate
    # contacts on the hold bar at any replica width
    set os [mos Mos n $column_x [expr {$band_1 + $os_height / 2.0}] $os_w $os_l $os_nf]
    set or [mos Mor n $return_x [expr {$band_1 + $or_height / 2.0}] $or_w $or_l $or_nf]

    set cf [mim Ccf [expr {$mim_x0 + 0.2 + $cf_w / 2.0}] $band_1_middle $cf_w $cf_l]

    # The return PMOS hang from the top of the lower band, next to the
    # Mld1 row that Mps feeds
    set op_y [expr {$band_1_top - $op_height / 2.0}]
    set ps [mos Mps p $ps_x $op_y $op_w $op_l $op_nf]
    set pr [mos Mpr p $pr_x [expr {$band_1_top - $pr_height / 2.0}] $pr_w $pr_l $pr_nf]
    set mr [mos Mmr p $mr_x [expr {$band_1_top - $mr_height / 2.0}] $mr_w $mr_l $mr_nf]

    set cp [mos Mcp p $cascode_x [expr {$band_2 + $cp_height / 2.0}] $cp_w $cp_l $cp_nf]
    set load_x [expr {$load_x0 + $ld_width / 2.0}]
    set lower [mos Mld1 p $load_x [expr {$band_2 + $ld_height / 2.0}] $ld_w $ld_l $ld_nf]
    set upper [mos Mld2 p $load_x [expr {$band_3 + $ld_height / 2.0}] $ld_w $ld_l $ld_nf]

    # one n-well over each PMOS group
    foreach group [list [list $cp $lower $upper] [list $ps $pr $mr]] {
        set well_x0 1e9; set well_y0 1e9; set well_x1 -1e9; set well_y1 -1e9
        foreach device $group {
            lassign [dict get $device outline] xa ya xb yb
            set well_x0 [expr {min($well_x0, $xa)}]; set well_y0 [expr {min($well_y0, $ya)}]
            set well_x1 [expr {max($well_x1, $xb)}]; set well_y1 [expr {max($well_y1, $yb)}]
        }
        rect nwell $well_x0 $well_y0 $well_x1 $well_y1
    }

    # -----------------------------------------------------------------------
    # Supply rails and substrate ties
    # -----------------------------------------------------------------------

    rail 0 $right 0 $rail
    rail 0 $right $top [expr {$top + $rail}]

    # Min's tie is kept short because it faces the bottom gate bar (in)
    foreach {device fraction} [list $in 0.3 $cn 0.8 $os 0.8 $or 0.8] {
        lassign [ring_tie $device bottom $fraction] xa ya xb yb
        rect m1 $xa [expr {$rail - 0.1}] $xb $yb
    }

    # Rf's ring reaches the rail through the ring of Mos
    lassign [ring_tie $rf bottom 0.5] xa ya xb
    lassign [ring_tie $os top 0.5] - - - yb
    rect m1 $xa $ya $xb $yb
    foreach device [list $cp $upper] {
        lassign [ring_tie $device top] xa ya xb yb
        rect m1 $xa $ya $xb [expr {$top + 0.1}]
    }

    # -----------------------------------------------------------------------
    # Feedback resistor: parallel segments, in at the bottom, out at the top
    # -----------------------------------------------------------------------

    # Each segment keeps its own head at the in end, so that a trim switch
    # can later be put in series with it there
    set segments [dict get $rf segments]
    lassign [dict get [lindex $segments 0] bottom] xa ya
    lassign [dict get [lindex $segments end] bottom] - - xb yb
    set in_y [expr {($ya + $yb) / 2.0}]
    rect m1 $xa [expr {$in_y - 0.3}] $xb [expr {$in_y + 0.3}]
    lassign [dict get [lindex $segments 0] top] xa ya
    lassign [dict get [lindex $segments end] top] - - xb yb
    set head_y [expr {($ya + $yb) / 2.0}]
    rect m1 $xa [expr {$head_y - 0.3}] $xb [expr {$head_y + 0.3}]

    # -----------------------------------------------------------------------
    # Input node: Min gates, Rf, Ccf top plate, Mos drain
    # -----------------------------------------------------------------------

    lassign [dict get $in outline] - - in_x1
    set strap_x [expr {$in_x1 + 0.5}]
    set gate_low  [mos_gate_bar $in bottom "" [expr {$strap_x + 0.2}]]
    set gate_high [mos_gate_bar $in top "" [expr {$strap_x + 0.2}]]
    path m1 0.4 [list $strap_x $gate_low $strap_x $gate_high]

    stack_at m1 m4 $strap_x $in_y 0.5
    stack_at m1 m4 $column_x $in_y 0.5
    lassign [dict get $cf top] plate_x0
    rect m4 [expr {$strap_x - 0.3}] [expr {$in_y - 0.4}] [expr {$plate_x0 + 1.0}] [expr {$in_y + 0.4}]

    lassign [dict get $os diff] - os_high
    mos_strap $os 0 [expr {$os_high - 0.9}] [expr {$os_high - 0.2}]
    path m2 0.4 [list $column_x [expr {$os_high - 0.5}] $column_x $in_y]

    # -----------------------------------------------------------------------
    # Min and Mcn: vss, n1
    # -----------------------------------------------------------------------

    # Sources and drains of Min, Mcn, Mcp and Mos are joined on metal2 by
    # narrow bars rather than plates over half the device, because such a
    # plate over the gates and the other columns adds about 15 fF to out
    # and several fF to in and n1.
    lassign [dict get $in diff] diff_low
    set in_middle [dict get $in y]
    mos_strap $in 0 [expr {$diff_low + 0.2}] [expr {$diff_low + 0.9}]
    foreach column [mos_columns $in 0] {
        path m2 0.4 [list $column [expr {$rail - 0.1}] $column [expr {$diff_low + 0.5}]]
    }

    # n1 steps down beside Min, from the upper half of Min (drains) to the
    # lower half of Mcn (sources)
    lassign [dict get $cn diff] - cn_high
    set cn_middle [dict get $cn y]
    set link_x [expr {$in_x1 + 1.4}]
    mos_strap $in 1 [expr {$in_middle + 0.4}] [expr {$in_middle + 1.0}] "" [expr {$link_x + 0.3}]
    mos_strap $cn 0 [expr {$cn_middle - 1.0}] [expr {$cn_middle - 0.4}] [expr {$link_x - 0.3}]
    rect m2 [expr {$link_x - 0.3}] [expr {$cn_middle - 1.0}] [expr {$link_x + 0.3}] [expr {$in_middle + 1.0}]

    # -----------------------------------------------------------------------
    # Mos and Mor: vss, hold
    # -----------------------------------------------------------------------

    foreach device [list $os $or] {
        lassign [dict get $device diff] low
        mos_strap $device 1 [expr {$low + 0.2}] [expr {$low + 0.9}]
        foreach column [mos_columns $device 1] {
            path m2 0.4 [list $column [expr {$rail - 0.1}] $column [expr {$low + 0.5}]]
        }
    }

    # One hold bar takes the gates of both, then runs under Ccf to the
    # right edge
    set hold_y [mos_gate_bar $os bottom [lindex [dict get $os columns] 0] [expr {$right - 0.2}]]

    # -----------------------------------------------------------------------
    # Output node: Mcn and Mcp drains, Rf, Ccf bottom plate
    # -----------------------------------------------------------------------

    mos_strap $cn 1 [expr {$cn_high - 0.9}] [expr {$cn_high - 0.2}]
    lassign [dict get $cp diff] cp_low cp_high
    mos_strap $cp 1 [expr {$cp_low + 0.2}] [expr {$cp_low + 0.9}]
    set columns [mos_columns $cn 1]
    set out_x [expr {([lindex $columns 0] + [lindex $columns end]) / 2.0}]
    rect m2 [expr {$out_x - 0.4}] [expr {$cn_high - 0.9}] [expr {$out_x + 0.4}] [expr {$cp_low + 0.9}]

    set trunk_y [expr {($band_1_top + $band_2) / 2.0}]
    stack_at m2 m3 $out_x $trunk_y 0.6
    stack_at m1 m3 $column_x $head_y 0.5
    lassign [dict get $cf bottom] bottom_x0 - - bottom_y1
    set drop_x [expr {$bottom_x0 + 1.0}]
    path m3 0.6 [list $out_x $trunk_y $drop_x $trunk_y $drop_x [expr {$bottom_y1 - 0.5}]]
    path m3 0.6 [list $column_x $head_y $column_x $trunk_y]

    # -----------------------------------------------------------------------
    # PMOS load: p1, vdd, ibias
    # -----------------------------------------------------------------------

    # Mcp source straight across to the p1 plate of the Mld2 row, which
    # is drawn out to the gap beside Mcp
    mos_strap $cp 0 [expr {$cp_high - 0.9}] [expr {$cp_high - 0.2}]
    lassign [dict get $cp outline] - - cp_x1
    set bridge_x [expr {($cp_x1 + $load_x0) / 2.0}]
    set bridge_half [expr {min(1.6, ($load_x0 - $cp_x1) / 2.0)}]
    lassign [dict get $lower diff] lower_low lower_high
    set lower_middle [dict get $lower y]
    set vdd_x0 [expr {min([lindex [mos_columns $lower 0] 0], [lindex [mos_columns $upper 0] 0]) - 0.2}]
    set vdd_x1 [expr {max([lindex [mos_columns $lower 0] end], [lindex [mos_columns $upper 0] end]) + 0.2}]
    set p1_x0 [expr {min($vdd_x0, [lindex [mos_columns $lower 1] 0] - 0.2)}]
    set p1_x1 [expr {max($vdd_x1, [lindex [mos_columns $upper 1] end] + 0.2)}]
    mos_strap $lower 1 [expr {$lower_low + 0.2}] [expr {$lower_middle - 0.4}] $p1_x0 $p1_x1

    # vdd plate between the rows, with the facing guard rings
    mos_strap $lower 0 [expr {$lower_middle + 0.4}] [expr {$lower_high - 0.2}] $vdd_x0 $vdd_x1
    lassign [ring_tie $lower top 0.9] xa ya xb yb
    cut m1 m2 [expr {max($xa, $vdd_x0) + 0.1}] $ya [expr {min($xb, $vdd_x1) - 0.1}] $yb
    lassign [dict get $upper diff] upper_low upper_high
    set upper_middle [dict get $upper y]
    mos_strap $upper 0 [expr {$upper_low + 0.2}] [expr {$upper_middle - 0.4}] $vdd_x0 $vdd_x1
    lassign [ring_tie $upper bottom 0.9] xa ya xb yb
    cut m1 m2 [expr {max($xa, $vdd_x0) + 0.1}] $ya [expr {min($xb, $vdd_x1) - 0.1}] $yb
    mos_strap $upper 1 [expr {$upper_middle + 0.4}] [expr {$upper_high - 0.2}] \
        [expr {$bridge_x - $bridge_half}] $p1_x1
    set last [lindex [mos_columns $cp 0] end]
    set bridge_y0 [expr {min($cp_high - 0.9, $upper_middle + 0.4)}]
    set bridge_y1 [expr {max($cp_high - 0.2, $upper_middle + 1.1)}]
    rect m2 $last [expr {$cp_high - 0.9}] [expr {$bridge_x + $bridge_half}] [expr {$cp_high - 0.2}]
    rect m2 [expr {$bridge_x - $bridge_half}] $bridge_y0 [expr {$bridge_x + $bridge_half}] $bridge_y1
    rect m2 $vdd_x0 [expr {$lower_middle + 0.4}] $vdd_x1 [expr {$upper_middle - 0.4}]

    # vdd plate out to the metal3 riser beside the rows
    set gap_y [expr {($band_2 + $ld_height + $band_3) / 2.0}]
    set riser_x $side_x
    rect m2 $vdd_x0 [expr {$gap_y - 0.5}] [expr {$riser_x + 0.75}] [expr {$gap_y + 0.5}]
    stack m2 m3 [expr {$riser_x - 0.75}] [expr {$gap_y - 0.5}] [expr {$riser_x + 0.75}] [expr {$gap_y + 0.5}]
    stack m2 m3 [expr {$riser_x - 0.75}] [expr {$top + 0.3}] [expr {$riser_x + 0.75}] [expr {$top + $rail - 0.3}]

    # metal3 straps for p1 between the rows
    set span [expr {$vdd_x1 - $vdd_x0}]
    set p1_low  [expr {($lower_low + $lower_middle) / 2.0}]
    set p1_high [expr {($upper_middle + $upper_high) / 2.0}]
    set p1_straps {}
    foreach fraction {0.1 0.5 0.9} {
        set x [expr {$vdd_x0 + $fraction * $span}]
        lappend p1_straps $x
        stack m2 m3 [expr {$x - 0.75}] [expr {$p1_low - 0.5}] [expr {$x + 0.75}] [expr {$p1_low + 0.5}]
        stack m2 m3 [expr {$x - 0.75}] [expr {$p1_high - 0.5}] [expr {$x + 0.75}] [expr {$p1_high + 0.5}]
        rect m3 [expr {$x - 0.75}] $p1_low [expr {$x + 0.75}] $p1_high
    }

    # ibias: Mld1 and Mld2 gates joined beside the rows
    set bias_x [expr {$load_x0 - 0.6}]
    set bias_y [mos_gate_bar $upper bottom [expr {$bias_x - 0.2}]]
    set lower_bias [mos_gate_bar $lower top [expr {$bias_x - 0.2}] [expr {$right - 0.2}]]
    path m1 0.4 [list $bias_x $lower_bias $bias_x $bias_y]

    # -----------------------------------------------------------------------
    # Offset return: Mor, Mpr, Mps (pr), Mmr
    # -----------------------------------------------------------------------

    # pr leaves Mor upwards beside Rf and runs in the gap under the Mld1
    # row, above out's trunk, so that it passes neither plate of Ccf
    lassign [dict get $or diff] - or_high
    mos_strap $or 0 [expr {$or_high - 0.9}] [expr {$or_high - 0.2}]
    set pr_y [expr {$band_2 - 0.8}]
    set pr_bar [dict get $ps gate_top]
    set pr_drop [lindex [dict get $ps gates] 0]
    set pr_rise [lindex [mos_columns $or 0] 0]
    path m2 0.4 [list $pr_rise [expr {$or_high - 0.5}] $pr_rise $pr_y $pr_drop $pr_y $pr_drop $pr_bar]
    stack_at m1 m2 $pr_drop $pr_bar 0.3

    # The bar is drawn on over Mpr's last drain column, which lies
    # outside its gate when Mpr has one finger
    set bar_x1 [expr {max([lindex [dict get $pr gates] end] + $pr_l / 2.0 - 0.02,
                          [lindex [mos_columns $pr 1] end] + 0.115)}]
    mos_gate_bar $ps top "" $bar_x1
    mos_diode $pr 1 top

    # Mps drains up to the p1 plate of the Mld1 row. A riser that would
    # land just beside one of the p1 straps jogs over onto it instead.
    lassign [dict get $ps diff] - ps_high
    mos_strap $ps 1 [expr {$op_y + 0.4}] [expr {$ps_high - 0.2}]
    set drain_y [expr {($op_y + $ps_high) / 2.0 + 0.1}]
    stack_at m2 m3 $ps_x $drain_y 0.6
    set landing_x $ps_x
    foreach x $p1_straps {
        if {abs($x - $ps_x) < 2.5} {
            set landing_x $x
        }
    }
    set jog_y [expr {$band_1_top + 0.6}]
    stack_at m2 m3 $landing_x $p1_low 0.6
    path m3 0.6 [list $ps_x $drain_y $ps_x $jog_y $landing_x $jog_y $landing_x $p1_low]

    # Mmr drains on its own gate bar, which runs out to ibias beside the
    # Mld1 row
    mos_diode $mr 0 top
    set mr_bar [mos_gate_bar $mr top [expr {[lindex [dict get $mr columns] 0] - 0.2}] [expr {$side_x + 0.2}]]
    path m1 0.4 [list $side_x $mr_bar $side_x $lower_bias]

    # vdd: source plates over the lower halves and the bottom guard rings,
    # joined and taken to the riser beside the rows
    set join_y0 -1e9
    set join_y1 1e9
    foreach {device parity} [list $ps 0 $pr 0 $mr 1] {
        lassign [dict get $device ring] - ring_y0
        set columns [dict get $device columns]
        set plate_x0 [expr {[lindex $columns 0] - 0.2}]
        set plate_x1 [expr {[lindex $columns end] + 0.2}]
        set middle [dict get $device y]
        mos_strap $device $parity [expr {$ring_y0 - 0.2}] [expr {$middle - 0.4}] $plate_x0 $plate_x1
        lassign [ring_tie $device bottom 0.9] xa ya xb yb
        cut m1 m2 [expr {max($xa, $plate_x0) + 0.1}] $ya [expr {min($xb, $plate_x1) - 0.1}] $yb
        set join_y0 [expr {max($join_y0, $ring_y0 - 0.2)}]
        set join_y1 [expr {min($join_y1, $middle - 0.4)}]
    }
    set source_x0 [expr {[lindex [dict get $ps columns] 0] - 0.2}]
    set join_y [expr {($join_y0 + $join_y1) / 2.0}]
    rect m2 $source_x0 $join_y0 [expr {$riser_x + 0.75}] $join_y1
    stack m2 m3 [expr {$riser_x - 0.75}] [expr {$join_y - 0.5}] [expr {$riser_x + 0.75}] [expr {$join_y + 0.5}]
    rect m3 [expr {$riser_x - 0.75}] $join_y [expr {$riser_x + 0.75}] [expr {$top + $rail - 0.3}]

    # -----------------------------------------------------------------------
    # Cascode gates: vcasn, vcasp
    # -----------------------------------------------------------------------

    # vcasn leaves Mcn along the top of Min's guard ring, away from the
    # gates of Min
    lassign [dict get $cn ring] cn_ring_x0
    lassign [dict get $in ring] - - - in_ring_y1
    set vcasn_y [mos_gate_bar $cn top [expr {$cn_ring_x0 - 1.0}]]
    stack_at m1 m2 [expr {$cn_ring_x0 - 0.8}] $vcasn_y 0.4
    path m2 0.4 [list [expr {$cn_ring_x0 - 0.8}] $vcasn_y [expr {$cn_ring_x0 - 0.8}] $in_ring_y1 \
        0.2 $in_ring_y1]

    lassign [dict get $cp ring] cp_ring_x0
    set vcasp_y [mos_gate_bar $cp bottom [expr {$cp_ring_x0 - 1.0}]]
    stack_at m1 m2 [expr {$cp_ring_x0 - 0.8}] $vcasp_y 0.4
    path m2 0.4 [list [expr {$cp_ring_x0 - 0.8}] $vcasp_y 0.2 $vcasp_y]

    # -----------------------------------------------------------------------
    # Ports
    # -----------------------------------------------------------------------

    pin in    1 m4 [expr {$strap_x - 0.3}] [expr {$in_y - 0.4}] [expr {$strap_x + 0.7}] [expr {$in_y + 0.4}]
    pin out   2 m3 [expr {$out_x - 0.3}] [expr {$trunk_y - 0.3}] [expr {$out_x + 0.5}] [expr {$trunk_y + 0.3}]
    pin ibias 3 m1 [expr {$right - 0.8}] [expr {$lower_bias - 0.115}] [expr {$right - 0.2}] [expr {$lower_bias + 0.115}]
    pin hold  4 m1 [expr {$right - 0.8}] [expr {$hold_y - 0.115}] [expr {$right - 0.2}] [expr {$hold_y + 0.115}]
    pin vcasn 5 m2 0.0 [expr {$in_ring_y1 - 0.2}] 0.6 [expr {$in_ring_y1 + 0.2}]
    pin vcasp 6 m2 0.0 [expr {$vcasp_y - 0.2}] 0.6 [expr {$vcasp_y + 0.2}]
    pin vdd   7 m2 0 $top $right [expr {$top + $rail}] power
    pin vss   8 m2 0 0 $right $rail ground

    write_gds csa
}
}

quit -noprompt
