#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# run.tcl   one supply check deck on the cell netlists
# ---------------------------------------------------------------------------

# The deck is run as signoff runs a bench, with the project's root on
# ngspice's source path so that its include of bench/chain_supply.inc
# resolves from the run folder.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root lib]
package require pecshaper

proc run {arguments} {
    global root
    set arguments [lassign $arguments deck]
    if {$deck eq "" || ![file readable $deck]} {
        error "deck not readable: '$deck'; usage: run.tcl DECK ?-corner tt|ss|ff? ?-vdd V? ?-temp T? ?-netlist DIR? ?-run DIR?"
    }
    set options [::pecshaper::size::options $arguments {-corner -vdd -temp -netlist -run}]
    set name tt
    if {[dict exists $options -corner]} {
        set name [dict get $options -corner]
    }
    set corner [::pecshaper::chainbench::corner $name]
    set vdd [dict get $corner vdd]
    set temp [dict get $corner temp]
    if {[dict exists $options -vdd]} {
        set vdd [dict get $options -vdd]
    }
    if {[dict exists $options -temp]} {
        set temp [dict get $options -temp]
    }
    set netlists [file join $root build extracted]
    if {[dict exists $options -netlist]} {
        set netlists [dict get $options -netlist]
    }
    set netlists [file normalize $netlists]
    set folder [file join $root build supply_checks [file rootname [file tail $deck]]_$name]
    if {[dict exists $options -run]} {
        set folder [dict get $options -run]
    }
    set folder [file normalize $folder]
    file mkdir $folder

    # models, start-up settings and wrapper
    set kit [::pecshaper::kit::name]
    set models [::pecshaper::chainbench::header $folder $kit $corner]
    set channel [open [file join $folder .spiceinit] w]
    puts $channel [join [list "set num_threads=1" "set ngbehavior=hsa" "set ng_nomodcheck" "set numdgt=10" \
        "setcs sourcepath = ( \$sourcepath '$root' )"] "\n"]
    close $channel
    set lines [list "* [file tail $deck] at $name, $vdd V, $temp C"]
    lappend lines ".include \"$models\"" ".temp $temp" ".param vdd = $vdd"
    foreach cell {csa shaper} {
        set path [file join $netlists $cell.spice]
        if {![file readable $path]} {
            error "netlist not readable: $path"
        }
        lappend lines ".include \"$path\""
    }
    lappend lines ".include \"[file normalize $deck]\""
    set wrapper [file join $folder run.sp]
    set channel [open $wrapper w]
    puts $channel [join $lines "\n"]
    close $channel

    lassign [::pecshaper::kit::batch $wrapper $folder] status output
    set channel [open [file join $folder ngspice.out] w]
    puts -nonewline $channel $output
    close $channel
    ::pecshaper::chainbench::checkLog $output
    if {$status} {
        error "ngspice exited with an error, see [file join $folder ngspice.out]"
    }

    set figures [regexp -all -line -inline {^\s*(\w+)\s*=\s*(\S+)\s*$} $output]
    if {[llength $figures] == 0} {
        error "ngspice printed no figure, see [file join $folder ngspice.out]"
    }
    puts "corner = $name"
    puts "vdd = $vdd"
    puts "temp = $temp"
    foreach {line figure value} $figures {
        puts "$figure = $value"
    }
}

if {[catch {run $argv} message]} {
    puts stderr "supply check: $message"
    exit 1
}
