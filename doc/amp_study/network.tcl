# ---------------------------------------------------------------------------
# network.tcl   point parameters and wiring allowance of the A2 study
# ---------------------------------------------------------------------------
# tclsh network.tcl ROOT VDD REST   prints the .param lines of one point
# tclsh network.tcl ROOT wiring F   copies an amp netlist from stdin with
#                                   F times the sizing's wiring allowance

lassign $argv root first rest
lappend auto_path [file join $root lib]
package require pecshaper

set values [::pecshaper::params::read [file join $root sizing default.params]]
set target $::pecshaper::sizing::target

# allowance on o1, z, out and the three mirror nodes
if {$first eq "wiring"} {
    set allowance [list \
        o1  [dict get $target amp_node_wiring] \
        z   [dict get $target amp_zero_wiring] \
        out [dict get $target amp_wiring] \
        da  [dict get $target amp_diode_wiring] \
        db  [dict get $target amp_diode_wiring] \
        nd  [dict get $target amp_diode_wiring]]
    set inside 0
    foreach line [split [read stdin] "\n"] {
        if {[regexp {^\.subckt\s+amp\s} $line]} {
            set inside 1
        }
        if {$inside && [regexp {^\.ends} $line]} {
            foreach {node value} $allowance {
                puts [format "cwire_%s %s vss %.4g" $node $node [expr {$rest * $value}]]
            }
            set inside 0
        }
        puts $line
    }
    exit
}

set network [::pecshaper::ampcheck::network $values]
puts "* point of the A2 study"
puts [format ".param vdd = %s rest = %s ibias = %s" $first $rest [::pecshaper::params::get $values amp.ibias]]
puts [format ".param r1 = %.6g r2 = %.6g c1 = %.6g c2 = %.6g load = %.6g" \
    [dict get $network r1] [dict get $network r2] [dict get $network c1] [dict get $network c2] [dict get $network load]]
puts [format ".param cload = %.6g f0 = %.6g" [::pecshaper::params::get $values amp.cload] [dict get $network f0]]
