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
    lassign [mos_size csa.od] od_w od_l od_nf
    set cf_w      [param csa.cf.w]
    set cf_l      [param csa.cf.l]
    set rf_l      [param csa.rf.l]
    set rf_count  [param csa.rf.segments]
    set rf_w      0.69
    if {![string is integer -strict $rf_count] || $rf_count < 1} {
        error "parameter csa.rf.segments must be a positive integer, got '$rf_count'"
    }

    # The mirror shares one gate bar with the load
    if {abs($mr_w - $ld_w) > 0.001} {
        error "csa.mr and csa.ld need the same finger width, got $mr_w and $ld_w"
    }

    # The load is split in two halves around the mirror diode
    set ld_left  [expr {$ld_nf / 2}]
    set ld_right [expr {$ld_nf - $ld_left}]

    # -----------------------------------------------------------------------
    # Floorplan
    # -----------------------------------------------------------------------

    set rail        2.0
    set edge        3.0
    set gap_n       1.2
    set gap_p       2.0
    set gap_bands   2.5
    set gap_wells   3.5
    set gap_columns 3.2

    lassign [resistor_extent $rf_w $rf_l $rf_count] rf_width rf_height
    lassign [mos_extent n $in_w $in_l $in_nf] in_width in_height
    lassign [mos_extent n $cn_w $cn_l $cn_nf] cn_width cn_height
    lassign [mos_extent p $cp_w $cp_l $cp_nf] cp_width cp_height
    lassign [mos_extent n $os_w $os_l $os_nf] os_width os_height
    lassign [mos_extent n $od_w $od_l $od_nf] od_width od_height
    lassign [mos_extent p $mr_w $mr_l $mr_nf] mr_width mr_height
    set ld_left_width 0.0
    if {$ld_left > 0} {
        lassign [mos_extent p $ld_w $ld_l $ld_left] ld_left_width ld_height
    }
    lassign [mos_extent p $ld_w $ld_l $ld_right] ld_right_width ld_height
    set mim_width  [expr {$cf_w + 0.4 + 1.2 + 0.32 + 0.1}]
    set mim_height [expr {$cf_l + 0.4}]

    # columns: feedback resistor, amplifier devices, capacitor and load
    set column_a [expr {$edge}]
    set column_b [expr {$column_a + $rf_width + $gap_columns}]
    set cascode_width [expr {max($cn_width, $cp_width)}]
    set offset_width [expr {$cn_width + $gap_n + $od_width + $gap_n + $os_width}]
    set column_b_width [expr {max($in_width, $offset_width, $cascode_width)}]
    set column_c [expr {$column_b + max($in_width, $cascode_width) + $gap_columns}]
    set load_width [expr {$ld_left_width + $mr_width + $ld_right_width \
        + ($ld_left > 0 ? 2 : 1) * $gap_p}]

    # bands: input device, cascode and offset devices, PMOS load
    set band_1 [expr {$rail + 1.0}]
    set band_1_height [expr {max($in_height, $mim_height)}]
    set band_2 [expr {$band_1 + $band_1_height + $gap_bands}]
    set band_2_height [expr {max($cn_height, $os_height, $od_height)}]
    set band_3 [expr {$band_2 + $band_2_height + $gap_wells}]
    set band_3_height [expr {max($cp_height, $ld_height, $mr_height)}]
    set top [expr {max($band_3 + $band_3_height, $band_1 + $rf_height) + 1.0}]
    set right [expr {max($column_c + max($mim_width, $load_width),
                         $column_b + $offset_width) + $edge}]

    # -----------------------------------------------------------------------
    # Devices
    # -----------------------------------------------------------------------

    set rf [resistor Rf sky130_fd_pr__res_xhigh_po_0p69 \
        [expr {$column_a + $rf_width / 2.0}] [expr {$band_1 + $rf_height / 2.0}] \
        $rf_w $rf_l $rf_count]

    set in [mos Min n [expr {$column_b + $in_width / 2.0}] \
        [expr {$band_1 + $in_height / 2.0}] $in_w $in_l $in_nf]

    set cascode_x [expr {$column_b + $cascode_width / 2.0}]
    set cn [mos Mcn n $cascode_x [expr {$band_2 + $cn_height / 2.0}] $cn_w $cn_l $cn_nf]
    set x [expr {$cascode_x + $cn_width / 2.0 + $gap_n}]
    set od [mos Mod n [expr {$x + $od_width / 2.0}] [expr {$band_2 + $od_height / 2.0}] \
        $od_w $od_l $od_nf]
    set x [expr {$x + $od_width + $gap_n}]
    set os [mos Mos n [expr {$x + $os_width / 2.0}] [expr {$band_2 + $os_height / 2.0}] \
        $os_w $os_l $os_nf]

    set cp [mos Mcp p $cascode_x [expr {$band_3 + $cp_height / 2.0}] $cp_w $cp_l $cp_nf]
    set x [expr {$column_c}]
    set loads {}
    if {$ld_left > 0} {
        lappend loads [mos MldA p [expr {$x + $ld_left_width / 2.0}] \
            [expr {$band_3 + $ld_height / 2.0}] $ld_w $ld_l $ld_left]
        set x [expr {$x + $ld_left_width + $gap_p}]
    }
    set mr [mos Mmr p [expr {$x + $mr_width / 2.0}] [expr {$band_3 + $mr_height / 2.0}] \
        $mr_w $mr_l $mr_nf]
    set x [expr {$x + $mr_width + $gap_p}]
    lappend loads [mos MldB p [expr {$x + $ld_right_width / 2.0}] \
        [expr {$band_3 + $ld_height / 2.0}] $ld_w $ld_l $ld_right]

    set cf [mim Ccf [expr {$column_c + 0.2 + $cf_w / 2.0}] \
        [expr {$band_1 + $mim_height / 2.0}] $cf_w $cf_l]

    # one n-well over the whole PMOS band
    set wells [list $cp $mr {*}$loads]
    set well_x0 1e9; set well_y0 1e9; set well_x1 -1e9; set well_y1 -1e9
    foreach device $wells {
        lassign [dict get $device outline] xa ya xb yb
        set well_x0 [expr {min($well_x0, $xa)}]; set well_y0 [expr {min($well_y0, $ya)}]
        set well_x1 [expr {max($well_x1, $xb)}]; set well_y1 [expr {max($well_y1, $yb)}]
    }
    rect nwell $well_x0 $well_y0 $well_x1 $well_y1

    # -----------------------------------------------------------------------
    # Supply rails and substrate ties
    # -----------------------------------------------------------------------

    rail 0 $right 0 $rail
    rail 0 $right $top [expr {$top + $rail}]

    foreach item [list $rf $in] {
        lassign [ring_tie $item bottom] xa ya xb yb
        rect m1 $xa [expr {$rail - 0.1}] $xb $yb
    }
    lassign [ring_tie $in top 0.5] tie_x0 tie_y0 tie_x1 tie_y1
    foreach device [list $cn $od $os] {
        lassign [ring_tie $device bottom 0.9] xa ya xb yb
        set middle [expr {($xa + $xb) / 2.0}]
        if {$middle > $tie_x1 - 0.3} { set middle [expr {$tie_x1 - 0.3}] }
        if {$middle < $tie_x0 + 0.3} { set middle [expr {$tie_x0 + 0.3}] }
        path m1 0.4 [list $middle $tie_y0 $middle [expr {($ya + $yb) / 2.0}]]
        rect m1 [expr {min($xa, $middle - 0.2)}] $ya [expr {max($xb, $middle + 0.2)}] $yb
    }
    foreach device $wells {
        lassign [ring_tie $device top] xa ya xb yb
        rect m1 $xa $ya $xb [expr {$top + 0.1}]
    }

    # -----------------------------------------------------------------------
    # Feedback resistor chain, out at the first segment, in at the last
    # -----------------------------------------------------------------------

    set segments [dict get $rf segments]
    for {set index 0} {$index < $rf_count - 1} {incr index} {
        set side [resistor_joint $rf_count $index]
        lassign [dict get [lindex $segments $index] $side] xa ya
        lassign [dict get [lindex $segments [expr {$index + 1}]] $side] - - xb yb
        rect m1 $xa $ya $xb $yb
    }
    set rf_in  [dict get [lindex $segments end] bottom]
    set rf_out_side [expr {$rf_count % 2 == 0 ? "bottom" : "top"}]
    set rf_out [dict get [lindex $segments 0] $rf_out_side]

    # -----------------------------------------------------------------------
    # Input node: Min gates, Rf, Ccf top plate, Mos drain
    # -----------------------------------------------------------------------

    lassign [dict get $in ring] ring_x0 ring_y0 ring_x1 ring_y1
    lassign [dict get $in outline] in_x0 in_y0 in_x1 in_y1
    set strap_x [expr {$in_x1 + 0.6}]
    set gate_low  [mos_gate_bar $in bottom [lindex $rf_in 0] [expr {$strap_x + 0.2}]]
    set gate_high [mos_gate_bar $in top [expr {$ring_x0 - 0.2}] [expr {$strap_x + 0.2}]]
    set link_y [expr {$in_y1 + $gap_bands / 2.0}]
    path m1 0.4 [list $strap_x $gate_low $strap_x $link_y]

    set os_drain [lindex [dict get $os columns] 0]
    mos_strap $os 0 [expr {[lindex [dict get $os diff] 0] + 0.1}] [expr {[dict get $os y] - 0.1}]
    path m2 0.4 [list $os_drain [dict get $os y] $os_drain $link_y $strap_x $link_y]
    stack_at m1 m2 $strap_x $link_y 0.4

    set plate_y [dict get $in y]
    stack_at m1 m4 $strap_x $plate_y 0.5
    lassign [dict get $cf top] plate_x0 plate_y0 plate_x1 plate_y1
    set half 1.0
    rect m4 [expr {$strap_x - 0.3}] [expr {$plate_y - $half}] [expr {$plate_x0 + 1.0}] [expr {$plate_y + $half}]

    # -----------------------------------------------------------------------
    # Min and Mcn: vss, n1
    # -----------------------------------------------------------------------

    lassign [dict get $in diff] diff_low diff_high
    set in_middle [dict get $in y]
    mos_strap $in 0 [expr {$diff_low + 0.2}] [expr {$in_middle - 0.4}]
    set columns [mos_columns $in 0]
    rect m2 [expr {[lindex $columns 0] - 0.2}] [expr {$rail - 0.1}] \
        [expr {[lindex $columns end] + 0.2}] [expr {$in_middle - 0.4}]

    mos_strap $in 1 [expr {$in_middle + 0.4}] [expr {$diff_high - 0.2}]
    lassign [dict get $cn diff] cn_low cn_high
    set cn_middle [dict get $cn y]
    mos_strap $cn 0 [expr {$cn_low + 0.2}] [expr {$cn_middle - 0.4}]
    set columns [mos_columns $cn 0]
    rect m2 [expr {[lindex $columns 0] - 0.2}] [expr {$diff_high - 1.0}] \
        [expr {[lindex $columns end] + 0.2}] [expr {$cn_middle - 0.4}]

    # -----------------------------------------------------------------------
    # Output node: Mcn and Mcp drains, Rf, Ccf bottom plate
    # -----------------------------------------------------------------------

    mos_strap $cn 1 [expr {$cn_middle + 0.4}] [expr {$cn_high - 0.2}]
    lassign [dict get $cp diff] cp_low cp_high
    set cp_middle [dict get $cp y]
    mos_strap $cp 1 [expr {$cp_low + 0.2}] [expr {$cp_middle - 0.4}]
    set out_x0 [expr {[lindex [mos_columns $cn 1] 0] - 0.2}]
    set out_x1 [expr {[lindex [mos_columns $cn 1] end] + 0.2}]
    rect m2 $out_x0 [expr {$cn_middle + 0.4}] $out_x1 [expr {$cp_low + 1.0}]

    set trunk_y [expr {($band_2 + $band_2_height + $band_3) / 2.0}]
    set out_x [expr {$column_a - 1.6}]
    lassign $rf_out xa ya xb yb
    set head_y [expr {($ya + $yb) / 2.0}]
    rect m1 [expr {$out_x - 0.3}] [expr {$head_y - 0.3}] $xb [expr {$head_y + 0.3}]
    stack_at m1 m3 $out_x $head_y 0.6
    lassign [dict get $cf bottom] bottom_x0 bottom_y0 bottom_x1 bottom_y1
    set drop_x [expr {$bottom_x1 - 1.5}]
    path m3 0.8 [list $out_x $head_y $out_x $trunk_y $drop_x $trunk_y $drop_x [expr {$bottom_y1 - 0.5}]]
    stack_at m2 m3 [expr {($out_x0 + $out_x1) / 2.0}] $trunk_y 0.8

    # -----------------------------------------------------------------------
    # PMOS load: p1, vdd, ibias
    # -----------------------------------------------------------------------

    mos_strap $cp 0 [expr {$cp_middle + 0.4}] [expr {$cp_high - 0.2}]
    lassign [dict get $cp outline] cp_x0 cp_y0 cp_x1 cp_y1
    set first [lindex $loads 0]
    lassign [dict get $first outline] load_x0
    set bridge_x [expr {($cp_x1 + $load_x0) / 2.0}]
    set bridge_half [expr {min(1.6, ($load_x0 - $cp_x1) / 2.0)}]
    set p1_high [expr {($cp_middle + $cp_high) / 2.0}]
    set p1_low  [expr {($cp_low + $cp_middle) / 2.0}]
    set last [lindex [mos_columns $cp 0] end]
    rect m2 $last [expr {$cp_middle + 0.4}] [expr {$bridge_x + $bridge_half}] [expr {$cp_high - 0.2}]

    # The bridge is drawn wide, so that it counts as large metal itself and
    # leaves no narrow neck between the two p1 plates (met2.3a)
    rect m2 [expr {$bridge_x - $bridge_half}] $p1_low [expr {$bridge_x + $bridge_half}] $p1_high

    foreach device $loads {
        lassign [dict get $device diff] low high
        set middle [dict get $device y]
        mos_strap $device 1 [expr {$low + 0.2}] [expr {$middle - 0.4}]
        mos_strap $device 0 [expr {$middle + 0.4}] [expr {$high - 0.2}]
    }
    set last_load [lindex $loads end]
    rect m2 [expr {$bridge_x - $bridge_half}] [expr {$cp_low + 0.2}] \
        [expr {[lindex [mos_columns $last_load 1] end] + 0.2}] [expr {$cp_middle - 0.4}]

    lassign [dict get $mr diff] mr_low mr_high
    mos_strap $mr 1 [expr {[dict get $mr y] + 0.4}] [expr {$mr_high - 0.2}]
    set vdd_x0 [expr {[lindex [mos_columns $first 0] 0] - 0.2}]
    set vdd_x1 [expr {[lindex [mos_columns $last_load 0] end] + 0.2}]
    rect m2 $vdd_x0 [expr {[dict get $mr y] + 0.4}] $vdd_x1 [expr {$top + 0.1}]

    # Mmr drains join their own gate bar on metal1
    set diode [lindex [dict get $mr columns] 0]
    set bias_y [dict get $mr gate_top]
    mos_diode $mr 0 top
    lassign [dict get $last_load outline] - - load_x1
    mos_gate_bar $first top [expr {$diode - 0.2}] [expr {$load_x1 + 0.8}]
    mos_gate_bar $first top [expr {[lindex [dict get $first gates] 0] - 0.5}] $diode

    # -----------------------------------------------------------------------
    # Bias gates: vcasn, vcasp, ioff
    # -----------------------------------------------------------------------

    lassign [dict get $cn ring] cn_ring_x0
    set vcasn_y [mos_gate_bar $cn top [expr {$cn_ring_x0 - 1.0}]]
    stack_at m1 m2 [expr {$cn_ring_x0 - 0.8}] $vcasn_y 0.4
    path m2 0.4 [list [expr {$cn_ring_x0 - 0.8}] $vcasn_y 0.2 $vcasn_y]

    lassign [dict get $cp ring] cp_ring_x0
    set vcasp_y [mos_gate_bar $cp bottom [expr {$cp_ring_x0 - 1.0}]]
    stack_at m1 m2 [expr {$cp_ring_x0 - 0.8}] $vcasp_y 0.4
    path m2 0.4 [list [expr {$cp_ring_x0 - 0.8}] $vcasp_y 0.2 $vcasp_y]

    set ioff_y [dict get $od gate_top]
    mos_gate_bar $od top [lindex [dict get $od columns] 0] [expr {$right - 0.2}]
    mos_diode $od 0 top

    # Offset device sources to the top side of their own guard rings
    foreach device [list $od $os] {
        lassign [dict get $device diff] low high
        set middle [dict get $device y]
        lassign [ring_tie $device top 0.9] - tie_low - tie_high
        set tie_y [expr {($tie_low + $tie_high) / 2.0}]
        foreach source [mos_columns $device 1] {
            cut m1 m2 [expr {$source - 0.13}] [expr {$middle + 0.1}] [expr {$source + 0.13}] [expr {$high - 0.1}]
            path m2 0.4 [list $source [expr {$middle + 0.2}] $source $tie_y]
            stack_at m1 m2 $source $tie_y 0.3
        }
    }

    # -----------------------------------------------------------------------
    # Ports
    # -----------------------------------------------------------------------

    pin in    1 m4 [expr {$strap_x - 0.3}] [expr {$plate_y - $half}] [expr {$strap_x + 0.7}] [expr {$plate_y + $half}]
    pin out   2 m3 [expr {$out_x - 0.4}] [expr {$trunk_y - 0.4}] [expr {$out_x + 0.4}] [expr {$trunk_y + 0.4}]
    pin ibias 3 m1 [expr {$load_x1 + 0.2}] [expr {$bias_y - 0.115}] [expr {$load_x1 + 0.8}] [expr {$bias_y + 0.115}]
    pin ioff  4 m1 [expr {$right - 0.8}] [expr {$ioff_y - 0.115}] [expr {$right - 0.2}] [expr {$ioff_y + 0.115}]
    pin vcasn 5 m2 0.0 [expr {$vcasn_y - 0.2}] 0.6 [expr {$vcasn_y + 0.2}]
    pin vcasp 6 m2 0.0 [expr {$vcasp_y - 0.2}] 0.6 [expr {$vcasp_y + 0.2}]
    pin vdd   7 m2 0 $top $right [expr {$top + $rail}] power
    pin vss   8 m2 0 0 $right $rail ground

    write_gds csa
}
}

quit -noprompt
