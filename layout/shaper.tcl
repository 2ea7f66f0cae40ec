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
    foreach device {bp bl bt bd} {
        set size($device) [mos_size shaper.$device]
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

    lassign [dict get $amp vdd] ampLeft - - vddTop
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

    # holder: the PMOS pair, tail and holder diode under Ch3 and Ch4,
    # the NMOS mirror above them
    lassign [mos_extent p {*}$size(bp)] bpWidth bpHeight
    lassign [mos_extent n {*}$size(bl)] blWidth blHeight
    lassign [mos_extent p {*}$size(bt)] btWidth btHeight
    lassign [mos_extent p {*}$size(bd)] bdWidth bdHeight
    set rowBottom [expr {$bandBottom + 0.5}]
    set bp2X [expr {$holdX + 1.5 + $bpWidth / 2.0}]
    set bp1X [expr {$bp2X + $bpWidth + $deviceGap}]
    set btLeft [expr {$bp1X + $bpWidth / 2.0 + $deviceGap}]
    set btX [expr {$btLeft + $btWidth / 2.0}]
    set rowTop [expr {$rowBottom + max($bpHeight, $btHeight)}]
    set vddBarY [expr {$rowTop + 1.0}]
    set bdX [expr {$btLeft + $bdWidth / 2.0}]
    set bdY [expr {$vddBarY + 1.0 + $bdHeight / 2.0}]
    set vrefY [expr {$bdY + $bdHeight / 2.0 + 0.8}]
    set blY [expr {$vrefY + 1.2 + $blHeight / 2.0}]
    set bl1X $bp1X
    set bl2X [expr {$bl1X - $blWidth - $deviceGap}]
    set railBottom [expr {max($blY + $blHeight / 2.0 + 0.9, $resTop + 0.75)}]
    set railTop [expr {$railBottom + $railHeight}]

    lassign [plateEdges $ch4X $value(ch.w)] - ch4Right
    set right [expr {$ch4Right + 0.25}]
    set left [expr {$ampLeft - 0.6 - $strapWidth}]
    set top [expr {$capBottom + $value(ch.l) + 0.2}]
    if {$railTop > $top - 0.5 || $bdX + $bdWidth / 2.0 > $right - 1.0} {
        error "the holder does not fit under Ch3 and Ch4"
    }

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

    set bp2 [mos Mbp2 p $bp2X [expr {$rowBottom + $bpHeight / 2.0}] {*}$size(bp)]
    set bp1 [mos Mbp1 p $bp1X [expr {$rowBottom + $bpHeight / 2.0}] {*}$size(bp)]
    set bt  [mos Mbt p $btX [expr {$rowBottom + $btHeight / 2.0}] {*}$size(bt)]
    set bd  [mos Mbd p $bdX $bdY {*}$size(bd)]
    set bl2 [mos Mbl2 n $bl2X $blY {*}$size(bl)]
    set bl1 [mos Mbl1 n $bl1X $blY {*}$size(bl)]

    # one n-well over every PMOS
    lassign [dict get $bp2 outline] wellLeft wellBottom
    lassign [dict get $bd outline] - - wellRight wellTop
    rect nwell $wellLeft $wellBottom $wellRight $wellTop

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

    foreach item [list $r1 $r2 $bl2 $bl1] {
        lassign [ring_tie $item top] xa ya xb yb
        rect m1 $xa $ya $xb [expr {$railBottom + 0.1}]
    }

    # PMOS rings and Mbt to A2's vdd rail; Mbd and its ring through a bar
    foreach item [list $bp2 $bp1 $bt] {
        lassign [ring_tie $item bottom] xa ya xb yb
        rect m1 $xa [expr {$vddTop - 0.1}] $xb $yb
    }
    lassign [dict get $bd ring] bdRingLeft - bdRingRight
    rect m2 $bdRingLeft [expr {$vddBarY - 0.5}] $bdRingRight [expr {$vddBarY + 0.5}]
    set riserX [expr {$bdX + 0.25 * ($bdRingRight - $bdRingLeft)}]
    rect m2 [expr {$riserX - 1.0}] [expr {$vddTop - 0.3}] [expr {$riserX + 1.0}] $vddBarY
    set sources [mos_columns $bd 1]
    set sourceLeft [expr {[lindex $sources 0] - 0.2}]
    set sourceRight [expr {[lindex $sources end] + 0.2}]
    mos_strap $bd 1 [expr {$vddBarY - 0.5}] [expr {$bdY - 0.1}]
    lassign [ring_tie $bd bottom] xa ya xb yb
    cut m1 m2 [expr {max($xa, $sourceLeft) + 0.1}] $ya [expr {min($xb, $sourceRight) - 0.1}] $yb
    lassign [dict get $bt diff] btLow
    set btSource [lindex [mos_columns $bt 1] 0]
    via1 $btSource [expr {$btLow + 0.35}]
    rect m2 [expr {$btSource - 0.2}] [expr {$vddTop - 0.3}] [expr {$btSource + 0.2}] [expr {$btLow + 0.55}]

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

    # Mbp2 gate from below
    set gateY [mos_gate_bar $bp2 bottom]
    cut m2 m3 [expr {$bp2X - 0.14}] [expr {$outY - 0.14}] [expr {$bp2X + 0.14}] [expr {$outY + 0.14}]
    path m2 $trackWidth [list $bp2X $outY $bp2X $gateY]
    via1 $bp2X $gateY

    # -----------------------------------------------------------------------
    # Baseline holder
    # -----------------------------------------------------------------------

    # Columns in the generator's order: even ones are drains
    lassign [dict get $bp2 columns] bp2Hold bp2Source
    lassign [dict get $bp1 columns] bp1Source bp1Drain
    lassign [dict get $bt columns] btDrain
    lassign [dict get $bl2 columns] bl2Hold bl2Source
    lassign [dict get $bl1 columns] bl1Source bl1Drain
    lassign [dict get $bp2 diff] bpLow bpHigh
    lassign [dict get $bl1 diff] blLow blHigh

    # bs: the pair's sources and the tail drain on one metal2 bar
    set bsY [expr {$bpLow + 0.3}]
    foreach x [list $bp2Source $bp1Source $btDrain] {
        via1 $x $bsY
    }
    path m2 $trackWidth [list [expr {$bp2Source - 0.2}] $bsY [expr {$btDrain + 0.2}] $bsY]

    # bd: Mbp1 drain straight up to the mirror diode
    set lowerY [expr {$blLow + 0.4}]
    via1 $bp1Drain [expr {$bpHigh - 0.4}]
    via1 $bl1Drain $lowerY
    if {abs($bp1Drain - $bl1Drain) > 0.01} {
        error "Mbp1 drain at $bp1Drain um, Mbl1 drain at $bl1Drain um"
    }
    path m2 $trackWidth [list $bp1Drain [expr {$bpHigh - 0.5}] $bp1Drain [expr {$lowerY + 0.1}]]
    mos_diode $bl1 1 bottom
    lassign [dict get $bl2 gates] bl2Gate
    mos_gate_bar $bl1 bottom [expr {$bl2Gate - [dict get $bl2 l] / 2.0 + 0.02}] [expr {$bl1Drain + 0.115}]

    # vss: the mirror sources up to the rail
    set upperY [expr {$blHigh - 0.35}]
    via1 $bl2Source $upperY
    via1 $bl1Source $upperY
    rect m2 [expr {$bl2Source - 0.2}] [expr {$upperY - 0.2}] [expr {$bl1Source + 0.2}] [expr {$railBottom + 0.6}]

    # iblh: Mbd diode, Mbt gate, out to the right edge on the Mbd top bar
    mos_diode $bd 0 top
    set iblhY [mos_gate_bar $bd top [expr {[lindex [dict get $bd columns] 0] - 0.115}] $right]
    set btGate [lindex [dict get $bt gates] 0]
    set btGateY [mos_gate_bar $bt top]
    set bdGateY [mos_gate_bar $bd bottom [expr {$btGate - 0.2}]]
    path m1 0.3 [list $btGate $btGateY $btGate $bdGateY]

    # vref: Mbp1 gate up beside Mbd and over it to the right edge
    set vrefGate [lindex [dict get $bp1 gates] 0]
    set bp1GateY [mos_gate_bar $bp1 top]
    path m1 $trackWidth [list $vrefGate $bp1GateY $vrefGate $vrefY $right $vrefY]

    # hold: Mbp2 and Mbl2 drains on a metal2 riser left of the holder,
    # up to metal4 between C2 and Ch3
    set bp2HoldY [dict get $bp2 y]
    via1 $bp2Hold $bp2HoldY
    via1 $bl2Hold $lowerY
    path m2 $trackWidth [list [expr {$bp2Hold + 0.2}] $bp2HoldY $holdX $bp2HoldY \
        $holdX $lowerY [expr {$bl2Hold + 0.2}] $lowerY]
    stack_at m2 m4 $holdX $lowerY 0.4
    lassign [dict get $ch3 cap] ch3Left ch3Bottom ch3Right
    rect m4 [expr {$holdX - 0.25}] [expr {$lowerY - 0.3}] [expr {$ch3Left + 1.2}] [expr {$lowerY + 0.3}]
    rect m4 [expr {$holdX - 0.25}] $lowerY [expr {$holdX + 0.25}] $top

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
