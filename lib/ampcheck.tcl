# ---------------------------------------------------------------------------
# ampcheck.tcl   loop gain check of the A2 amplifier
# ---------------------------------------------------------------------------

namespace eval ::pecshaper::ampcheck {
    variable limits {unity 0.15 margin 45.0 gain 60.0}
}

# Judges the figures of one amp_loop run against the sizing's unity-gain
# frequency and the amplifier's own margin and gain floors.
proc ::pecshaper::ampcheck::judge {figures tool} {
    variable limits
    set comparison [::pecshaper::csacheck::compare [dict get $figures unity_hz] $tool [dict get $limits unity]]
    set reasons [list]
    if {[dict get $comparison verdict] ne "pass"} {
        lappend reasons [format "unity gain at %.4g Hz is %+.1f %% from the tool's %.4g Hz (limit %g %%)" \
            [dict get $figures unity_hz] [expr {100.0 * [dict get $comparison deviation]}] $tool \
            [expr {100.0 * [dict get $limits unity]}]]
    }
    if {[dict get $figures margin] < [dict get $limits margin]} {
        lappend reasons [format "phase margin %.1f degrees is below %g" [dict get $figures margin] [dict get $limits margin]]
    }
    if {[dict get $figures dc_gain_db] < [dict get $limits gain]} {
        lappend reasons [format "gain %.1f dB is below %g dB" [dict get $figures dc_gain_db] [dict get $limits gain]]
    }
    set figures [dict merge $figures [dict create tool_unity_hz $tool \
        unity_deviation [dict get $comparison deviation]]]
    if {[llength $reasons] == 0} {
        return [dict create verdict pass reason "" figures $figures]
    }
    return [dict create verdict fail reason [join $reasons "; "] figures $figures]
}

proc ::pecshaper::ampcheck::run {options} {
    set options [dict merge [dict create \
        -params  [file join $::pecshaper::root sizing default.params] \
        -netlist [file join $::pecshaper::root build netlist amp.spice] \
        -kit     "" \
        -corner  tt \
        -run     [file join $::pecshaper::root build ampcheck]] $options]
    set models [::pecshaper::kit::models [dict get $options -kit]]
    set netlist [file normalize [dict get $options -netlist]]
    if {![file readable $netlist]} {
        error "netlist not readable: $netlist"
    }
    set bench [file join $::pecshaper::root bench amp_loop.sp]
    set values [::pecshaper::params::read [dict get $options -params]]
    set parameters [list vdd 3.3 \
        ibias [::pecshaper::params::get $values amp.ibias] \
        cload [::pecshaper::params::get $values amp.cload]]
    set output [::pecshaper::kit::bench [file normalize [dict get $options -run]] \
        "amp check, written by pecshaper check-amp" $parameters \
        $models [dict get $options -corner] 27 [list $netlist $bench]]
    set figures [::pecshaper::csacheck::readFigures $output {unity_hz margin dc_gain_db}]
    return [judge $figures [::pecshaper::params::get $values amp.unity]]
}

proc ::pecshaper::ampcheck::main {arguments} {
    set options [dict create]
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments option]
        if {$option ni {-params -netlist -kit -corner -run}} {
            error "unknown option '$option'"
        }
        if {[llength $arguments] == 0} {
            error "option $option needs a value"
        }
        set arguments [lassign $arguments value]
        dict set options $option $value
    }
    set result [run $options]
    dict for {name value} [dict get $result figures] {
        puts [format "%-15s = %.4g" $name $value]
    }
    ::pecshaper::csacheck::conclude "amp check" $result
}
