# ---------------------------------------------------------------------------
# pecshaper.tcl   package loader of the sizing tool
# ---------------------------------------------------------------------------

package require Tcl 8.6
package provide pecshaper 0.1

namespace eval ::pecshaper {
    variable library [file dirname [file normalize [info script]]]
    variable root    [file dirname $library]
}

foreach part {params kit devices sizing schematic size csacheck ampcheck tot analytic analyticcheck fit amplitudecheck chain chainbench} {
    source [file join $::pecshaper::library $part.tcl]
}
unset part
