# ---------------------------------------------------------------------------
# lib.tcl   shared Magic layout procedures for the channel cells
# ---------------------------------------------------------------------------

# Magic finds its commands by the name as typed, so a qualified call such
# as ::label fails without a message, and a procedure here named like a
# Magic command (contact, wire, snap, port) hides that command inside the
# namespace. The names below avoid both.
namespace eval ::pecshaper::layout {
    variable root   [file dirname [file dirname [file normalize [info script]]]]
    variable values {}

    # Generator rules for thick-oxide devices, as in the kit's sky130A.tcl
    variable rule
    array set rule {
        contact          0.17
        diff_surround    0.06
        gate_to_diff     0.145
        tap_space        0.38
        gate_space       0.38
        poly_pad         0.165
        nfet_gate_pad    0.275
        pfet_gate_pad    0.32
        well_surround    0.33
        res_end_contact  1.985
        res_end_half     0.175
        res_spacing      0.48
        res_ring_space   0.48
        res_delta        -0.08
        mim_surround     0.2
        mim_end_space    1.2
        mim_contact      0.32
    }

    # Contact layers and the growth of the metal below and above
    variable contacts
    array set contacts {
        li,m1 {mcon 0.17 0.08 0.06}
        m1,m2 {via1 0.26 0.03 0.03}
        m2,m3 {via2 0.28 0.045 0.045}
        m3,m4 {via3 0.32 0.03 0.03}
    }
    variable layers {li m1 m2 m3 m4}
}

# ---------------------------------------------------------------------------
# Parameters
# ---------------------------------------------------------------------------

proc ::pecshaper::layout::load_params {path} {
    variable root
    variable values
    source [file join $root lib params.tcl]
    set values [::pecshaper::params::read $path]
    return $values
}

proc ::pecshaper::layout::param {key} {
    variable values
    return [::pecshaper::params::get $values $key]
}

# Finger width, length and finger count of device PREFIX (csa.in)
proc ::pecshaper::layout::mos_size {prefix} {
    set width  [param $prefix.w]
    set length [param $prefix.l]
    set count  [param $prefix.nf]
    if {![string is integer -strict $count] || $count < 1} {
        error "parameter $prefix.nf must be a positive integer, got '$count'"
    }
    if {$width <= 0 || $length <= 0} {
        error "parameters $prefix.w and $prefix.l must be positive"
    }
    return [list [on_grid [expr {double($width) / $count}]] $length $count]
}

# ---------------------------------------------------------------------------
# Drawing primitives (coordinates in um)
# ---------------------------------------------------------------------------

proc ::pecshaper::layout::on_grid {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc ::pecshaper::layout::um {value} {
    return [format %.3fum [on_grid $value]]
}

proc ::pecshaper::layout::box_to {x0 y0 x1 y1} {
    box values [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] \
        [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
}

proc ::pecshaper::layout::rect {layer x0 y0 x1 y1} {
    box_to $x0 $y0 $x1 $y1
    paint $layer
}

# Contact area between two neighbouring layers, grown to the minimum
# cut size, with both metals grown to their enclosure rules.
proc ::pecshaper::layout::cut {lower upper x0 y0 x1 y1} {
    variable contacts
    lassign $contacts($lower,$upper) type size grow_lower grow_upper
    set xa [expr {min($x0, $x1)}]; set xb [expr {max($x0, $x1)}]
    set ya [expr {min($y0, $y1)}]; set yb [expr {max($y0, $y1)}]
    if {$xb - $xa < $size} {
        set middle [expr {($xa + $xb) / 2.0}]
        set xa [expr {$middle - $size / 2.0}]; set xb [expr {$middle + $size / 2.0}]
    }
    if {$yb - $ya < $size} {
        set middle [expr {($ya + $yb) / 2.0}]
        set ya [expr {$middle - $size / 2.0}]; set yb [expr {$middle + $size / 2.0}]
    }
    rect $lower [expr {$xa - $grow_lower}] [expr {$ya - $grow_lower}] \
        [expr {$xb + $grow_lower}] [expr {$yb + $grow_lower}]
    rect $upper [expr {$xa - $grow_upper}] [expr {$ya - $grow_upper}] \
        [expr {$xb + $grow_upper}] [expr {$yb + $grow_upper}]
    rect $type $xa $ya $xb $yb
}

# Via stack from layer FROM to layer TO over the given area
proc ::pecshaper::layout::stack {from to x0 y0 x1 y1} {
    variable layers
    set first [lsearch $layers $from]
    set last  [lsearch $layers $to]
    if {$first < 0 || $last < 0} {
        error "unknown layer in via stack $from to $to"
    }
    if {$first > $last} {
        lassign [list $first $last] last first
    }
    for {set index $first} {$index < $last} {incr index} {
        cut [lindex $layers $index] [lindex $layers [expr {$index + 1}]] \
            $x0 $y0 $x1 $y1
    }
}

# Via stack centred on a point, with a square of SIZE
proc ::pecshaper::layout::stack_at {from to x y {size 0.5}} {
    set half [expr {$size / 2.0}]
    stack $from $to [expr {$x - $half}] [expr {$y - $half}] \
        [expr {$x + $half}] [expr {$y + $half}]
}

# Manhattan wire through a list of points {x y x y ...}
proc ::pecshaper::layout::path {layer width points} {
    set half [expr {$width / 2.0}]
    foreach {xa ya} [lrange $points 0 end-2] {xb yb} [lrange $points 2 end] {
        if {$xb eq ""} {
            break
        }
        if {abs($xa - $xb) > 1e-6 && abs($ya - $yb) > 1e-6} {
            error "wire segment ($xa $ya) to ($xb $yb) is not manhattan"
        }
        rect $layer [expr {min($xa, $xb) - $half}] [expr {min($ya, $yb) - $half}] \
            [expr {max($xa, $xb) + $half}] [expr {max($ya, $yb) + $half}]
    }
}

# Port label on a metal area, numbered in schematic order
proc ::pecshaper::layout::pin {name index layer x0 y0 x1 y1 {use signal}} {
    rect $layer $x0 $y0 $x1 $y1
    box_to $x0 $y0 $x1 $y1
    label $name c [string map {m metal} $layer]
    port make $index
    port use $use
    if {$use eq "signal"} {
        port class inout
    } else {
        port class bidirectional
    }
}

# Horizontal supply rail on metal1 and metal2, tied by via1 arrays
proc ::pecshaper::layout::rail {x0 x1 y0 y1} {
    rect m1 $x0 $y0 $x1 $y1
    rect m2 $x0 $y0 $x1 $y1
    set inset 0.1
    set pitch 4.0
    for {set x [expr {$x0 + $inset}]} {$x + 2.0 < $x1} {set x [expr {$x + $pitch}]} {
        cut m1 m2 $x [expr {$y0 + $inset}] [expr {$x + 2.0}] [expr {$y1 - $inset}]
    }
}

# ---------------------------------------------------------------------------
# Device generators
# ---------------------------------------------------------------------------

# Generate a kit cell and place its origin at (x, y). The generators
# draw wrongly when Magic's units are microns, so they run in internal
# units. Without a layout window the generator leaves its own cell as the
# edit cell, so the parent is loaded again.
proc ::pecshaper::layout::place {name generator x y settings} {
    set parent [cellname list self]
    set saved [units]
    units internal
    set cell [magic::gencell_makecell sky130::$generator {*}$settings]
    if {$cell eq "" || [lsearch [cellname list allcells] $cell] < 0} {
        error "generator $generator failed for $name"
    }
    load $parent
    box values 0 0 0 0
    set instance [getcell $cell child 0 0 parent [um $x] [um $y]]
    select clear
    select cell $instance
    identify $name
    select clear
    units {*}$saved
    return $cell
}

# Thick-oxide MOSFET with a guard ring, centred on (x, y). The result
# describes the generated geometry: source and drain columns (even
# columns are drains in the generator's own order), gate contact rows
# and the guard ring centre line.
proc ::pecshaper::layout::mos {name kind x y width length fingers} {
    variable rule
    switch -- $kind {
        n { set generator sky130_fd_pr__nfet_g5v0d10v5; set pad $rule(nfet_gate_pad); set well 0 }
        p { set generator sky130_fd_pr__pfet_g5v0d10v5; set pad $rule(pfet_gate_pad); set well $rule(well_surround) }
        default { error "unknown device kind '$kind' for $name" }
    }
    place $name $generator $x $y [list w $width l $length nf $fingers m 1 \
        guard 1 topc 1 botc 1 full_metal 1 viasrc 100 viadrn 100 viagate 100]

    set contact_half [expr {$rule(contact) / 2.0 + $rule(diff_surround)}]
    set device_width [expr {$length + 2.0 * ($rule(gate_to_diff) + $contact_half)}]
    set pitch [expr {$device_width - $rule(contact) - 2.0 * $rule(diff_surround)}]
    set core_x [expr {($fingers - 1) * $pitch + $device_width}]
    set core_y [expr {$width + 2.0 * ($pad + $rule(poly_pad))}]
    set ring_x [expr {($core_x + 2.0 * ($rule(tap_space) + $rule(diff_surround)) + $rule(contact)) / 2.0}]
    set ring_y [expr {($core_y + 2.0 * ($rule(gate_space) + $rule(diff_surround)) + $rule(contact)) / 2.0}]
    set edge [expr {$rule(contact) / 2.0 + $rule(diff_surround) + $well}]

    set columns {}
    for {set index 0} {$index <= $fingers} {incr index} {
        lappend columns [on_grid [expr {$x + ($index - $fingers / 2.0) * $pitch}]]
    }
    set gates {}
    for {set index 0} {$index < $fingers} {incr index} {
        lappend gates [on_grid [expr {$x + ($index + 0.5 - $fingers / 2.0) * $pitch}]]
    }
    return [dict create name $name kind $kind x $x y $y w $width l $length nf $fingers \
        pitch $pitch columns $columns gates $gates \
        diff [list [expr {$y - $width / 2.0}] [expr {$y + $width / 2.0}]] \
        gate_top [expr {$y + $width / 2.0 + $pad}] \
        gate_bottom [expr {$y - $width / 2.0 - $pad}] \
        ring [list [expr {$x - $ring_x}] [expr {$y - $ring_y}] [expr {$x + $ring_x}] [expr {$y + $ring_y}]] \
        outline [list [expr {$x - $ring_x - $edge}] [expr {$y - $ring_y - $edge}] \
                     [expr {$x + $ring_x + $edge}] [expr {$y + $ring_y + $edge}]]]
}

# Outline width and height that a MOSFET would take, without drawing it
proc ::pecshaper::layout::mos_extent {kind width length fingers} {
    variable rule
    set pad  [expr {$kind eq "p" ? $rule(pfet_gate_pad) : $rule(nfet_gate_pad)}]
    set well [expr {$kind eq "p" ? $rule(well_surround) : 0}]
    set device_width [expr {$length + 2.0 * ($rule(gate_to_diff) + $rule(contact) / 2.0 + $rule(diff_surround))}]
    set pitch [expr {$device_width - $rule(contact) - 2.0 * $rule(diff_surround)}]
    set core_x [expr {($fingers - 1) * $pitch + $device_width}]
    set core_y [expr {$width + 2.0 * ($pad + $rule(poly_pad))}]
    set ring [expr {2.0 * ($rule(tap_space) + $rule(diff_surround)) + $rule(contact)}]
    set edge [expr {$rule(contact) + 2.0 * $rule(diff_surround) + 2.0 * $well}]
    return [list [expr {$core_x + $ring + $edge}] [expr {$core_y + $ring + $edge}]]
}

# Source and drain columns of one parity (0 or 1)
proc ::pecshaper::layout::mos_columns {device parity} {
    set result {}
    set index 0
    foreach column [dict get $device columns] {
        if {$index % 2 == $parity} {
            lappend result $column
        }
        incr index
    }
    return $result
}

# Metal1 bar over one row of gate contacts, from x0 to x1 (default: the
# first to the last gate)
proc ::pecshaper::layout::mos_gate_bar {device side {x0 ""} {x1 ""}} {
    set gates [dict get $device gates]
    set half [expr {[dict get $device l] / 2.0 - 0.02}]
    if {$x0 eq ""} { set x0 [expr {[lindex $gates 0] - $half}] }
    if {$x1 eq ""} { set x1 [expr {[lindex $gates end] + $half}] }
    set y [dict get $device gate_$side]
    rect m1 $x0 [expr {$y - 0.115}] $x1 [expr {$y + 0.115}]
    return $y
}

# Join every column of one parity to the gate bar on SIDE through metal1
# (diode-connected devices)
proc ::pecshaper::layout::mos_diode {device parity side} {
    lassign [dict get $device diff] bottom top
    set y [dict get $device gate_$side]
    set from [expr {$side eq "top" ? $top - 0.5 : $bottom + 0.5}]
    foreach column [mos_columns $device $parity] {
        rect m1 [expr {$column - 0.115}] $from [expr {$column + 0.115}] $y
    }
}

# Via1 on every column of one parity between y0 and y1, and a metal2
# plate over them from the first to the last column of that parity
# (or from x0 to x1)
proc ::pecshaper::layout::mos_strap {device parity y0 y1 {x0 ""} {x1 ""}} {
    lassign [dict get $device diff] bottom top
    set ya [expr {max(min($y0, $y1) + 0.05, $bottom + 0.1)}]
    set yb [expr {min(max($y0, $y1) - 0.05, $top - 0.1)}]
    set columns [mos_columns $device $parity]
    foreach column $columns {
        cut m1 m2 [expr {$column - 0.13}] $ya [expr {$column + 0.13}] $yb
    }
    if {$x0 eq ""} { set x0 [expr {[lindex $columns 0] - 0.2}] }
    if {$x1 eq ""} { set x1 [expr {[lindex $columns end] + 0.2}] }
    rect m2 $x0 [expr {min($y0, $y1)}] $x1 [expr {max($y0, $y1)}]
}

# Tie one side of the guard ring to metal1 through an mcon row; returns
# the metal1 area
proc ::pecshaper::layout::ring_tie {item side {fraction 0.8}} {
    lassign [dict get $item ring] x0 y0 x1 y1
    switch -- $side {
        top - bottom {
            set y [expr {$side eq "top" ? $y1 : $y0}]
            set half [expr {($x1 - $x0) * $fraction / 2.0}]
            set middle [expr {($x0 + $x1) / 2.0}]
            set area [list [expr {$middle - $half}] [expr {$y - 0.085}] [expr {$middle + $half}] [expr {$y + 0.085}]]
        }
        left - right {
            set x [expr {$side eq "left" ? $x0 : $x1}]
            set half [expr {($y1 - $y0) * $fraction / 2.0}]
            set middle [expr {($y0 + $y1) / 2.0}]
            set area [list [expr {$x - 0.085}] [expr {$middle - $half}] [expr {$x + 0.085}] [expr {$middle + $half}]]
        }
        default { error "unknown ring side '$side'" }
    }
    # The ring's own local interconnect encloses the mcon row, so only
    # metal1 is grown; a grown li strip would crowd the gate contacts.
    lassign $area xa ya xb yb
    rect m1 [expr {$xa - 0.06}] [expr {$ya - 0.06}] [expr {$xb + 0.06}] [expr {$yb + 0.06}]
    rect mcon $xa $ya $xb $yb
    return [list [expr {$xa - 0.06}] [expr {$ya - 0.06}] [expr {$xb + 0.06}] [expr {$yb + 0.06}]]
}

# Row of series resistor segments (res_xhigh_po_0p69 and its kin) in one
# guard ring, centred on (x, y). Each segment has a metal1 head at its
# top and bottom end.
proc ::pecshaper::layout::resistor {name generator x y width length count} {
    variable rule
    place $name $generator $x $y [list w $width l $length nx $count m 1 guard 1 \
        full_metal 1 vias 1]
    set half [expr {($length + 2.0 * $rule(res_delta)) / 2.0}]
    set pitch [expr {$width + $rule(res_spacing)}]
    set core_x [expr {($count - 1) * $pitch + $width}]
    set core_y [expr {2.0 * ($half + $rule(res_end_contact) + $rule(res_end_half))}]
    set ring_x [expr {($core_x + 2.0 * $rule(res_ring_space) + $rule(contact)) / 2.0}]
    set ring_y [expr {($core_y + 2.0 * $rule(res_ring_space) + $rule(contact)) / 2.0}]
    set head_x [expr {$width / 2.0 - 0.05}]
    set segments {}
    for {set index 0} {$index < $count} {incr index} {
        set middle [on_grid [expr {$x + ($index - ($count - 1) / 2.0) * $pitch}]]
        lappend segments [dict create x $middle \
            top [list [expr {$middle - $head_x}] [expr {$y + $half + 0.025}] \
                      [expr {$middle + $head_x}] [expr {$y + $half + 2.13}]] \
            bottom [list [expr {$middle - $head_x}] [expr {$y - $half - 2.13}] \
                         [expr {$middle + $head_x}] [expr {$y - $half - 0.025}]]]
    }
    set edge [expr {$rule(contact) / 2.0}]
    return [dict create name $name x $x y $y segments $segments \
        ring [list [expr {$x - $ring_x}] [expr {$y - $ring_y}] [expr {$x + $ring_x}] [expr {$y + $ring_y}]] \
        outline [list [expr {$x - $ring_x - $edge}] [expr {$y - $ring_y - $edge}] \
                     [expr {$x + $ring_x + $edge}] [expr {$y + $ring_y + $edge}]]]
}

# Outline width and height of a resistor row
proc ::pecshaper::layout::resistor_extent {width length count} {
    variable rule
    set half [expr {($length + 2.0 * $rule(res_delta)) / 2.0}]
    set core_x [expr {($count - 1) * ($width + $rule(res_spacing)) + $width}]
    set core_y [expr {2.0 * ($half + $rule(res_end_contact) + $rule(res_end_half))}]
    set ring [expr {2.0 * $rule(res_ring_space) + 2.0 * $rule(contact)}]
    return [list [expr {$core_x + $ring}] [expr {$core_y + $ring}]]
}

# Which end (top or bottom) joins segment k to segment k+1 when the
# chain runs from the first segment to the last and the last segment's
# free end is at the bottom
proc ::pecshaper::layout::resistor_joint {count index} {
    return [expr {($count - 2 - $index) % 2 == 0 ? "top" : "bottom"}]
}

# MIM capacitor (cap_mim_m3_1), with the capacitor area centred on
# (x, y). The top plate is metal4 over the capacitor; the bottom plate
# is metal3, also brought up to a metal4 strip on the right.
proc ::pecshaper::layout::mim {name x y width length} {
    variable rule
    set shift [expr {($rule(mim_end_space) + $rule(mim_contact) / 2.0 + 0.1) / 2.0}]
    place $name sky130_fd_pr__cap_mim_m3_1 [expr {$x + $shift}] $y \
        [list w $width l $length nx 1 ny 1]
    set half_w [expr {$width / 2.0}]
    set half_l [expr {$length / 2.0}]
    set inset [expr {$rule(mim_surround) - 0.005}]
    set strip [expr {$x + $half_w + $rule(mim_surround) + $rule(mim_end_space)}]
    return [dict create name $name x $x y $y \
        cap [list [expr {$x - $half_w}] [expr {$y - $half_l}] [expr {$x + $half_w}] [expr {$y + $half_l}]] \
        top [list [expr {$x - $half_w + $inset}] [expr {$y - $half_l + $inset}] \
                  [expr {$x + $half_w - $inset}] [expr {$y + $half_l - $inset}]] \
        bottom [list [expr {$x - $half_w - $rule(mim_surround)}] [expr {$y - $half_l - $rule(mim_surround)}] \
                     [expr {$strip + $rule(mim_contact) / 2.0 + 0.1}] [expr {$y + $half_l + $rule(mim_surround)}]] \
        strip [list [expr {$strip - 0.24}] [expr {$y - $half_l + 0.1}] \
                    [expr {$strip + 0.24}] [expr {$y + $half_l - 0.1}]]]
}

# Outline width and height of a MIM capacitor with its bottom plate
# contact strip
proc ::pecshaper::layout::mim_extent {width length} {
    variable rule
    set strip [expr {$rule(mim_end_space) + $rule(mim_contact) / 2.0 + 0.1}]
    return [list [expr {$width + 2.0 * $rule(mim_surround) + $strip + $rule(mim_contact) / 2.0}] \
        [expr {$length + 2.0 * $rule(mim_surround)}]]
}

# ---------------------------------------------------------------------------
# Run and write
# ---------------------------------------------------------------------------

# Run a cell script body; any error ends Magic with exit status 1 and
# leaves no GDS behind, so that a stale one is never signed off
proc ::pecshaper::layout::run {cell body} {
    file delete -force [file join build gds $cell.gds]
    if {[catch {uplevel #0 $body} message options]} {
        puts stderr "layout $cell: $message"
        puts stderr [dict get $options -errorinfo]
        exit 1
    }
}

proc ::pecshaper::layout::write_gds {cell} {
    variable root
    set folder [file join build gds]
    file mkdir $folder
    load $cell
    select top cell
    gds write [file join $folder $cell.gds]
    if {![file exists [file join $folder $cell.gds]]} {
        error "GDS for $cell was not written"
    }
}
