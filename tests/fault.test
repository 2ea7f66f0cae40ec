# ---------------------------------------------------------------------------
# fault.test   planted faults seen by the chain bench
# ---------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] setup.tcl]

set faults [file join $::testRoot tests faults]

# A copy of the tool with the patch applied, in its own folder
proc plant {name} {
    set folder [file join [temporaryDirectory] fault-$name]
    file delete -force $folder
    file mkdir $folder
    foreach part {pecshaper lib xschem sizing bench} {
        file copy [file join $::testRoot $part] $folder
    }
    exec patch -d $folder -p1 -i [file join $::faults $name.patch]
    return $folder
}

# The 1 pC peak of each corner as {corner peak}. The three corners run at
# once, one ngspice each. A run that fails after printing its figures
# (a second lobe above the threshold) still gives its peak.
proc peaks {folder netlists corners} {
    set runs [dict create]
    foreach corner $corners {
        dict set runs $corner [open [list | [info nameofexecutable] [file join $folder pecshaper] \
            chain-bench -corner $corner -netlist $netlists -run [file join $folder run $corner] 2>@1] r]
    }
    set result [list]
    dict for {corner channel} $runs {
        set output [read $channel]
        catch {close $channel}
        if {![regexp -line {^peaking_ns\s+=\s+(\S+)$} $output -> peak]} {
            error "chain-bench at $corner printed no peak: [lindex [split [string trim $output] \n] end]"
        }
        lappend result $corner $peak
    }
    return $result
}

# ---------------------------------------------------------------------------
# C1 of the Sallen-Key doubled
# ---------------------------------------------------------------------------

test fault-1 {doubled C1 puts the 1 pC peak after 28 ns at tt, ss and ff} -setup {
    set folder [plant c1_doubled]
} -body {
    set sized [file join $folder sized]
    exec [info nameofexecutable] [file join $folder pecshaper] size -peaking 25n -charge 1p -out $sized
    lmap {corner peak} [peaks $folder [file join $sized netlist] {tt ss ff}] {
        list $corner [expr {$peak > 28.0}]
    }
} -cleanup {
    file delete -force $folder
} -result {{tt 1} {ss 1} {ff 1}}

cleanupTests
