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
# Cell
# ---------------------------------------------------------------------------

proc ::pecshaper::amp::build {} {
    variable ringClear
    variable ringGap
    variable columnPitch
    variable railHeight

    file delete [file join build gds amp.gds]
    load_params sizing/default.params
    foreach device {pair load out sink tail bias} {
        set size($device) [mos_size amp.$device]
    }
    set capWidth  [param amp.cc.w]
    set capLength [param amp.cc.l]
    set resLength [param amp.rz.l]

    load amp

    # rows
    set biasUnits [list \
        [unit Mtail n $size(tail) tail vss ibias] \
        [unit Mbias n $size(bias) ibias vss ibias] \
        [unit Msink n $size(sink) out vss ibias]]
    set pairUnits [matched Mip Mim n $size(pair) o1 x tail inp inn]
    set loadUnits [concat [matched Mlp Mlm p $size(load) o1 x vdd x x] \
                       [list [unit Mout p $size(out) out vdd o1]]]
    set biasOrder {{vss tail ibias out} {ibias}}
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
    set pBottom [expr {$nTop + $ringGap}]
    lassign [rowExtent $loadUnits {*}$loadOrder] below above
    set loadBase [expr {$pBottom + $ringClear + $above}]
    set pTop [expr {$loadBase + $below + $ringClear}]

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

    # routing channel right of the rings
    set x [expr {$ringRight + 1.5}]
    foreach net {tail x ibias o1 out} {
        set columns($net) $x
        set x [expr {$x + $columnPitch}]
    }

    # The link from o1 to the nulling resistor runs on metal2 under the out
    # column, so it must stay clear of the out straps: above the bias row
    # and below the load row's strap side.
    set resHalf [expr {($resLength - 0.16) / 2.0}]
    set resOutline [expr {[lindex [resistor_extent 0.69 $resLength 1] 1] / 2.0}]
    set linkY [expr {$nBottom + 2.0 + $capLength + $resOutline + $resHalf + 1.3}]
    set linkY [expr {max($biasBase, min($loadBase, $linkY))}]
    foreach net {tail x ibias o1 out} {
        set straps {}
        foreach group [list $biasStraps $pairStraps $loadStraps] {
            if {[dict exists $group $net]} {
                lappend straps {*}[dict get $group $net]
            }
        }
        set reach [expr {$net eq "o1" ? $linkY : {}}]
        set spans($net) [column $columns($net) $straps $reach]
    }

    # nulling resistor, Miller capacitor below it
    set resX [expr {$columns(out) + 4.0}]
    set resY [expr {$linkY - $resHalf - 1.3}]
    set resistor [resistor Rz sky130_fd_pr__res_xhigh_po_0p69 $resX $resY 0.69 $resLength 1]
    set segment [lindex [dict get $resistor segments] 0]
    lassign [dict get $segment top] xa ya xb yb
    stack m1 m2 $xa [expr {$linkY - 0.13}] $xb [expr {$linkY + 0.13}]
    path m2 0.4 [list $columns(o1) $linkY $resX $linkY]
    cut m2 m3 [expr {$columns(o1) - 0.14}] [expr {$linkY - 0.14}] \
        [expr {$columns(o1) + 0.14}] [expr {$linkY + 0.14}]

    lassign [dict get $resistor outline] xa resBottom xb yb
    lassign [dict get $segment bottom] xa ya xb yb
    set stackY [expr {$ya + 0.4}]
    set capTop [expr {$resBottom - 1.0}]
    set capX [expr {$columns(out) + 2.0 + $capWidth / 2.0}]
    set capY [expr {$capTop - $capLength / 2.0}]
    set cap [mim Ccc $capX $capY $capWidth $capLength]

    # Rz to the top plate through a via stack
    stack_at m1 m4 $resX $stackY 0.3
    rect m3 [expr {$resX - 0.3}] [expr {$stackY - 0.3}] [expr {$resX + 0.3}] [expr {$stackY + 0.3}]
    path m4 0.6 [list $resX $stackY $resX [expr {$capTop - 1.5}]]

    # Out reaches the bottom plate through the generator's metal4 strip,
    # since metal3 joining the plate from the side breaks capm.11.
    lassign [dict get $cap strip] sa sb sc sd
    set barY [expr {$capY - $capLength / 2.0 - 1.5}]
    lassign $spans(out) y0 y1
    path m3 0.6 [list $columns(out) [expr {min($y0, $barY - 0.3)}] $columns(out) $y1]
    cut m3 m4 [expr {$columns(out) - 0.16}] [expr {$barY - 0.16}] \
        [expr {$columns(out) + 0.16}] [expr {$barY + 0.16}]
    path m4 0.6 [list $columns(out) $barY [expr {($sa + $sc) / 2.0}] $barY]
    rect m4 $sa [expr {$barY - 0.3}] $sc [expr {$sb + 1.0}]

    # resistor ring to vss
    set right [expr {$sc + 1.5}]
    set tie [ring_tie $resistor right]
    lassign $tie xa ya xb yb
    rect m1 $xa [expr {$nBottom - 0.2}] $xb $yb

    # rails and pins
    set left [expr {$ringLeft - 1.5}]
    rail $left $right [expr {$nBottom - $railHeight + 0.2}] [expr {$nBottom + 0.2}]
    rail $left $right [expr {$pTop - 0.2}] [expr {$pTop + $railHeight - 0.2}]

    foreach net {inp inn} index {1 2} {
        set strap [lindex [dict get $pairStraps $net] 0]
        strapTo $strap $left
        set y [lindex $strap 0]
        pin $net $index m2 $left [expr {$y - 0.2}] [expr {$left + 0.4}] [expr {$y + 0.2}]
    }
    set y0 [expr {min([lindex $spans(out) 0], $barY - 0.3)}]
    pin out 3 m3 [expr {$columns(out) - 0.3}] $y0 [expr {$columns(out) + 0.3}] [expr {$y0 + 0.6}]
    set y0 [lindex $spans(ibias) 0]
    pin ibias 4 m3 [expr {$columns(ibias) - 0.3}] $y0 [expr {$columns(ibias) + 0.3}] [expr {$y0 + 0.6}]
    pin vdd 5 m2 $left [expr {$pTop - 0.2}] [expr {$left + 1.0}] [expr {$pTop + $railHeight - 0.2}] power
    pin vss 6 m2 $left [expr {$nBottom - $railHeight + 0.2}] [expr {$left + 1.0}] [expr {$nBottom + 0.2}] ground

    write_gds amp
}

::pecshaper::layout::run amp {::pecshaper::amp::build}
quit -noprompt
