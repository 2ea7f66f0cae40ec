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

    # The load is folded into two rows, the lower one next to Mcp and the
    # upper one next to the mirror diode
    set ld_lower [expr {$ld_nf - $ld_nf / 2}]
    set ld_upper [expr {$ld_nf / 2}]

    # -----------------------------------------------------------------------
    # Floorplan
    # -----------------------------------------------------------------------

    set rail        2.0
    set edge        3.0
    set gap_n       1.2
    set gap_rows    1.6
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
    lassign [mos_extent p $ld_w $ld_l $ld_lower] ld_width ld_height
    lassign [mim_extent $cf_w $cf_l] mim_width mim_height

    # columns: feedback resistor, amplifier devices, capacitor and load
    set column_a [expr {$edge}]
    set column_b [expr {$column_a + $rf_width + $gap_columns}]
    set cascode_width [expr {max($cn_width, $cp_width, $mr_width)}]
    set offset_width [expr {$cn_width + $gap_n + $od_width + $gap_n + $os_width}]
    set column_c [expr {$column_b + max($in_width, $cascode_width) + $gap_columns}]

    # bands: input device, cascode and offset devices, two PMOS rows
    set band_1 [expr {$rail + 1.0}]
    set band_1_height [expr {max($in_height, $mim_height)}]
    set band_2 [expr {$band_1 + $band_1_height + $gap_bands}]
    set band_2_height [expr {max($cn_height, $os_height, $od_height)}]
    set band_3 [expr {$band_2 + $band_2_height + $gap_wells}]
    set band_3_height [expr {max($cp_height, $ld_height)}]
    set band_4 [expr {$band_3 + $band_3_height + $gap_rows}]
    set band_4_height [expr {max($mr_height, $ld_height)}]
    set top [expr {max($band_4 + $band_4_height, $band_1 + $rf_height) + 1.0}]
    set right [expr {max($column_c + max($mim_width, $ld_width),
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
    set mr [mos Mmr p $cascode_x [expr {$band_4 + $mr_height / 2.0}] $mr_w $mr_l $mr_nf]
    set load_x [expr {$column_c + $ld_width / 2.0}]
    set lower [mos MldA p $load_x [expr {$band_3 + $ld_height / 2.0}] $ld_w $ld_l $ld_lower]
    set loads [list $lower]
    if {$ld_upper > 0} {
        set upper [mos MldB p $load_x [expr {$band_4 + $ld_height / 2.0}] $ld_w $ld_l $ld_upper]
        lappend loads $upper
    }

    set cf [mim Ccf [expr {$column_c + 0.2 + $cf_w / 2.0}] \
        [expr {$band_1 + $mim_height / 2.0}] $cf_w $cf_l]

    # one n-well over both PMOS rows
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
    lassign [ring_tie $in top 0.5] tie_x0 tie_y0 tie_x1
    foreach device [list $cn $od $os] {
        lassign [ring_tie $device bottom 0.9] xa ya xb yb
        set middle [expr {($xa + $xb) / 2.0}]
        if {$middle > $tie_x1 - 0.3} { set middle [expr {$tie_x1 - 0.3}] }
        if {$middle < $tie_x0 + 0.3} { set middle [expr {$tie_x0 + 0.3}] }
        path m1 0.4 [list $middle $tie_y0 $middle [expr {($ya + $yb) / 2.0}]]
        rect m1 [expr {min($xa, $middle - 0.2)}] $ya [expr {max($xb, $middle + 0.2)}] $yb
    }
    foreach device [list $mr [lindex $loads end]] {
        lassign [ring_tie $device top] xa ya xb yb
        rect m1 $xa $ya $xb [expr {$top + 0.1}]
    }
    lassign [ring_tie $cp top 0.5] xa ya xb yb
    lassign [ring_tie $mr bottom 0.5] - - - yb
    rect m1 $xa $ya $xb $yb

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

    lassign [dict get $in ring] ring_x0
    lassign [dict get $in outline] - - in_x1 in_y1
    set strap_x [expr {$in_x1 + 0.6}]
    set gate_low  [mos_gate_bar $in bottom [lindex $rf_in 0] [expr {$strap_x + 0.2}]]
    set gate_high [mos_gate_bar $in top [expr {$ring_x0 - 0.2}] [expr {$strap_x + 0.2}]]
    set link_y [expr {$in_y1 + $gap_bands / 2.0}]
    path m1 0.4 [list $strap_x $gate_low $strap_x $link_y]

    set os_drain [lindex [dict get $os columns] 0]
    mos_strap $os 0 [expr {[lindex [dict get $os diff] 0] + 0.1}] [expr {[dict get $os y] - 0.2}]
    path m2 0.4 [list $os_drain [dict get $os y] $os_drain $link_y $strap_x $link_y]
    stack_at m1 m2 $strap_x $link_y 0.4

    set plate_y [dict get $in y]
    stack_at m1 m4 $strap_x $plate_y 0.5
    lassign [dict get $cf top] plate_x0
    rect m4 [expr {$strap_x - 0.3}] [expr {$plate_y - 1.0}] [expr {$plate_x0 + 1.0}] [expr {$plate_y + 1.0}]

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
    lassign [dict get $cf bottom] - - bottom_x1 bottom_y1
    set drop_x [expr {$bottom_x1 - 1.5}]
    path m3 0.8 [list $out_x $head_y $out_x $trunk_y $drop_x $trunk_y $drop_x [expr {$bottom_y1 - 0.5}]]
    stack_at m2 m3 [expr {($out_x0 + $out_x1) / 2.0}] $trunk_y 0.8

    # -----------------------------------------------------------------------
    # PMOS load: p1, vdd, ibias
    # -----------------------------------------------------------------------

    # Mcp source to the lower load row through a wide bridge, drawn so that
    # it counts as large metal itself and leaves no narrow neck between the
    # two p1 plates (met2.3a)
    mos_strap $cp 0 [expr {$cp_middle + 0.4}] [expr {$cp_high - 0.2}]
    lassign [dict get $cp outline] - - cp_x1
    lassign [dict get $lower outline] load_x0 - load_x1
    set bridge_x [expr {($cp_x1 + $load_x0) / 2.0}]
    set bridge_half [expr {min(1.6, ($load_x0 - $cp_x1) / 2.0)}]
    lassign [dict get $lower diff] lower_low lower_high
    set lower_middle [dict get $lower y]
    set vdd_x0 [expr {[lindex [mos_columns $lower 0] 0] - 0.2}]
    set vdd_x1 [expr {[lindex [mos_columns $lower 0] end] + 0.2}]
    set p1_x1  [expr {[lindex [mos_columns $lower 1] end] + 0.2}]
    if {$ld_upper > 0} {
        set vdd_x0 [expr {min($vdd_x0, [lindex [mos_columns $upper 0] 0] - 0.2)}]
        set vdd_x1 [expr {max($vdd_x1, [lindex [mos_columns $upper 0] end] + 0.2)}]
        set p1_x1  [expr {max($p1_x1, [lindex [mos_columns $upper 1] end] + 0.2)}]
    }
    set p1_x0 [expr {min($vdd_x0, [lindex [mos_columns $lower 1] 0] - 0.2)}]
    set p1_x1 [expr {max($p1_x1, $vdd_x1)}]
    set last [lindex [mos_columns $cp 0] end]
    rect m2 $last [expr {$cp_middle + 0.4}] [expr {$bridge_x + $bridge_half}] [expr {$cp_high - 0.2}]
    rect m2 [expr {$bridge_x - $bridge_half}] [expr {($lower_low + $lower_middle) / 2.0}] \
        [expr {$bridge_x + $bridge_half}] [expr {($cp_middle + $cp_high) / 2.0}]
    mos_strap $lower 1 [expr {$lower_low + 0.2}] [expr {$lower_middle - 0.4}] \
        [expr {$bridge_x - $bridge_half}] $p1_x1

    # vdd plate between the rows, with the facing guard rings
    mos_strap $lower 0 [expr {$lower_middle + 0.4}] [expr {$lower_high - 0.2}] $vdd_x0 $vdd_x1
    set plate_low [expr {$lower_middle + 0.4}]
    lassign [ring_tie $lower top 0.9] xa ya xb yb
    cut m1 m2 [expr {max($xa, $vdd_x0) + 0.1}] $ya [expr {min($xb, $vdd_x1) - 0.1}] $yb
    if {$ld_upper > 0} {
        lassign [dict get $upper diff] upper_low upper_high
        set upper_middle [dict get $upper y]
        mos_strap $upper 0 [expr {$upper_low + 0.2}] [expr {$upper_middle - 0.4}] $vdd_x0 $vdd_x1
        set plate_high [expr {$upper_middle - 0.4}]
        lassign [ring_tie $upper bottom 0.9] xa ya xb yb
        cut m1 m2 [expr {max($xa, $vdd_x0) + 0.1}] $ya [expr {min($xb, $vdd_x1) - 0.1}] $yb
        mos_strap $upper 1 [expr {$upper_middle + 0.4}] [expr {$upper_high - 0.2}] $p1_x0 $p1_x1
    } else {
        set plate_high [expr {$band_4 + 1.0}]
    }
    rect m2 $vdd_x0 $plate_low $vdd_x1 $plate_high

    # vdd plate out to a metal3 strap beside the rows, up to the rail
    set gap_y [expr {($band_3 + $band_3_height + $band_4) / 2.0}]
    set riser_x [expr {$load_x1 + 1.0}]
    rect m2 $vdd_x0 [expr {$gap_y - 0.5}] [expr {$riser_x + 0.75}] [expr {$gap_y + 0.5}]
    stack m2 m3 [expr {$riser_x - 0.75}] [expr {$gap_y - 0.5}] [expr {$riser_x + 0.75}] [expr {$gap_y + 0.5}]
    stack m2 m3 [expr {$riser_x - 0.75}] [expr {$top + 0.3}] [expr {$riser_x + 0.75}] [expr {$top + $rail - 0.3}]
    rect m3 [expr {$riser_x - 0.75}] $gap_y [expr {$riser_x + 0.75}] [expr {$top + $rail - 0.3}]

    # metal3 straps for p1 between the rows
    if {$ld_upper > 0} {
        set span [expr {$vdd_x1 - $vdd_x0}]
        set p1_low  [expr {($lower_low + $lower_middle) / 2.0}]
        set p1_high [expr {($upper_middle + $upper_high) / 2.0}]
        foreach fraction {0.1 0.5 0.9} {
            set x [expr {$vdd_x0 + $fraction * $span}]
            stack m2 m3 [expr {$x - 0.75}] [expr {$p1_low - 0.5}] [expr {$x + 0.75}] [expr {$p1_low + 0.5}]
            stack m2 m3 [expr {$x - 0.75}] [expr {$p1_high - 0.5}] [expr {$x + 0.75}] [expr {$p1_high + 0.5}]
            rect m3 [expr {$x - 0.75}] $p1_low [expr {$x + 0.75}] $p1_high
        }
    }

    # Mmr: sources to the rail, drains to their own gate bar
    lassign [dict get $mr diff] mr_low mr_high
    set mr_middle [dict get $mr y]
    mos_strap $mr 1 [expr {$mr_middle + 0.4}] [expr {$mr_high - 0.2}]
    set columns [mos_columns $mr 1]
    rect m2 [expr {[lindex $columns 0] - 0.2}] [expr {$mr_middle + 0.4}] \
        [expr {[lindex $columns end] + 0.2}] [expr {$top + 0.1}]
    mos_diode $mr 0 bottom

    # ibias: mirror and upper row gates on one bar, lower row gates joined
    # beside the rows
    set link_x [expr {$load_x0 - 0.6}]
    set bias_y [dict get $mr gate_bottom]
    set bias_end [expr {$ld_upper > 0 ? [lindex [dict get $upper gates] end] + 0.5 : $link_x + 0.2}]
    mos_gate_bar $mr bottom [expr {[lindex [dict get $mr columns] 0] - 0.2}] $bias_end
    set lower_bias [mos_gate_bar $lower top [expr {$link_x - 0.2}] [expr {$right - 0.2}]]
    path m1 0.4 [list $link_x $lower_bias $link_x $bias_y]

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

    pin in    1 m4 [expr {$strap_x - 0.3}] [expr {$plate_y - 1.0}] [expr {$strap_x + 0.7}] [expr {$plate_y + 1.0}]
    pin out   2 m3 [expr {$out_x - 0.4}] [expr {$trunk_y - 0.4}] [expr {$out_x + 0.4}] [expr {$trunk_y + 0.4}]
    pin ibias 3 m1 [expr {$right - 0.8}] [expr {$lower_bias - 0.115}] [expr {$right - 0.2}] [expr {$lower_bias + 0.115}]
    pin ioff  4 m1 [expr {$right - 0.8}] [expr {$ioff_y - 0.115}] [expr {$right - 0.2}] [expr {$ioff_y + 0.115}]
    pin vcasn 5 m2 0.0 [expr {$vcasn_y - 0.2}] 0.6 [expr {$vcasn_y + 0.2}]
    pin vcasp 6 m2 0.0 [expr {$vcasp_y - 0.2}] 0.6 [expr {$vcasp_y + 0.2}]
    pin vdd   7 m2 0 $top $right [expr {$top + $rail}] power
    pin vss   8 m2 0 0 $right $rail ground

    write_gds csa
}
}

quit -noprompt
