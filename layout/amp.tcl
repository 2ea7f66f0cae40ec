# ---------------------------------------------------------------------------
# amp.tcl   layout of the shaper's Miller amplifier
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] lib.tcl]

namespace eval ::pecshaper::amp {
    namespace path ::pecshaper::layout

    # routing, um
    variable strapWidth   0.4
    variable strapPitch   0.8
    variable strapOffset  0.7
    variable columnWidth  0.6
    variable columnPitch  1.2
    variable unitGap      0.8
    variable ringClear    1.0
    variable ringGap      3.0
    variable railHeight   1.2
}

# ---------------------------------------------------------------------------
# Transistor rows
# ---------------------------------------------------------------------------

# A unit is one generator instance: a dict of name kind w l nf drain source
# gate, w being the finger width.
proc ::pecshaper::amp::unit {name kind size drain source gate} {
    lassign $size width length count
    if {$width < 0.42 || $length < 0.5} {
        error "$name: finger $width x $length um is below the 0.42 x 0.5 um minimum"
    }
    return [dict create name $name kind $kind w $width l $length nf $count \
                drain $drain source $source gate $gate]
}

# Two matched devices split into units in ABBA order, two fingers a unit
# when nf is a multiple of four and one finger otherwise
proc ::pecshaper::amp::matched {nameA nameB kind size drainA drainB source gateA gateB} {
    lassign $size width length count
    set per [expr {$count % 4 == 0 ? 2 : 1}]
    set total [expr {2 * $count / $per}]
    set units {}
    set index [dict create A 0 B 0]
    for {set i 0} {$i < $total} {incr i} {
        set side [expr {$i % 4 == 0 || $i % 4 == 3 ? "A" : "B"}]
        set number [dict get $index $side]
        dict incr index $side
        set part [list $width $length $per]
        if {$side eq "A"} {
            lappend units [unit ${nameA}_$number $kind $part $drainA $source $gateA]
        } else {
            lappend units [unit ${nameB}_$number $kind $part $drainB $source $gateB]
        }
    }
    return $units
}

proc ::pecshaper::amp::gatePad {kind} {
    upvar #0 ::pecshaper::layout::rule rule
    return $rule(${kind}fet_gate_pad)
}

proc ::pecshaper::amp::fingerPitch {length} {
    upvar #0 ::pecshaper::layout::rule rule
    return [expr {$length + 2.0 * $rule(gate_to_diff)}]
}

proc ::pecshaper::amp::halfWidth {unit} {
    upvar #0 ::pecshaper::layout::rule rule
    set pitch [fingerPitch [dict get $unit l]]
    return [expr {[dict get $unit nf] * $pitch / 2.0 + $rule(contact) / 2.0 \
                      + $rule(diff_surround)}]
}

# Place a unit without guard ring and with gate contacts on one side only:
# s = +1 puts them above the diffusion, s = -1 below. The generator centres
# its bounding box, which moves the diffusion off the origin by half of
# (gate pad + 0.035) away from the contacts. ybase is the diffusion edge
# away from the gates. Returns the source and drain strips and the gate
# contacts as {x y net}, y being where metal1 may start.
proc ::pecshaper::amp::placeUnit {unit x ybase s} {
    dict with unit {}
    set pad [gatePad $kind]
    set pitch [fingerPitch $l]
    set origin [expr {$ybase + $s * ($w / 2.0 + ($pad + 0.035) / 2.0)}]
    set top [expr {$s > 0 ? 1 : 0}]
    place $name sky130_fd_pr__${kind}fet_g5v0d10v5 $x $origin \
        [list w $w l $l nf $nf m 1 guard 0 topc $top botc [expr {1 - $top}] \
             full_metal 1 viasrc 100 viadrn 100 viagate 100]

    set strips {}
    set inside [expr {$ybase + $s * min(0.3, $w / 2.0)}]
    for {set k 0} {$k <= $nf} {incr k} {
        set net [expr {$k % 2 == 0 ? $drain : $source}]
        lappend strips [list [on_grid [expr {$x + ($k - $nf / 2.0) * $pitch}]] $inside $net]
    }
    set gates {}
    set gateY [expr {$ybase + $s * ($w + $pad)}]
    for {set i 0} {$i < $nf} {incr i} {
        lappend gates [list [on_grid [expr {$x + ($i + 0.5 - $nf / 2.0) * $pitch}]] $gateY $gate]
    }
    return [list $strips $gates]
}

proc ::pecshaper::amp::rowWidth {units} {
    variable unitGap
    set width [expr {-$unitGap}]
    foreach unit $units {
        set width [expr {$width + 2.0 * [halfWidth $unit] + $unitGap}]
    }
    return $width
}

# Distance of the gate contacts' far edge from ybase
proc ::pecshaper::amp::rowReach {units} {
    set reach 0
    foreach unit $units {
        set reach [expr {max($reach, [dict get $unit w] \
                             + [gatePad [dict get $unit kind]] + 0.115)}]
    }
    return $reach
}

# Height below (strap side) and above (gate side) of ybase
proc ::pecshaper::amp::rowExtent {units sdOrder gateOrder} {
    variable strapOffset
    variable strapPitch
    variable strapWidth
    set below [expr {$strapOffset + ([llength $sdOrder] - 1) * $strapPitch \
                         + $strapWidth / 2.0}]
    set above [expr {[rowReach $units] + $strapOffset \
                         + ([llength $gateOrder] - 1) * $strapPitch + $strapWidth / 2.0}]
    return [list $below $above]
}

# Units left to right from x0; every drain or source net gets a metal2
# strap on the strap side, every gate net one on the gate side. Returns
# the straps as net -> list of {y x0 x1}.
proc ::pecshaper::amp::row {units x0 ybase s sdOrder gateOrder} {
    variable unitGap
    variable strapOffset
    variable strapPitch

    set x $x0
    set strips {}
    set gates {}
    foreach unit $units {
        set half [halfWidth $unit]
        lassign [placeUnit $unit [expr {$x + $half}] $ybase $s] unitStrips unitGates
        lappend strips {*}$unitStrips
        lappend gates {*}$unitGates
        set x [expr {$x + 2.0 * $half + $unitGap}]
    }

    set straps [straps $strips $sdOrder [expr {$ybase - $s * $strapOffset}] \
                    [expr {-$s * $strapPitch}]]
    set gateFirst [expr {$ybase + $s * ([rowReach $units] + $strapOffset)}]
    dict for {net list} [straps $gates $gateOrder $gateFirst [expr {$s * $strapPitch}]] {
        dict lappend straps $net {*}$list
    }
    return $straps
}

# Each point {x y net} gets a metal1 line from y to its net's strap and a
# via1 there; the strap joins the points of one net on metal2.
proc ::pecshaper::amp::straps {points order first step} {
    variable strapWidth
    foreach point $points {
        if {[lsearch -exact $order [lindex $point 2]] < 0} {
            error "net [lindex $point 2] has no strap"
        }
    }
    set result {}
    set k 0
    foreach net $order {
        set y [on_grid [expr {$first + $k * $step}]]
        incr k
        set xs {}
        foreach point $points {
            lassign $point x from name
            if {$name ne $net} {
                continue
            }
            rect m1 [expr {$x - 0.13}] $from [expr {$x + 0.13}] $y
            cut m1 m2 [expr {$x - 0.13}] [expr {$y - 0.13}] \
                [expr {$x + 0.13}] [expr {$y + 0.13}]
            lappend xs $x
        }
        if {[llength $xs] == 0} {
            error "strap $net has no point"
        }
        set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
        set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
        path m2 $strapWidth [list $x0 $y $x1 $y]
        dict lappend result $net [list $y $x0 $x1]
    }
    return $result
}

proc ::pecshaper::amp::strapTo {strap x} {
    variable strapWidth
    lassign $strap y x0 x1
    path m2 $strapWidth [list [expr {min($x, $x0)}] $y [expr {max($x, $x1)}] $y]
}

# ---------------------------------------------------------------------------
# Rings and columns
# ---------------------------------------------------------------------------

# Tap ring on the centre line x0 y0 x1 y1 with metal1 all round: kind p
# on the substrate, kind n in its own n-well. Contacts stop short of the
# corners so that the cut arrays of two sides never meet.
proc ::pecshaper::amp::ring {kind x0 y0 x1 y1} {
    set diffusion [expr {$kind eq "p" ? "mvpsd" : "mvnsd"}]
    set tap [expr {$kind eq "p" ? "mvpsc" : "mvnsc"}]
    foreach {layer half} [list $diffusion 0.205 li 0.085 m1 0.2] {
        set width [expr {2.0 * $half}]
        path $layer $width [list $x0 $y0 $x1 $y0 $x1 $y1 $x0 $y1 $x0 $y0]
    }
    foreach {layer trim} [list $tap 0.3 mcon 0.35] {
        rect $layer [expr {$x0 + $trim}] [expr {$y0 - 0.085}] [expr {$x1 - $trim}] [expr {$y0 + 0.085}]
        rect $layer [expr {$x0 + $trim}] [expr {$y1 - 0.085}] [expr {$x1 - $trim}] [expr {$y1 + 0.085}]
        rect $layer [expr {$x0 - 0.085}] [expr {$y0 + $trim}] [expr {$x0 + 0.085}] [expr {$y1 - $trim}]
        rect $layer [expr {$x1 - 0.085}] [expr {$y0 + $trim}] [expr {$x1 + 0.085}] [expr {$y1 - $trim}]
    }
    if {$kind eq "n"} {
        rect nwell [expr {$x0 - 0.7}] [expr {$y0 - 0.7}] [expr {$x1 + 0.7}] [expr {$y1 + 0.7}]
    }
}

# Metal3 column joining straps of one net, with a via2 on each
proc ::pecshaper::amp::column {x straps {reach {}}} {
    variable columnWidth
    set ys $reach
    foreach strap $straps {
        strapTo $strap [expr {$x + 0.3}]
        set y [lindex $strap 0]
        cut m2 m3 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
        lappend ys $y
    }
    set y0 [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
    set y1 [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
    path m3 $columnWidth [list $x $y0 $x $y1]
    return [list $y0 $y1]
}

# ---------------------------------------------------------------------------
# Resistor rows
# ---------------------------------------------------------------------------

# Fewest series segments of one resistor whose row is no taller than
# height; the segment length stays on the grid
proc ::pecshaper::amp::segments {name width length height} {
    for {set count 1} {$count <= 64} {incr count} {
        set part [on_grid [expr {double($length) / $count}]]
        if {$part < 0.5} {
            break
        }
        if {[lindex [resistor_extent $width $part $count] 1] <= $height} {
            return [list $part $count]
        }
    }
    error "$name: $length um does not fold into rows of $height um"
}

# Join the segments of a resistor row in series; returns the free heads
# of the first and the last segment
proc ::pecshaper::amp::chain {resistor} {
    set segments [dict get $resistor segments]
    set count [llength $segments]
    for {set index 0} {$index < $count - 1} {incr index} {
        set side [resistor_joint $count $index]
        lassign [dict get [lindex $segments $index] $side] xa ya
        lassign [dict get [lindex $segments [expr {$index + 1}]] $side] - - xb yb
        rect m1 $xa $ya $xb $yb
    }
    set first [expr {$count % 2 == 0 ? "bottom" : "top"}]
    return [list [dict get [lindex $segments 0] $first] \
                 [dict get [lindex $segments end] bottom]]
}

# Via1 across the full width of a resistor head at height y
proc ::pecshaper::amp::headVia {head y} {
    lassign $head x0 - x1
    cut m1 m2 $x0 [expr {$y - 0.2}] $x1 [expr {$y + 0.2}]
}

proc ::pecshaper::amp::middle {area} {
    lassign $area x0 y0 x1 y1
    return [list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]]
}

# ---------------------------------------------------------------------------
# Cell
# ---------------------------------------------------------------------------

proc ::pecshaper::amp::build {} {
    file delete [file join build gds amp.gds]
    load_params sizing/default.params
    draw amp 1
    write_gds amp
}

# Draw the amplifier into CELL. Without pins the input straps stop at the
# pair and nothing is labelled, so that a parent cell wires the inputs
# where it needs them. Returns the places a parent connects to.
proc ::pecshaper::amp::draw {cell pins} {
    variable ringClear
    variable ringGap
    variable columnPitch
    variable railHeight
    variable strapOffset
    variable strapPitch

    foreach device {pair load out sink tail bias} {
        set size($device) [mos_size amp.$device]
    }
    foreach key {cc.w cc.l rz.l cb.w cb.l rb.l} {
        set value($key) [param amp.$key]
        if {![string is double -strict $value($key)] || $value($key) <= 0} {
            error "parameter amp.$key must be a positive number, got '$value($key)'"
        }
    }
    set resWidth 0.69

    load $cell

    # rows
    set biasUnits [list \
        [unit Mtail n $size(tail) tail vss ibias] \
        [unit Mbias n $size(bias) ibias vss ibias] \
        [unit Msink n $size(sink) out vss ng]]
    set pairUnits [matched Mip Mim n $size(pair) o1 x tail inp inn]
    set loadUnits [concat [matched Mlp Mlm p $size(load) o1 x vdd x x] \
                       [list [unit Mout p $size(out) out vdd o1]]]
    set biasOrder {{vss tail ibias out} {ibias ng}}
    set pairOrder {{tail x o1} {inp inn}}
    set loadOrder {{vdd out x o1} {o1 x}}

    # vertical plan, bottom up
    set nBottom 0.0
    lassign [rowExtent $biasUnits {*}$biasOrder] below above
    set biasBase [expr {$nBottom + $ringClear + $below}]
    set nMiddle [expr {$biasBase + $above + $ringClear}]
    lassign [rowExtent $pairUnits {*}$pairOrder] below above
    set pairBase [expr {$nMiddle + $ringClear + $below}]
    set nTop [expr {$pairBase + $above + $ringClear}]
    lassign [rowExtent $loadUnits {*}$loadOrder] loadBelow loadAbove

    # Passive parts right of the routing channel in two tiers: the sink
    # bias (Ccb and Rb) level with the bias row, where ng starts, and the
    # compensation (Rz and Ccc) above it. The lower tier reaches at least
    # up to the ng strap, so that ng never passes under Ccc. The ibias
    # strap of the bias row runs on below the lower tier to Rb.
    set ibiasY [expr {$biasBase - $strapOffset \
                          - [lsearch [lindex $biasOrder 0] ibias] * $strapPitch}]
    set ngY [expr {$biasBase + [rowReach $biasUnits] + $strapOffset \
                       + [lsearch [lindex $biasOrder 1] ng] * $strapPitch}]
    set lowerBottom [expr {$ibiasY + 0.6}]
    lassign [mim_extent $value(cb.w) $value(cb.l)] cbWidth cbHeight
    set lowerHeight [expr {max($cbHeight, $ngY + 1.0 - $lowerBottom)}]
    lassign [segments Rb $resWidth $value(rb.l) $lowerHeight] rbPart rbCount
    lassign [resistor_extent $resWidth $rbPart $rbCount] rbWidth rbHeight
    set lowerTop [expr {$lowerBottom + $lowerHeight}]
    set upperBottom [expr {$lowerTop + 1.5}]
    lassign [mim_extent $value(cc.w) $value(cc.l)] ccWidth ccHeight
    lassign [resistor_extent $resWidth $value(rz.l) 1] rzWidth rzHeight
    set upperTop [expr {$upperBottom + max($ccHeight, $rzHeight)}]
    set barY [expr {$upperTop + 0.8}]

    # The n-well ring moves up when the tiers are taller than the rows
    set pBottom [expr {$nTop + $ringGap}]
    set pTop [expr {$pBottom + $ringClear + $loadAbove + $loadBelow + $ringClear}]
    set pBottom [expr {$pBottom + max(0.0, $barY + 1.3 - $pTop)}]
    set loadBase [expr {$pBottom + $ringClear + $loadAbove}]
    set pTop [expr {$loadBase + $loadBelow + $ringClear}]

    set widths {}
    foreach units [list $biasUnits $pairUnits $loadUnits] {
        lappend widths [rowWidth $units]
    }
    set ringLeft 0.0
    set ringRight [expr {[tcl::mathfunc::max {*}$widths] + 2.0 * $ringClear}]
    set middle [expr {$ringRight / 2.0}]

    set biasStraps [row $biasUnits [expr {$middle - [rowWidth $biasUnits] / 2.0}] \
                        $biasBase 1 {*}$biasOrder]
    set pairStraps [row $pairUnits [expr {$middle - [rowWidth $pairUnits] / 2.0}] \
                        $pairBase 1 {*}$pairOrder]
    set loadStraps [row $loadUnits [expr {$middle - [rowWidth $loadUnits] / 2.0}] \
                        $loadBase -1 {*}$loadOrder]

    # guard rings, tied to the supply straps where these cross them. The
    # two n-channel rows get a ring each, which keeps every n-diffusion
    # within the 15 um latch-up reach of a substrate tap.
    ring p $ringLeft $nBottom $ringRight $nMiddle
    ring p $ringLeft $nMiddle $ringRight $nTop
    ring n $ringLeft $pBottom $ringRight $pTop
    foreach strap [list [dict get $biasStraps vss] [dict get $loadStraps vdd]] {
        set strap [lindex $strap 0]
        strapTo $strap [expr {$ringLeft - 0.2}]
        strapTo $strap [expr {$ringRight + 0.2}]
        set y [lindex $strap 0]
        foreach x [list $ringLeft $ringRight] {
            cut m1 m2 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        }
    }

    # routing channel right of the rings, o1 next to the passive parts
    set x [expr {$ringRight + 1.5}]
    foreach net {tail x ibias out o1} {
        set columns($net) $x
        set x [expr {$x + $columnPitch}]
    }

    # Unrelated metal3 keeps 1.34 um from a MIM (capm.11), which sets the
    # gap between the o1 column and the tiers.
    set tierLeft [expr {$columns(o1) + 1.8}]

    # lower tier: Ccb, then Rb
    set cb [mim Ccb [expr {$tierLeft + 0.2 + $value(cb.w) / 2.0}] \
                [expr {$lowerBottom + 0.2 + $value(cb.l) / 2.0}] $value(cb.w) $value(cb.l)]
    set rbLeft [expr {$tierLeft + $cbWidth + 1.0}]
    set rb [resistor Rb sky130_fd_pr__res_xhigh_po_0p69 [expr {$rbLeft + $rbWidth / 2.0}] \
                [expr {$lowerBottom + $rbHeight / 2.0}] $resWidth $rbPart $rbCount]
    lassign [chain $rb] rbNg rbIbias

    # upper tier: Rz, then Ccc
    set rzX [expr {$tierLeft + $rzWidth / 2.0}]
    set rz [resistor Rz sky130_fd_pr__res_xhigh_po_0p69 $rzX \
                [expr {$upperBottom + $rzHeight / 2.0}] $resWidth $value(rz.l) 1]
    set ccLeft [expr {$tierLeft + $rzWidth + 1.0}]
    set cc [mim Ccc [expr {$ccLeft + 0.2 + $value(cc.w) / 2.0}] \
                [expr {$upperBottom + 0.2 + $value(cc.l) / 2.0}] $value(cc.w) $value(cc.l)]
    set rzSegment [lindex [dict get $rz segments] 0]
    lassign [middle [dict get $rzSegment top]] - linkY

    # o1 reaches the Ccb top plate on metal4 at the height of its pair strap
    lassign [dict get $cb top] plateLeft plateBottom - plateTop
    set o1Strap [lindex [dict get $pairStraps o1] 0 0]
    set plateY [expr {max($plateBottom + 0.5, min($plateTop - 0.5, $o1Strap))}]

    # columns
    set reach(o1)  [list $linkY $plateY]
    set reach(out) [list $barY]
    foreach net {tail x ibias out o1} {
        set straps {}
        foreach group [list $biasStraps $pairStraps $loadStraps] {
            if {[dict exists $group $net]} {
                lappend straps {*}[dict get $group $net]
            }
        }
        set spans($net) [column $columns($net) $straps \
                             [expr {[info exists reach($net)] ? $reach($net) : {}}]]
    }

    # o1 to the Ccb top plate and to Rz
    cut m3 m4 [expr {$columns(o1) - 0.16}] [expr {$plateY - 0.16}] \
        [expr {$columns(o1) + 0.16}] [expr {$plateY + 0.16}]
    rect m4 [expr {$columns(o1) - 0.3}] [expr {$plateY - 0.3}] \
        [expr {$plateLeft + 1.0}] [expr {$plateY + 0.3}]
    path m2 0.4 [list $columns(o1) $linkY $rzX $linkY]
    cut m2 m3 [expr {$columns(o1) - 0.14}] [expr {$linkY - 0.14}] \
        [expr {$columns(o1) + 0.14}] [expr {$linkY + 0.14}]
    headVia [dict get $rzSegment top] $linkY

    # Rz to the Ccc top plate
    lassign [dict get $rzSegment bottom] - ya
    set stackY [expr {$ya + 0.4}]
    stack_at m1 m4 $rzX $stackY 0.3
    rect m3 [expr {$rzX - 0.3}] [expr {$stackY - 0.3}] [expr {$rzX + 0.3}] [expr {$stackY + 0.3}]
    lassign [dict get $cc top] ccPlateLeft
    rect m4 [expr {$rzX - 0.3}] [expr {$stackY - 0.3}] [expr {$ccPlateLeft + 1.0}] [expr {$stackY + 0.3}]

    # Out reaches the Ccc bottom plate through the generator's metal4 strip
    # from above, so that it stays clear of the lower tier.
    lassign [dict get $cc strip] sa sb sc sd
    cut m3 m4 [expr {$columns(out) - 0.16}] [expr {$barY - 0.16}] \
        [expr {$columns(out) + 0.16}] [expr {$barY + 0.16}]
    path m4 0.6 [list $columns(out) $barY [expr {($sa + $sc) / 2.0}] $barY]
    rect m4 $sa [expr {$sd - 1.0}] $sc [expr {$barY + 0.3}]

    # ng: Msink gates under the Ccb bottom plate, a via2 into the plate
    # between the capacitor and its strip, on to the free head of Rb
    set ngStrap [lindex [dict get $biasStraps ng] 0]
    if {abs([lindex $ngStrap 0] - $ngY) > 0.01} {
        error "ng strap at [lindex $ngStrap 0] um, planned at $ngY um"
    }
    lassign [dict get $cb cap] - - capRight
    lassign [dict get $cb bottom] - bottomLow - bottomHigh
    set viaX [expr {$capRight + 0.6}]
    set viaY [expr {max($bottomLow + 0.4, min($bottomHigh - 0.4, $ngY))}]
    strapTo $ngStrap $viaX
    path m2 0.4 [list $viaX $ngY $viaX $viaY]
    cut m2 m3 [expr {$viaX - 0.14}] [expr {$viaY - 0.14}] [expr {$viaX + 0.14}] [expr {$viaY + 0.14}]
    lassign [middle $rbNg] headX headY
    set gapX [expr {$rbLeft - 0.5}]
    path m2 0.4 [list $viaX $viaY $gapX $viaY $gapX $headY $headX $headY]
    headVia $rbNg $headY

    # ibias: bias row strap on to the far head of Rb
    set ibiasStrap [lindex [dict get $biasStraps ibias] 0]
    lassign [middle $rbIbias] headX headY
    strapTo $ibiasStrap [expr {$headX + 0.2}]
    path m2 0.4 [list $headX $ibiasY $headX $headY]
    headVia $rbIbias $headY

    # rails, resistor rings to vss
    set right [expr {max($rbLeft + $rbWidth, $sc + 0.5) + 1.5}]
    set left [expr {$ringLeft - 1.5}]
    set railBottom [expr {$nBottom - $railHeight + 0.2}]
    rail $left $right $railBottom [expr {$nBottom + 0.2}]
    rail $left $right [expr {$pTop - 0.2}] [expr {$pTop + $railHeight - 0.2}]

    lassign [ring_tie $rb right] xa ya xb yb
    rect m1 $xa [expr {$nBottom - 0.2}] $xb $yb
    lassign [ring_tie $rz left] xa ya xb
    set tieX [expr {$tierLeft - 0.7}]
    rect m1 [expr {$tieX - 0.2}] $ya $xb [expr {$ya + 0.4}]
    rect m1 [expr {$tieX - 0.2}] [expr {$nBottom - 0.2}] [expr {$tieX + 0.2}] [expr {$ya + 0.4}]

    set vddRail [list $left [expr {$pTop - 0.2}] $right [expr {$pTop + $railHeight - 0.2}]]
    set vssRail [list $left $railBottom $right [expr {$nBottom + 0.2}]]
    set result [dict create \
        inp [lindex [dict get $pairStraps inp] 0] inn [lindex [dict get $pairStraps inn] 0] \
        columns [array get columns] spans [array get spans] \
        vdd $vddRail vss $vssRail ring [list $ringLeft $nBottom $ringRight $pTop] \
        tiers [list $tierLeft $lowerBottom $right $upperTop] bar $barY]
    if {!$pins} {
        return $result
    }

    # pins
    foreach net {inp inn} index {1 2} {
        set strap [lindex [dict get $pairStraps $net] 0]
        strapTo $strap $left
        set y [lindex $strap 0]
        pin $net $index m2 $left [expr {$y - 0.2}] [expr {$left + 0.4}] [expr {$y + 0.2}]
    }
    set y0 [lindex $spans(out) 0]
    pin out 3 m3 [expr {$columns(out) - 0.3}] $y0 [expr {$columns(out) + 0.3}] [expr {$y0 + 0.6}]
    set y0 [lindex $spans(ibias) 0]
    pin ibias 4 m3 [expr {$columns(ibias) - 0.3}] $y0 [expr {$columns(ibias) + 0.3}] [expr {$y0 + 0.6}]
    pin vdd 5 m2 $left [expr {$pTop - 0.2}] [expr {$left + 1.0}] [expr {$pTop + $railHeight - 0.2}] power
    pin vss 6 m2 $left $railBottom [expr {$left + 1.0}] [expr {$nBottom + 0.2}] ground
    return $result
}

# The shaper sources this file for the drawing alone and sets embedded
# before it does
if {![info exists ::pecshaper::amp::embedded]} {
    ::pecshaper::layout::run amp {::pecshaper::amp::build}
    quit -noprompt
}
