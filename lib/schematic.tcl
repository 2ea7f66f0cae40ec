# ---------------------------------------------------------------------------
# schematic.tcl   writes sized values into xschem schematics
# ---------------------------------------------------------------------------

namespace eval ::pecshaper::schematic {

    # instance, parameter prefix, and attribute from parameter field
    variable map {
        csa {
            Min   {csa.in {W w L l nf nf}}
            Mcn   {csa.cn {W w L l nf nf}}
            Mcp   {csa.cp {W w L l nf nf}}
            Mld1  {csa.ld {W w L l nf nf}}
            Mld2  {csa.ld {W w L l nf nf}}
            Mmr   {csa.mr {W w L l nf nf}}
            Mos   {csa.os {W w L l nf nf}}
            Mor   {csa.or {W w L l nf nf}}
            Mpr   {csa.pr {W w L l nf nf}}
            Mps   {csa.op {W w L l nf nf}}
            Ccf   {csa.cf {W w L l}}
            Rf1   {csa.rf {L l}}
            Rf2   {csa.rf {L l}}
            Rf3   {csa.rf {L l}}
            Rf4   {csa.rf {L l}}
        }
        amp {
            Mip   {amp.pair {W w L l nf nf}}
            Mim   {amp.pair {W w L l nf nf}}
            Mpa   {amp.pm {W w L l nf nf}}
            Mpb   {amp.pm {W w L l nf nf}}
            Mpc   {amp.pm {W w L l nf nf}}
            Mpd   {amp.pm {W w L l nf nf}}
            Mna   {amp.nm {W w L l nf nf}}
            Mnb   {amp.nm {W w L l nf nf}}
            Mout  {amp.out {W w L l nf nf}}
            Mld   {amp.ld {W w L l nf nf}}
            Mbias {amp.bias {W w L l nf nf}}
            Mtail {amp.tail {W w L l nf nf}}
            Mbn   {amp.bias {W w L l nf nf}}
            Mbp   {amp.bp {W w L l nf nf}}
            Rb    {amp.rb {L l}}
            Ccb   {amp.cb {W w L l}}
            Rz    {amp.rz {L l}}
            Ccc   {amp.cc {W w L l}}
        }
        shaper {
            R1a   {shaper.r1 {L l}}
            R1b   {shaper.r1 {L l}}
            R1c   {shaper.r1 {L l}}
            R1d   {shaper.r1 {L l}}
            R2a   {shaper.r2 {L l}}
            R2b   {shaper.r2 {L l}}
            R2c   {shaper.r2 {L l}}
            R2d   {shaper.r2 {L l}}
            Cc1   {shaper.c1 {W w L l}}
            Cc2   {shaper.c2 {W w L l}}
            Mbp1  {shaper.bp {W w L l nf nf}}
            Mbp2  {shaper.bp {W w L l nf nf}}
            Mbl1  {shaper.bl {W w L l nf nf}}
            Mbl2  {shaper.bl {W w L l nf nf}}
            Mbt   {shaper.bt {W w L l nf nf}}
            Mbd   {shaper.bd {W w L l nf nf}}
            Ch1   {shaper.ch {W w L l}}
            Ch2   {shaper.ch {W w L l}}
            Ch3   {shaper.ch {W w L l}}
            Ch4   {shaper.ch {W w L l}}
        }
    }
}

proc ::pecshaper::schematic::cells {} {
    variable map
    return [dict keys $map]
}

# Returns the schematic text with every mapped attribute set from the
# parameters. Fails on an instance or attribute the schematic lacks, and
# on an instance of the schematic that the map does not know.
proc ::pecshaper::schematic::fill {cell text values} {
    variable map
    if {![dict exists $map $cell]} {
        error "no schematic map for cell $cell"
    }
    set instances [dict get $map $cell]
    set lines [split $text "\n"]
    set found [dict create]
    set output [list]
    set current ""

    foreach line $lines {
        if {[regexp {^C \{sky130_fd_pr/[^\}]+\} .* \{name=(\S+)$} $line -> name]} {
            if {![dict exists $instances $name]} {
                error "$cell.sch: instance $name has no sizing rule"
            }
            set current $name
            dict set found $name [dict create]
            lappend output $line
            continue
        }
        if {$current ne ""} {
            lassign [dict get $instances $current] prefix attributes
            if {[regexp {^([A-Za-z]+)=(.*?)(\}?)$} $line -> attribute old close]} {
                if {[dict exists $attributes $attribute]} {
                    set key $prefix.[dict get $attributes $attribute]
                    set line "$attribute=[::pecshaper::params::get $values $key]$close"
                    dict set found $current $attribute 1
                }
            }
            if {[string index $line end] eq "\}"} {
                set current ""
            }
        }
        lappend output $line
    }

    dict for {name rule} $instances {
        if {![dict exists $found $name]} {
            error "$cell.sch: instance $name missing"
        }
        foreach attribute [dict keys [lindex $rule 1]] {
            if {![dict exists $found $name $attribute]} {
                error "$cell.sch: instance $name has no attribute $attribute"
            }
        }
    }
    return [join $output "\n"]
}

# Symbols of the project's cells, copied beside schematics written elsewhere
proc ::pecshaper::schematic::symbols {directory} {
    set source [file join $::pecshaper::root xschem]
    if {[file normalize $directory] eq [file normalize $source]} {
        return
    }
    foreach symbol [glob -nocomplain -directory $source *.sym] {
        file copy -force $symbol [file join $directory [file tail $symbol]]
    }
}

proc ::pecshaper::schematic::read_text {path} {
    return [::pecshaper::params::text $path "schematic not readable: $path"]
}

proc ::pecshaper::schematic::write_text {path text} {
    set channel [open $path.part w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $path.part $path
}

# xschem netlist of one schematic, the cell as a subcircuit
proc ::pecshaper::schematic::netlist {schematic directory} {
    if {[auto_execok xschem] eq ""} {
        error "xschem not found on PATH"
    }
    set rcfile [::pecshaper::kit::path [::pecshaper::kit::name] libs.tech xschem xschemrc]
    file mkdir $directory
    if {[info exists ::env(HOME)]} {
        file mkdir [file join $::env(HOME) .xschem]
    }
    set cell [file rootname [file tail $schematic]]
    set target [file join $directory $cell.spice]
    file delete -force $target
    # The kit's xschemrc appends this folder to its library path, which is
    # where the project's own symbols (amp.sym) are found
    set ::env(XSCHEM_USER_LIBRARY_PATH) [file dirname [file normalize $schematic]]
    set status [catch {
        exec xschem -n -s -q -x --tcl {set undo_type memory; set top_is_subckt 1} \
            --rcfile $rcfile -o [file normalize $directory] [file normalize $schematic] 2>@1
    } output]
    if {$status || ![file exists $target]} {
        error "xschem wrote no netlist for $cell: [string trim $output]"
    }
    return $target
}
