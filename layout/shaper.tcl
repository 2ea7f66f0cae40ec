# ---------------------------------------------------------------------------
# shaper.tcl   layout of the Sallen-Key shaper and baseline holder
# ---------------------------------------------------------------------------

namespace eval ::pecshaper::amp {
    variable embedded 1
}
source [file join [file dirname [file normalize [info script]]] amp.tcl]

namespace eval ::pecshaper::shaper {
    namespace path ::pecshaper::layout

    # spacing, um
    variable trackWidth   0.4
    variable deviceGap    1.0
    variable ringGap      1.0
    variable mimClear     1.34
    variable outClear     1.4
    variable railHeight   1.2
    variable strapWidth   1.2
}

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

# Left and right edge of the bottom plate of a MIM centred on x, as the
# library's mim draws it with its contact strip on the right
proc ::pecshaper::shaper::plateEdges {x width} {
    upvar #0 ::pecshaper::layout::rule rule
    set half [expr {$width / 2.0}]
    return [list [expr {$x - $half - $rule(mim_surround)}] \
                 [expr {$x + $half + $rule(mim_surround) + $rule(mim_end_space) \
                            + $rule(mim_contact) / 2.0 + 0.1}]]
}

# Instance of an already drawn cell with its origin at (x, y)
proc ::pecshaper::shaper::instance {name cell x y} {
    set saved [units]
    units internal
    box values 0 0 0 0
    set id [getcell $cell child 0 0 parent [um $x] [um $y]]
    select clear
    select cell $id
    identify $name
    select clear
    units {*}$saved
}

proc ::pecshaper::shaper::positive {key} {
    set value [param $key]
    if {![string is double -strict $value] || $value <= 0} {
        error "parameter $key must be a positive number, got '$value'"
    }
    return $value
}

# A via stack's own metal3 is below the 0.24 um2 minimum area (met3.6),
# so stacks that pass metal3 get this pad
proc ::pecshaper::shaper::pad {x y} {
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

proc ::pecshaper::shaper::via1 {x y} {
    cut m1 m2 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# ---------------------------------------------------------------------------
# Cell
# ---------------------------------------------------------------------------

proc ::pecshaper::shaper::build {} {
    variable trackWidth
    variable deviceGap
    variable ringGap
    variable mimClear
    variable outClear
    variable railHeight
    variable strapWidth

    load_params sizing/default.params
    foreach key {bd br bt bi bu bk bl} {
        set size($key) [mos_size shaper.$key]
    }
    foreach key {r1.l r2.l c1.w c1.l c2.w c2.l ch.w ch.l} {
        set value($key) [positive shaper.$key]
    }
    set resCount [param shaper.r.segments]
    if {![string is integer -strict $resCount] || $resCount < 2 || $resCount % 2} {
        error "parameter shaper.r.segments must be an even count of two or more, got '$resCount'"
    }
    if {[param shaper.ch.count] != 4} {
        error "the floorplan places four hold capacitors, shaper.ch.count is [param shaper.ch.count]"
    }
    set resWidth 0.69

    # A2 is drawn without its pins as a subcell; its inputs are wired here
    set amp [::pecshaper::amp::draw shaper_a2 0]
    load shaper
    instance xa2 shaper_a2 0 0

    lassign [dict get $amp vdd] ampLeft - ampRight vddTop
    lassign [dict get $amp vss] - vssBottom - vssTop
    lassign [dict get $amp inp] inpY inpX0 inpX1
    lassign [dict get $amp inn] innY innX0 innX1
    array set column [dict get $amp columns]
    array set span [dict get $amp spans]

    # -----------------------------------------------------------------------
    # Floorplan
    # -----------------------------------------------------------------------

    # ap leaves A2's inp strap at its middle and rises on metal4, the layer
    # farthest from A2's wiring, straight into the Sallen-Key band above
    # A2. out runs on metal3 between A2 and the band.
    set apX [on_grid [expr {($inpX0 + $inpX1) / 2.0}]]
    set outY [expr {$vddTop + 1.2}]
    set bandBottom [expr {$outY + 0.3 + $outClear}]
    set capBottom [expr {$bandBottom + 0.2}]

    # Sallen-Key: C1 left of ap under both resistor chains, C2 right of ap
    set c1Half [expr {$value(c1.w) / 2.0}]
    set c2Half [expr {$value(c2.w) / 2.0}]
    set c1X [expr {$apX - 1.1 - $c1Half - 1.64}]
    set c2X [expr {$apX + 1.2 + $c2Half}]
    set c1Y [expr {$capBottom + $value(c1.l) / 2.0}]
    set c2Y [expr {$capBottom + $value(c2.l) / 2.0}]
    lassign [plateEdges $c2X $value(c2.w)] - c2Right

    # R1 and R2 differ in segment length. Each row is placed so that its
    # bottom heads, where the chains are wired, sit at one height.
    set resPitch [expr {$resWidth + 0.48}]
    set headY [expr {$capBottom + $value(c1.l) + 1.9}]
    set resTop $headY
    foreach chain {r1 r2} {
        set length $value($chain.l)
        lassign [resistor_extent $resWidth $length $resCount] resOuterWidth height
        set resY($chain) [on_grid [expr {$headY + 1.22 + $length / 2.0}]]
        set resTop [expr {max($resTop, $resY($chain) + $height / 2.0)}]
    }
    set r2X [expr {$apX - ($resCount - 1) / 2.0 * $resPitch}]
    set r1X [expr {$r2X - $resOuterWidth - $ringGap}]

    # hold capacitors: two over A2's rows beside ap, two over the holder
    set chHalf [expr {$value(ch.w) / 2.0}]
    set chSpan [expr {$value(ch.w) + 0.2 + 1.66}]
    set ch1X [expr {$ampLeft + 0.5 + $chHalf}]
    set ch2X [expr {$column(tail) - 1.2 - $chSpan + 0.2 + $chHalf}]
    set overAmpY [expr {$vssTop + 1.8 + $value(ch.l) / 2.0}]
    set holdX [expr {$c2Right + 2.0}]
    set ch3X [expr {$c2Right + 4.0 + 0.2 + $chHalf}]
    set ch4X [expr {$ch3X + $chSpan + $mimClear}]
    set bandY [expr {$capBottom + $value(ch.l) / 2.0}]
    foreach {name left right} [list Ch1 [expr {$ch1X + $chHalf}] [expr {$apX - 0.25 - $mimClear}] \
                                   Ch2 [expr {$apX + 0.25 + $mimClear}] [expr {$ch2X - $chHalf}]] {
        if {$left > $right} {
            error "$name does not fit beside ap"
        }
    }

    # Holder: three rows from A2's vdd rail up to the band's rail. The
    # PMOS mirrors are the bottom row, the cascodes, bias stack and port
    # diode the second, every NMOS the third.
    foreach name {bu bk bi bt bl bd br} {
        lassign [mos_extent [expr {$name in {bi bt bl} ? "n" : "p"}] {*}$size($name)] \
            wide($name) tall($name)
    }
    set holderLeft [expr {$holdX + 1.5}]
    set rowBottom [expr {$bandBottom + 0.5}]
    set row1Y [expr {$rowBottom + $tall(bu) / 2.0}]
    set row2Bottom [expr {$rowBottom + $tall(bu) + 0.5}]
    set row2Top [expr {$row2Bottom + max($tall(bk), $tall(bd))}]
    set trackPitch 0.6
    set trackBase [expr {$row2Top + 0.5}]
    set row3Bottom [expr {$trackBase + 6 * $trackPitch + 0.6}]
    set row3Top [expr {$row3Bottom + max($tall(bi), $tall(bl), $tall(bt))}]
    set vrefY [expr {$row3Top + 0.55}]

    # Mirrors in one row as translated copies. Each cascode source sits
    # over the drain of its mirror output, half a finger pitch (half) off
    # the gate.
    set pitch(bu) [expr {$wide(bu) + $deviceGap}]
    foreach name {Mbu1 Mbu2 Mbw1 Mbw2} index {0 1 2 3} {
        set centre($name) [expr {$holderLeft + $wide(bu) / 2.0 + $index * $pitch(bu)}]
    }
    foreach key {bu bk bi} {
        set half($key) [expr {[lindex $size($key) 1] / 2.0 + 0.145}]
    }
    set centre(Mbk1) [expr {$centre(Mbu2) - $half(bu) - $half(bk)}]
    set centre(Mbk2) [expr {$centre(Mbw2) - $half(bu) - $half(bk)}]
    set centre(Mbr) [expr {$centre(Mbk1) - $wide(bk) / 2.0 - $deviceGap - $wide(br) / 2.0}]
    set centre(Mbv2) [expr {$centre(Mbk1) + $wide(bk) + $deviceGap}]
    set centre(Mbv1) [expr {$centre(Mbv2) + $wide(bk) + $deviceGap}]
    set centre(Mbd) [expr {$centre(Mbk2) + $wide(bk) / 2.0 + $deviceGap + $wide(bd) / 2.0}]

    # risers of bu and bw leave their gate bars beside the diode drains
    set buX [on_grid [expr {$centre(Mbu1) - $half(bu) + 2.5}]]
    set bwX [on_grid [expr {$centre(Mbw1) - $half(bu) + 2.5}]]
    if {$centre(Mbv1) + $wide(bk) / 2.0 > $bwX - 0.8 || $centre(Mbr) - $wide(br) / 2.0 < $buX + 0.8} {
        error "the second holder row blocks the bu or bw riser"
    }

    # NMOS row from the input pair on, Mbi1 drain over the bu riser
    set centre(Mbi1) [expr {$buX + $half(bi)}]
    set position [expr {$centre(Mbi1) - $wide(bi) / 2.0}]
    foreach name {Mbi1 Mbi2 Mbt Mbn Mbs Mbl2 Mbl1} key {bi bi bt bt bt bl bl} {
        set centre($name) [expr {$position + $wide($key) / 2.0}]
        set position [expr {$position + $wide($key) + $deviceGap}]
    }

    set holderRight [expr {$centre(Mbd) + $wide(bd) / 2.0}]
    set railBottom [expr {max($vrefY + 0.9, $resTop + 0.75)}]
    set railTop [expr {$railBottom + $railHeight}]

    lassign [plateEdges $ch4X $value(ch.w)] - ch4Right
    set right [expr {max($ch4Right + 0.25, $holderRight + 1.0)}]
    set left [expr {$ampLeft - 0.6 - $strapWidth}]
    set top [expr {max($capBottom + $value(ch.l) + 0.2, $railTop + 0.5)}]

    # -----------------------------------------------------------------------
    # Devices
    # -----------------------------------------------------------------------

    set r1 [resistor R1 sky130_fd_pr__res_xhigh_po_0p69 $r1X $resY(r1) $resWidth $value(r1.l) $resCount]
    set r2 [resistor R2 sky130_fd_pr__res_xhigh_po_0p69 $r2X $resY(r2) $resWidth $value(r2.l) $resCount]
    set c1 [mim Cc1 $c1X $c1Y $value(c1.w) $value(c1.l)]
    set c2 [mim Cc2 $c2X $c2Y $value(c2.w) $value(c2.l)]

    set ch1 [mim Ch1 $ch1X $overAmpY $value(ch.w) $value(ch.l)]
    set ch2 [mim Ch2 $ch2X $overAmpY $value(ch.w) $value(ch.l)]
    set ch3 [mim Ch3 $ch3X $bandY $value(ch.w) $value(ch.l)]
    set ch4 [mim Ch4 $ch4X $bandY $value(ch.w) $value(ch.l)]

    foreach name {Mbu1 Mbu2 Mbw1 Mbw2} {
        set device($name) [mos $name p $centre($name) $row1Y {*}$size(bu)]
    }
    foreach name {Mbr Mbk1 Mbv2 Mbv1 Mbk2 Mbd} key {br bk bk bk bk bd} {
        set device($name) [mos $name p $centre($name) [expr {$row2Bottom + $tall($key) / 2.0}] {*}$size($key)]
    }
    foreach name {Mbi1 Mbi2 Mbt Mbn Mbs Mbl2 Mbl1} key {bi bi bt bt bt bl bl} {
        set device($name) [mos $name n $centre($name) [expr {$row3Bottom + $tall($key) / 2.0}] {*}$size($key)]
    }

    # one n-well over both PMOS rows
    lassign [dict get $device(Mbu1) outline] wellLeft wellBottom
    lassign [dict get $device(Mbd) outline] - - wellRight wellTop
    rect nwell [expr {min($wellLeft, [lindex [dict get $device(Mbr) outline] 0])}] $wellBottom $wellRight $wellTop

    # -----------------------------------------------------------------------
    # Supplies
    # -----------------------------------------------------------------------

    # vss: a strap down the left edge joins the band's rail to A2's rail
    rect m1 $left $vssBottom $ampLeft $vssTop
    rect m2 $left $vssBottom $ampLeft $vssTop
    set strapRight [expr {$left + $strapWidth}]
    rect m1 $left $vssBottom $strapRight $railTop
    rect m2 $left $vssBottom $strapRight $railTop
    foreach {ya yb} [list $vssBottom $vssTop $railBottom $railTop] {
        cut m1 m2 [expr {$left + 0.1}] [expr {$ya + 0.1}] [expr {$strapRight - 0.1}] [expr {$yb - 0.1}]
    }
    rail $left $right $railBottom $railTop

    foreach item [list $r1 $r2] {
        lassign [ring_tie $item top] xa ya xb yb
        rect m1 $xa $ya $xb [expr {$railBottom + 0.1}]
    }

    # A2's vdd rail runs on under the right end of the mirror row
    rect m1 [expr {$ampRight - 0.05}] [expr {$vddTop - 1.2}] [expr {$right - 0.5}] $vddTop
    rect m2 [expr {$ampRight - 0.05}] [expr {$vddTop - 1.2}] [expr {$right - 0.5}] $vddTop

    # mirror rings down to the vdd rail, both PMOS rows onto one bar
    foreach name {Mbu1 Mbu2 Mbw1 Mbw2} {
        lassign [ring_tie $device($name) bottom] xa ya xb yb
        rect m1 $xa [expr {$vddTop - 0.1}] $xb $yb
        ring_tie $device($name) top
    }
    foreach name {Mbr Mbk1 Mbv2 Mbv1 Mbk2 Mbd} {
        ring_tie $device($name) bottom
    }
    set barLow [expr {[lindex [dict get $device(Mbu1) ring] 3] - 0.145}]
    set barHigh [expr {[lindex [dict get $device(Mbk1) ring] 1] + 0.145}]
    set barY [expr {($barLow + $barHigh) / 2.0}]
    rect m1 [lindex [dict get $device(Mbu1) ring] 0] $barLow [lindex [dict get $device(Mbd) ring] 2] $barHigh
    foreach name {Mbu1 Mbu2 Mbw1 Mbw2} {
        set source [lindex [dict get $device($name) columns] 1]
        set sourceY [expr {[lindex [dict get $device($name) diff] 1] - 0.35}]
        via1 $source $sourceY
        via1 $source $barY
        rect m2 [expr {$source - 0.2}] [expr {$sourceY - 0.2}] [expr {$source + 0.2}] [expr {$barY + 0.2}]
    }
    foreach name {Mbr Mbv1} {
        set source [lindex [dict get $device($name) columns] 1]
        set sourceY [expr {[lindex [dict get $device($name) diff] 0] + 0.35}]
        via1 $source $sourceY
        via1 $source $barY
        rect m2 [expr {$source - 0.2}] [expr {$barY - 0.2}] [expr {$source + 0.2}] [expr {$sourceY + 0.2}]
    }
    set bdY [dict get $device(Mbd) y]
    mos_strap $device(Mbd) 1 [expr {$barY - 0.2}] [expr {$bdY - 0.1}]
    set sources [mos_columns $device(Mbd) 1]
    cut m1 m2 [expr {[lindex $sources 0] - 0.1}] [expr {$barY - 0.1}] [expr {[lindex $sources end] + 0.1}] [expr {$barY + 0.1}]

    # NMOS rings and sources reach the band's rail on metal2, clear of
    # the vref track. Mbi1 ties from its left side, because vref leaves
    # its top.
    foreach name {Mbi2 Mbt Mbn Mbs Mbl2 Mbl1} {
        lassign [ring_tie $device($name) top 0.5] xa ya xb yb
        cut m1 m2 $xa $ya $xb $yb
        rect m2 $xa $ya $xb [expr {$railBottom + 0.6}]
    }
    lassign [ring_tie $device(Mbi1) left] xa ya xb yb
    rect m1 $xa $ya $xb [expr {$railBottom + 0.1}]
    foreach name {Mbt Mbn Mbs Mbl2 Mbl1} {
        set source [lindex [dict get $device($name) columns] 1]
        set sourceY [expr {[lindex [dict get $device($name) diff] 1] - 0.35}]
        via1 $source $sourceY
        rect m2 [expr {$source - 0.2}] [expr {$sourceY - 0.2}] [expr {$source + 0.2}] [expr {$railBottom + 0.6}]
    }

    # -----------------------------------------------------------------------
    # Sallen-Key
    # -----------------------------------------------------------------------

    # Each chain joins its segments on metal1 inside its own ring and keeps
    # both free heads at the bottom, so that a trimmed chain of the same
    # outline can replace it
    lassign [::pecshaper::amp::chain $r1] inHead r1End
    lassign [::pecshaper::amp::chain $r2] r2Start apHead
    lassign [::pecshaper::amp::middle $inHead] inX
    lassign [::pecshaper::amp::middle $r1End] r1EndX
    lassign [::pecshaper::amp::middle $r2Start] r2StartX
    lassign [::pecshaper::amp::middle $apHead] apHeadX

    # in: out to the left edge on metal3
    stack_at m1 m3 $inX $headY 0.3
    path m3 0.6 [list $inX $headY $left $headY]

    # m: the chains joined on metal2, down to the C1 top plate on metal4
    via1 $r1EndX $headY
    via1 $r2StartX $headY
    path m2 $trackWidth [list $r1EndX $headY $r2StartX $headY]
    set mX [on_grid [expr {($r1EndX + $r2StartX) / 2.0}]]
    stack_at m2 m4 $mX $headY 0.3
    pad $mX $headY
    lassign [dict get $c1 top] - - - c1PlateTop
    rect m4 [expr {$mX - 0.25}] [expr {$c1PlateTop - 0.5}] [expr {$mX + 0.25}] [expr {$headY + 0.25}]

    # ap: A2's inp strap, the C2 top plate and the last head of R2
    if {abs($apHeadX - $apX) > 0.01} {
        error "R2 ends at $apHeadX um, ap rises at $apX um"
    }
    stack_at m2 m4 $apX $inpY 0.3
    stack_at m1 m4 $apX $headY 0.3
    pad $apX $inpY
    pad $apX $headY
    path m4 $trackWidth [list $apX $inpY $apX $headY]
    lassign [dict get $c2 top] c2PlateLeft
    rect m4 [expr {$apX - 0.2}] [expr {$c2Y - 0.3}] [expr {$c2PlateLeft + 1.0}] [expr {$c2Y + 0.3}]

    # C2 bottom plate to the rail through a tab above the capacitor
    lassign [dict get $c2 bottom] - - - c2Top
    rect m3 [expr {$c2X - 1.5}] [expr {$c2Top - 0.1}] [expr {$c2X + 1.5}] [expr {$c2Top + 1.2}]
    cut m2 m3 [expr {$c2X - 0.3}] [expr {$c2Top + 0.6}] [expr {$c2X + 0.3}] [expr {$c2Top + 0.9}]
    path m2 $trackWidth [list $c2X [expr {$c2Top + 0.75}] $c2X [expr {$railBottom + 0.5}]]

    # -----------------------------------------------------------------------
    # out
    # -----------------------------------------------------------------------

    # A2's out column up past the vdd rail, then one metal3 track from the
    # C1 bottom plate to the right edge
    set outX $column(out)
    rect m3 [expr {$outX - 0.3}] [expr {[lindex $span(out) 1] - 0.3}] \
        [expr {$outX + 0.3}] [expr {$outY + 0.3}]
    lassign [dict get $c1 bottom] c1Left c1Bottom c1Right
    rect m3 $c1Left [expr {$outY - 0.3}] $c1Right $c1Bottom
    path m3 0.6 [list [expr {$c1Left + 0.3}] $outY $right $outY]

    # inn: the strap of A2's inverting input on to the out column
    path m2 $trackWidth [list [expr {$innX1 - 0.2}] $innY $outX $innY]
    cut m2 m3 [expr {$outX - 0.14}] [expr {$innY - 0.14}] [expr {$outX + 0.14}] [expr {$innY + 0.14}]

    # -----------------------------------------------------------------------
    # Baseline holder
    # -----------------------------------------------------------------------

    # Channel tracks between the second row and the NMOS row, on metal1
    foreach net {iblh bw bv hold bl bn} index {0 1 2 3 4 5} {
        set track($net) [expr {$trackBase + 0.3 + $index * $trackPitch}]
    }
    foreach name [array names device] {
        set item $device($name)
        lassign [dict get $item columns] drainX($name) sourceX($name)
        set gateX($name) [lindex [dict get $item gates] 0]
        lassign [dict get $item diff] diffLow($name) diffHigh($name)
    }

    # bu and bw: diode bars under the mirror row
    foreach pair {{Mbu1 Mbu2 buX} {Mbw1 Mbw2 bwX}} {
        lassign $pair diode output riser
        mos_diode $device($diode) 0 bottom
        set barY [mos_gate_bar $device($diode) bottom [expr {$drainX($diode) - 0.115}] \
            [expr {$gateX($output) + [lindex $size(bu) 1] / 2.0 - 0.02}]]
        via1 [set $riser] $barY
        set riserY($riser) $barY
    }
    set inputY [expr {$diffLow(Mbi1) + 0.4}]
    via1 $buX $inputY
    path m2 $trackWidth [list $buX $riserY(buX) $buX $inputY]
    path m2 $trackWidth [list $bwX $riserY(bwX) $bwX $track(bw)]
    via1 $bwX $track(bw)
    path m1 0.3 [list $bwX $track(bw) $drainX(Mbi2) $track(bw)]
    via1 $drainX(Mbi2) $track(bw)
    via1 $drainX(Mbi2) $inputY
    path m2 $trackWidth [list $drainX(Mbi2) $track(bw) $drainX(Mbi2) $inputY]

    # ku and kw: mirror drains straight up to the cascode sources
    foreach {output cascode} {Mbu2 Mbk1 Mbw2 Mbk2} {
        set x $drainX($output)
        if {abs($x - $sourceX($cascode)) > 0.01} {
            error "$output drain at $x um, $cascode source at $sourceX($cascode) um"
        }
        set lower [expr {$diffHigh($output) - 0.35}]
        set upper [expr {$diffLow($cascode) + 0.35}]
        via1 $x $lower
        via1 $x $upper
        path m2 $trackWidth [list $x $lower $x $upper]
    }

    # bx: Mbv1 diode, its drain to the Mbv2 source
    mos_diode $device(Mbv1) 0 top
    mos_gate_bar $device(Mbv1) top [expr {$drainX(Mbv1) - 0.115}]
    set bxY [dict get $device(Mbv1) y]
    via1 $sourceX(Mbv2) $bxY
    via1 $drainX(Mbv1) $bxY
    path m2 $trackWidth [list $sourceX(Mbv2) $bxY $drainX(Mbv1) $bxY]

    # bv: cascode gates, Mbv2 diode and the Mbs drain
    mos_diode $device(Mbv2) 0 top
    set cascodeY [mos_gate_bar $device(Mbk1) top "" [expr {$gateX(Mbv2) + [lindex $size(bk) 1] / 2.0 - 0.02}]]
    mos_gate_bar $device(Mbk2) top
    foreach x [list $gateX(Mbv2) $gateX(Mbk2)] {
        via1 $x $cascodeY
        via1 $x $track(bv)
        path m2 $trackWidth [list $x $cascodeY $x $track(bv)]
    }
    path m1 0.3 [list $gateX(Mbv2) $track(bv) $gateX(Mbk2) $track(bv)]
    set nmosY [expr {$diffLow(Mbs) + 0.4}]
    via1 $drainX(Mbs) $track(bv)
    via1 $drainX(Mbs) $nmosY
    path m2 $trackWidth [list $drainX(Mbs) $track(bv) $drainX(Mbs) $nmosY]

    # bl: Mbk2 drain to the Mbl1 diode and the Mbl2 gate
    mos_diode $device(Mbl1) 0 bottom
    mos_gate_bar $device(Mbl2) bottom "" [expr {$gateX(Mbl1) + [lindex $size(bl) 1] / 2.0 - 0.02}]
    set cascodeTop [expr {$diffHigh(Mbk2) - 0.35}]
    via1 $drainX(Mbk2) $cascodeTop
    via1 $drainX(Mbk2) $track(bl)
    path m2 $trackWidth [list $drainX(Mbk2) $cascodeTop $drainX(Mbk2) $track(bl)]
    path m1 0.3 [list $drainX(Mbk2) $track(bl) $drainX(Mbl1) $track(bl)]
    via1 $drainX(Mbl1) $track(bl)
    via1 $drainX(Mbl1) $nmosY
    path m2 $trackWidth [list $drainX(Mbl1) $track(bl) $drainX(Mbl1) $nmosY]

    # bn: Mbr drain to the Mbn diode and the sink gates
    mos_diode $device(Mbn) 0 bottom
    set sinkY [mos_gate_bar $device(Mbt) bottom "" [expr {$gateX(Mbs) + [lindex $size(bt) 1] / 2.0 - 0.02}]]
    set mirrorTop [expr {$diffHigh(Mbr) - 0.35}]
    via1 $drainX(Mbr) $mirrorTop
    via1 $drainX(Mbr) $track(bn)
    path m2 $trackWidth [list $drainX(Mbr) $mirrorTop $drainX(Mbr) $track(bn)]
    path m1 0.3 [list $drainX(Mbr) $track(bn) $gateX(Mbt) $track(bn) $gateX(Mbt) $sinkY]

    # bs: pair sources and the tail drain
    set bsY [expr {$diffHigh(Mbt) - 0.4}]
    foreach x [list $sourceX(Mbi1) $sourceX(Mbi2) $drainX(Mbt)] {
        via1 $x $bsY
    }
    path m2 $trackWidth [list [expr {$sourceX(Mbi1) - 0.2}] $bsY [expr {$drainX(Mbt) + 0.2}] $bsY]

    # iblh: Mbd diode, the Mbr gate and out to the right edge
    mos_diode $device(Mbd) 0 top
    set iblhY [mos_gate_bar $device(Mbd) top [expr {$drainX(Mbd) - 0.115}] $right]
    set mirrorGateY [mos_gate_bar $device(Mbr) top]
    path m1 0.3 [list $gateX(Mbr) $mirrorGateY $gateX(Mbr) $track(iblh) $drainX(Mbd) $track(iblh) $drainX(Mbd) $iblhY]

    # vref on Mbi1 from above, out on Mbi2 from below
    set vrefGateY [mos_gate_bar $device(Mbi1) top]
    path m1 0.3 [list $gateX(Mbi1) $vrefGateY $gateX(Mbi1) $vrefY $right $vrefY]
    set outGateY [mos_gate_bar $device(Mbi2) bottom]
    via1 $gateX(Mbi2) $outGateY
    cut m2 m3 [expr {$gateX(Mbi2) - 0.14}] [expr {$outY - 0.14}] [expr {$gateX(Mbi2) + 0.14}] [expr {$outY + 0.14}]
    path m2 $trackWidth [list $gateX(Mbi2) $outY $gateX(Mbi2) $outGateY]

    # hold: Mbk1 and Mbl2 drains on one track, left to a metal4 riser
    # between C2 and Ch3
    set cascodeTop [expr {$diffHigh(Mbk1) - 0.35}]
    via1 $drainX(Mbk1) $cascodeTop
    via1 $drainX(Mbk1) $track(hold)
    path m2 $trackWidth [list $drainX(Mbk1) $cascodeTop $drainX(Mbk1) $track(hold)]
    via1 $drainX(Mbl2) $track(hold)
    via1 $drainX(Mbl2) $nmosY
    path m2 $trackWidth [list $drainX(Mbl2) $track(hold) $drainX(Mbl2) $nmosY]
    path m1 0.3 [list $holdX $track(hold) $drainX(Mbl2) $track(hold)]
    stack_at m1 m4 $holdX $track(hold) 0.4
    lassign [dict get $ch3 cap] ch3Left ch3Bottom ch3Right
    rect m4 [expr {$holdX - 0.25}] [expr {$track(hold) - 0.3}] [expr {$ch3Left + 1.2}] [expr {$track(hold) + 0.3}]
    rect m4 [expr {$holdX - 0.25}] $track(hold) [expr {$holdX + 0.25}] $top

    # -----------------------------------------------------------------------
    # Hold capacitors
    # -----------------------------------------------------------------------

    # Ch1 and Ch2 plates tie to A2's vss rail from below, Ch3 and Ch4 to
    # the band's rail beside their capacitors, where via2 may sit
    foreach item [list $ch1 $ch2] {
        lassign [dict get $item bottom] xa ya xb
        rect m3 $xa $vssBottom $xb $ya
        cut m2 m3 [expr {$xa + 0.3}] [expr {$vssBottom + 0.2}] [expr {$xb - 0.3}] [expr {$vssTop - 0.2}]
    }
    foreach item [list $ch3 $ch4] {
        lassign [dict get $item cap] - - xa
        lassign [dict get $item bottom] - - - plateTop
        rect m3 [expr {$xa + 0.35}] [expr {$plateTop - 0.1}] [expr {$xa + 1.05}] [expr {$railTop - 0.1}]
        cut m2 m3 [expr {$xa + 0.45}] [expr {$railBottom + 0.2}] [expr {$xa + 0.95}] [expr {$railTop - 0.2}]
    }

    # Top plates: Ch1 to Ch2 under their strips, Ch2 up to Ch3, Ch3 to
    # Ch4 under their strips again, each strip being vss on metal4
    lassign [dict get $ch1 cap] - ch1Bottom ch1Right
    lassign [dict get $ch2 cap] ch2Left - ch2Right ch2Top
    lassign [dict get $ch4 cap] ch4Left
    set linkY [expr {$ch1Bottom - 0.2 - 0.6}]
    rect m4 [expr {$ch1Right - 4.0}] [expr {$linkY - 0.3}] [expr {$ch1Right - 3.0}] [expr {$ch1Bottom + 1.0}]
    rect m4 [expr {$ch2Left + 1.0}] [expr {$linkY - 0.3}] [expr {$ch2Left + 2.0}] [expr {$ch1Bottom + 1.0}]
    rect m4 [expr {$ch1Right - 4.0}] [expr {$linkY - 0.3}] [expr {$ch2Left + 2.0}] [expr {$linkY + 0.3}]
    set riseX [on_grid [expr {(max($ch2Left, $ch3Left) + min($ch2Right, $ch3Right)) / 2.0}]]
    rect m4 [expr {$riseX - 0.5}] [expr {$ch2Top - 1.0}] [expr {$riseX + 0.5}] [expr {$ch3Bottom + 1.0}]
    set linkY [expr {$ch3Bottom - 0.2 - 0.6}]
    rect m4 [expr {$ch3Right - 3.0}] [expr {$linkY - 0.3}] [expr {$ch3Right - 2.0}] [expr {$ch3Bottom + 1.0}]
    rect m4 [expr {$ch4Left + 1.0}] [expr {$linkY - 0.3}] [expr {$ch4Left + 2.0}] [expr {$ch3Bottom + 1.0}]
    rect m4 [expr {$ch3Right - 3.0}] [expr {$linkY - 0.3}] [expr {$ch4Left + 2.0}] [expr {$linkY + 0.3}]

    # -----------------------------------------------------------------------
    # Ports
    # -----------------------------------------------------------------------

    set ibiasX $column(ibias)
    rect m3 [expr {$ibiasX - 0.3}] $vssBottom [expr {$ibiasX + 0.3}] [expr {[lindex $span(ibias) 0] + 0.3}]

    pin in   1 m3 $left [expr {$headY - 0.3}] [expr {$left + 0.6}] [expr {$headY + 0.3}]
    pin out  2 m3 [expr {$right - 0.6}] [expr {$outY - 0.3}] $right [expr {$outY + 0.3}]
    pin vref 3 m1 [expr {$right - 0.6}] [expr {$vrefY - 0.2}] $right [expr {$vrefY + 0.2}]
    pin iamp 4 m3 [expr {$ibiasX - 0.3}] $vssBottom [expr {$ibiasX + 0.3}] [expr {$vssBottom + 0.6}]
    pin iblh 5 m1 [expr {$right - 0.6}] [expr {$iblhY - 0.115}] $right [expr {$iblhY + 0.115}]
    pin hold 6 m4 [expr {$holdX - 0.25}] [expr {$top - 0.6}] [expr {$holdX + 0.25}] $top
    pin vdd  7 m2 $ampLeft [expr {$vddTop - 1.2}] [expr {$ampLeft + 1.0}] $vddTop power
    pin vss  8 m2 $left $vssBottom [expr {$left + 1.0}] $vssTop ground

    write_gds shaper
}

::pecshaper::layout::run shaper {::pecshaper::shaper::build}
quit -noprompt
