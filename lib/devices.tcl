# ---------------------------------------------------------------------------
# devices.tcl   gm/Id tables of the two thick-oxide transistors
# ---------------------------------------------------------------------------

namespace eval ::pecshaper::devices {
    namespace export build load at_density at_gm_id main

    variable models {
        nfet  sky130_fd_pr__nfet_g5v0d10v5
        pfet  sky130_fd_pr__pfet_g5v0d10v5
    }
    variable corner      tt
    variable temperature 27
    variable width       10
    variable fingers     1
    variable lengths     {0.5 1 2 4}
    variable vds         1.0
    variable vgsStart    0.30
    variable vgsStop     2.00
    variable vgsStep     0.01

    variable columns {l vgs id_w gm_id gds_id cgg_w cdd_w cjd_w}
    variable formats {%g %.3f %.5g %.5g %.5g %.5g %.5g %.5g}

    # Operating-point values read from each instance. The gate and drain
    # capacitances are completed with the overlap terms, which BSIM4
    # reports apart from its intrinsic cgg and cdd. The drain junction is
    # kept in a column of its own, at the one-finger diffusion geometry of
    # the kit's xschem symbols, so the sizing can scale it with the fingers.
    variable probes {id gm gds cgg cgso cgdo cdd capbd}

    variable cache [dict create]
}

# ---------------------------------------------------------------------------
# Table files
# ---------------------------------------------------------------------------

proc ::pecshaper::devices::model {type} {
    variable models
    if {![dict exists $models $type]} {
        error "unknown device type '$type' (expected nfet or pfet)"
    }
    return [dict get $models $type]
}

proc ::pecshaper::devices::file_name {type} {
    return [string map {sky130_fd_pr__ ""} [model $type]].table
}

proc ::pecshaper::devices::default_directory {} {
    return [file join $::pecshaper::root sizing]
}

# Rows are lists in the order of the columns variable. The text is
# returned, not written, so that build can write both tables at the end.
proc ::pecshaper::devices::format_table {header rows} {
    variable columns
    variable formats

    set cells [list $columns]
    foreach row $rows {
        set line [list]
        foreach value $row format $formats {
            lappend line [format $format $value]
        }
        lappend cells $line
    }

    set widths [lrepeat [llength $columns] 0]
    foreach line $cells {
        set index 0
        foreach cell $line {
            lset widths $index [expr {max([lindex $widths $index], [string length $cell])}]
            incr index
        }
    }

    set lines [list]
    foreach line [split $header "\n"] {
        lappend lines "# $line"
    }
    foreach line $cells {
        set text [list]
        foreach cell $line width $widths {
            lappend text [format "%*s" $width $cell]
        }
        lappend lines [join $text "  "]
    }
    return "[join $lines \n]\n"
}

proc ::pecshaper::devices::write {path header rows} {
    write_files [list $path [format_table $header $rows]]
}

# Every file goes to a temporary name first and is renamed only when
# all of them were written.
proc ::pecshaper::devices::write_files {contents} {
    set temporaries [list]
    set status [catch {
        dict for {path text} $contents {
            set temporary $path.part
            lappend temporaries $temporary
            set channel [open $temporary w]
            fconfigure $channel -translation lf
            puts -nonewline $channel $text
            close $channel
        }
    } message]
    if {$status} {
        foreach temporary $temporaries {
            file delete $temporary
        }
        error $message
    }
    dict for {path text} $contents {
        file rename -force $path.part $path
    }
}

# The result is a dict from length to a dict of column lists, each list
# in the order of rising vgs.
proc ::pecshaper::devices::load {type {directory ""}} {
    variable columns

    if {$directory eq ""} {
        set directory [default_directory]
    }
    set path [file join $directory [file_name $type]]
    set text [::pecshaper::params::text $path "device table not readable: $path"]
    set header ""
    set table [dict create]
    foreach {number line} [::pecshaper::params::lines $text] {
        if {[catch {llength $line}]} {
            error "$path:$number: unparsed line '$line'"
        }

        # column header
        if {$header eq ""} {
            set header $line
            foreach column $columns {
                if {$column ni $header} {
                    error "$path:$number: column $column missing"
                }
            }
            continue
        }

        # data row
        if {[llength $line] != [llength $header]} {
            error "$path:$number: expected [llength $header] values, got [llength $line]"
        }
        set row [dict create]
        foreach column $header value $line {
            if {![string is double -strict $value]} {
                error "$path:$number: $column is not a number: '$value'"
            }
            dict set row $column [expr {double($value)}]
        }
        dict lappend rows [dict get $row l] $row
    }
    if {![info exists rows]} {
        error "device table holds no rows: $path"
    }

    # columns per length
    dict for {length list} $rows {
        set values [dict create]
        foreach column $columns {
            set series [list]
            foreach row $list {
                lappend series [dict get $row $column]
            }
            dict set values $column $series
        }
        dict set table $length $values
    }

    # order checks
    dict for {length values} $table {
        set vgs  [dict get $values vgs]
        set idw  [dict get $values id_w]
        if {[llength $vgs] < 2} {
            error "$path: fewer than two rows at L=$length"
        }
        for {set index 1} {$index < [llength $vgs]} {incr index} {
            if {[lindex $vgs $index] <= [lindex $vgs $index-1]} {
                error "$path: vgs does not rise at L=$length near vgs=[lindex $vgs $index]"
            }
            if {[lindex $idw $index] <= [lindex $idw $index-1]} {
                error "$path: id_w does not rise at L=$length near vgs=[lindex $vgs $index]"
            }
        }
    }
    return $table
}

# Tables are kept after the first read, keyed by their path and time of
# change, so a rebuild in the same session is picked up.
proc ::pecshaper::devices::table {type directory} {
    variable cache
    if {$directory eq ""} {
        set directory [default_directory]
    }
    set path [file normalize [file join $directory [file_name $type]]]
    set stamp ""
    catch {set stamp [file mtime $path]}
    set key [list $path $stamp]
    if {![dict exists $cache $key]} {
        dict set cache $key [load $type $directory]
    }
    return [dict get $cache $key]
}

proc ::pecshaper::devices::at_length {type table length} {
    if {![string is double -strict $length]} {
        error "L=$length is not a number"
    }
    dict for {key values} $table {
        if {abs($key - $length) <= 1e-9 * max(1.0, abs($key))} {
            return $values
        }
    }
    error "L=$length um is not a table length of $type ([lsort -real [dict keys $table]])"
}

# ---------------------------------------------------------------------------
# Interpolation
# ---------------------------------------------------------------------------

proc ::pecshaper::devices::blend {values names index fraction} {
    set result [dict create]
    foreach name $names {
        set list [dict get $values $name]
        set low  [lindex $list $index]
        set high [lindex $list $index+1]
        dict set result $name [expr {$low + $fraction * ($high - $low)}]
    }
    return $result
}

proc ::pecshaper::devices::at_density {type length density {directory ""}} {
    set values [at_length $type [table $type $directory] $length]
    if {![string is double -strict $density]} {
        error "id_w=$density is not a number"
    }
    set idw [dict get $values id_w]
    set low [lindex $idw 0]
    set high [lindex $idw end]
    if {$density < $low || $density > $high} {
        error [format "id_w=%s A/um is outside the %s table at L=%s (%.5g to %.5g A/um)" \
            $density $type $length $low $high]
    }

    set last [expr {[llength $idw] - 2}]
    for {set index 0} {$index < $last} {incr index} {
        if {$density <= [lindex $idw $index+1]} break
    }
    set below [lindex $idw $index]
    set above [lindex $idw $index+1]
    set fraction [expr {($density - $below) / ($above - $below)}]
    return [blend $values {vgs gm_id gds_id cgg_w cdd_w cjd_w} $index $fraction]
}

# Above weak inversion gm/Id falls as vgs rises. The search covers only
# the falling run that ends at the highest vgs, because deep in weak
# inversion the kit models give gm/Id humps that would otherwise match
# first.
proc ::pecshaper::devices::at_gm_id {type length efficiency {directory ""}} {
    set values [at_length $type [table $type $directory] $length]
    if {![string is double -strict $efficiency]} {
        error "gm_id=$efficiency is not a number"
    }
    set ratios [dict get $values gm_id]

    set peak [expr {[llength $ratios] - 1}]
    while {$peak > 0 && [lindex $ratios $peak-1] >= [lindex $ratios $peak]} {
        incr peak -1
    }
    set largest [lindex $ratios $peak]
    set smallest [lindex $ratios end]
    if {$efficiency > $largest || $efficiency < $smallest} {
        error [format "gm_id=%s 1/V is outside the %s table at L=%s (%.5g to %.5g 1/V)" \
            $efficiency $type $length $smallest $largest]
    }

    set names {vgs id_w gds_id cgg_w cdd_w cjd_w}
    if {$peak == [llength $ratios] - 1} {
        return [blend $values $names [expr {$peak - 1}] 1.0]
    }
    for {set index $peak} {$index < [llength $ratios] - 1} {incr index} {
        set upper [lindex $ratios $index]
        set lower [lindex $ratios $index+1]
        if {$efficiency <= $upper && $efficiency >= $lower} break
    }
    if {$upper == $lower} {
        set fraction 0.0
    } else {
        set fraction [expr {($upper - $efficiency) / ($upper - $lower)}]
    }
    return [blend $values $names $index $fraction]
}

# ---------------------------------------------------------------------------
# Table build
# ---------------------------------------------------------------------------

proc ::pecshaper::devices::vector {model instance name} {
    return "@m.$instance.m$model\[$name\]"
}

# One deck per device type, one instance per length on a shared gate.
# The PMOS is swept with its source at ground and negative gate and
# drain voltages, so every magnitude matches the NMOS deck.
proc ::pecshaper::devices::deck {type models data} {
    variable corner
    variable temperature
    variable width
    variable fingers
    variable lengths
    variable vds
    variable vgsStart
    variable vgsStop
    variable vgsStep
    variable probes

    set model [model $type]
    set sign [expr {$type eq "pfet" ? -1 : 1}]

    set lines [list "* pecshaper devices sweep of $model" \
        ".lib $models $corner" \
        ".temp $temperature" \
        ".option tnom=$temperature" \
        "vg g 0 [expr {$sign * $vgsStart}]"]
    set vectors [list]
    set index 0
    foreach length $lengths {
        incr index
        set area [expr {$width * 0.29}]
        set perimeter [expr {2.0 * ($width + 0.29)}]
        lappend lines "xl$index d$index g 0 0 $model w=$width l=$length nf=$fingers ad=$area as=$area pd=$perimeter ps=$perimeter" \
            "vd$index d$index 0 [expr {$sign * $vds}]"
        foreach probe $probes {
            lappend vectors [vector $model xl$index $probe]
        }
    }
    lappend lines ".save [join $vectors]" \
        ".control" \
        "set num_threads=1" \
        "dc vg [expr {$sign * $vgsStart}] [expr {$sign * $vgsStop}] [expr {$sign * $vgsStep}]" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "wrdata $data [join $vectors]" \
        ".endc" \
        ".end"
    return "[join $lines \n]\n"
}

proc ::pecshaper::devices::parse_sweep {path} {
    variable lengths
    variable probes
    variable width

    set text [::pecshaper::params::text $path "ngspice wrote no sweep data: [file tail $path]"]

    set count [expr {1 + [llength $lengths] * [llength $probes]}]
    set rows [list]
    set number 0
    foreach line [split [string trim $text] "\n"] {
        incr number
        if {$number == 1} continue
        if {[catch {llength $line} size] || $size != $count} {
            error "[file tail $path]:$number: expected $count values"
        }
        foreach value $line {
            if {![string is double -strict $value]} {
                error "[file tail $path]:$number: not a number: '$value'"
            }
        }
        lappend rows $line
    }
    if {[llength $rows] == 0} {
        error "sweep data holds no rows: [file tail $path]"
    }

    # per-length rows
    set table [list]
    set offset 1
    foreach length $lengths {
        set previous 0.0
        foreach line $rows {
            set point [lrange $line $offset [expr {$offset + [llength $probes] - 1}]]
            lassign $point id gm gds cgg cgso cgdo cdd capbd
            set vgs [expr {abs([lindex $line 0])}]
            set id [expr {abs($id)}]
            if {$id <= $previous} {
                error [format "drain current does not rise at L=%s vgs=%.3f" $length $vgs]
            }
            set previous $id
            lappend table [list $length $vgs \
                [expr {$id / $width}] \
                [expr {$gm / $id}] \
                [expr {$gds / $id}] \
                [expr {($cgg + $cgso + $cgdo) / $width}] \
                [expr {($cdd + $cgdo) / $width}] \
                [expr {$capbd / $width}]]
        }
        incr offset [llength $probes]
    }
    return $table
}

proc ::pecshaper::devices::header {type kit} {
    variable corner
    variable temperature
    variable width
    variable fingers
    variable vds
    return [join [list \
        "generated by pecshaper devices: [model $type], kit $kit, corner $corner, $temperature C, W $width um, nf $fingers, |Vds| $vds V, Vsb 0 V" \
        "units: l um, vgs V (magnitude), id_w A/um, gm_id 1/V, gds_id 1/V, cgg_w F/um, cdd_w F/um, cjd_w F/um" \
        "cgg_w holds cgg + cgso + cgdo, cdd_w holds cdd + cgdo, cjd_w holds capbd at ad = 0.29 W, pd = 2 (W + 0.29)"] "\n"]
}

proc ::pecshaper::devices::build {args} {
    variable models

    set options [options $args {-kit -out -work}]
    set kit [::pecshaper::kit::name [dict get $options -kit]]
    set library [::pecshaper::kit::models $kit]

    set out [dict get $options -out]
    if {$out eq ""} {
        set out [default_directory]
    }
    set work [dict get $options -work]
    if {$work eq ""} {
        set work [file join $::pecshaper::root build devices]
    }
    file mkdir $work

    # sweeps
    set contents [dict create]
    dict for {type model} $models {
        set deck [file join $work $type.spice]
        set data $type.data
        file delete [file join $work $data]
        set channel [open $deck w]
        puts -nonewline $channel [deck $type $library $data]
        close $channel
        ::pecshaper::kit::ngspice $deck $work
        set rows [parse_sweep [file join $work $data]]
        dict set contents [file join $out [file_name $type]] \
            [format_table [header $type $kit] $rows]
    }

    file mkdir $out
    write_files $contents
    return [dict keys $contents]
}

# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

proc ::pecshaper::devices::options {arguments allowed} {
    set options [dict create]
    foreach name $allowed {
        dict set options $name ""
    }
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments name]
        if {$name ni $allowed} {
            error "unknown option '$name' (expected [join $allowed {, }])"
        }
        if {[llength $arguments] == 0} {
            error "option $name needs a value"
        }
        set arguments [lassign $arguments value]
        dict set options $name $value
    }
    return $options
}

proc ::pecshaper::devices::main {arguments} {
    set options [options $arguments {-kit -out}]
    set paths [build -kit [dict get $options -kit] -out [dict get $options -out]]
    foreach path $paths {
        puts "wrote $path"
    }
    return $paths
}
