# ---------------------------------------------------------------------------
# kit.tcl   process kit lookup and external programs
# ---------------------------------------------------------------------------

namespace eval ::pecshaper::kit {}

# The kit name comes from -kit or $PDK, the root from $PDK_ROOT. Only a
# kit that holds the sky130 ngspice models is accepted.
proc ::pecshaper::kit::name {{requested ""}} {
    if {$requested ne ""} {
        return $requested
    }
    if {[info exists ::env(PDK)] && $::env(PDK) ne ""} {
        return $::env(PDK)
    }
    return sky130A
}

proc ::pecshaper::kit::root {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    return $::env(PDK_ROOT)
}

proc ::pecshaper::kit::models {{requested ""}} {
    set kit [name $requested]
    set path [file join [root] $kit libs.tech combined sky130.lib.spice]
    if {![file readable $path]} {
        error "kit not installed: $kit (no sky130 models under [root]/$kit)"
    }
    return $path
}

proc ::pecshaper::kit::path {kit args} {
    set path [file join [root] $kit {*}$args]
    if {![file exists $path]} {
        error "kit file missing: $path"
    }
    return $path
}

# ngspice in batch mode on one thread, in the deck's folder, as its exit
# status and output
proc ::pecshaper::kit::batch {deck directory} {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice not found on PATH"
    }
    set saved [pwd]
    cd $directory
    # ngspice keeps a second OpenMP thread that spins while it waits, which
    # slows every run several times once the cores are shared
    set ::env(OMP_NUM_THREADS) 1
    set ::env(OMP_WAIT_POLICY) passive
    set status [catch {exec ngspice -b [file tail $deck] 2>@1} output]
    cd $saved
    return [list $status $output]
}

# ngspice in batch mode. Fails when ngspice is missing, exits non-zero, or
# reports an error in its output.
proc ::pecshaper::kit::ngspice {deck {directory ""}} {
    if {$directory eq ""} {
        set directory [file dirname $deck]
    }
    lassign [batch $deck $directory] status output
    if {$status} {
        error "ngspice failed on [file tail $deck]: [lindex [split $output \n] end]"
    }
    foreach line [split $output "\n"] {
        if {[regexp -nocase {^\s*error|simulation\(s\) aborted|failed$} $line]} {
            error "ngspice reported an error on [file tail $deck]: $line"
        }
    }
    return $output
}

# A bench run in its own folder: a wrapper deck that sets the parameters
# and includes the models, the netlist and the bench, so the committed
# bench carries no machine paths.
proc ::pecshaper::kit::bench {folder title parameters models corner temperature includes} {
    file mkdir $folder
    set lines [list "* $title"]
    foreach {parameter value} $parameters {
        lappend lines [format ".param %-10s = %s" $parameter $value]
    }
    lappend lines ".temp $temperature"
    lappend lines ".lib \"$models\" $corner"
    foreach include $includes {
        lappend lines ".include \"$include\""
    }
    lappend lines ".end"
    set deck [file join $folder [file tail $folder].sp]
    set channel [open $deck w]
    puts $channel [join $lines "\n"]
    close $channel

    set output [ngspice $deck $folder]
    set channel [open [file join $folder ngspice.out] w]
    puts -nonewline $channel $output
    close $channel
    return $output
}
