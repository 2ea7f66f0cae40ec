# ---------------------------------------------------------------------------
# ampcheck.tcl   loop gain check of the A2 amplifier
# ---------------------------------------------------------------------------

namespace eval ::pecshaper::ampcheck {
    variable limits {unity 0.15 margin 45.0 gain 60.0 loop 10.0}
    variable load   1e-12
}

# Judges the figures of one amp_loop run against the sizing's unity-gain
# frequency, the amplifier's own margin and gain floors, the floor of its
# loop gain at f0 in the shaper, and its supply current against A2's
# budget.
proc ::pecshaper::ampcheck::judge {figures tool} {
    variable limits
    set budget [dict get $::pecshaper::sizing::target amp_current]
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
    if {[dict get $figures loop_gain] < [dict get $limits loop]} {
        lappend reasons [format "loop gain %.2f at f0 in the shaper is below %g" [dict get $figures loop_gain] [dict get $limits loop]]
    }
    if {[dict get $figures supply_a] > $budget} {
        lappend reasons [format "supply current %.1f uA is above the budget of %.1f uA" \
            [expr {1e6 * [dict get $figures supply_a]}] [expr {1e6 * $budget}]]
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
    set values [::pecshaper::params::read [dict get $options -params]]
    set network [network $values]
    set ibias [::pecshaper::params::get $values amp.ibias]
    set run [file normalize [dict get $options -run]]
    set corner [dict get $options -corner]

    # open loop at the rest and return ratio in the shaper
    set parameters [concat [list vdd 3.3 ibias $ibias \
        cload [::pecshaper::params::get $values amp.cload]] $network]
    set output [::pecshaper::kit::bench [file join $run loop] \
        "amp check, loop run, written by pecshaper check-amp" $parameters \
        $models $corner 27 [list $netlist [file join $::pecshaper::root bench amp_loop.sp]]]
    set figures [::pecshaper::csacheck::readFigures $output {unity_hz margin dc_gain_db loop_gain}]

    # The input capacitance is reported beside the sizing's own figure,
    # which is taken off the C2 plate
    set parameters [list vdd 3.3 ibias $ibias vrest [dict get $network vrest] \
        cload [expr {[dict get $network c1] + [dict get $network load]}] f0 [dict get $network f0]]
    set output [::pecshaper::kit::bench [file join $run input] \
        "amp check, input run, written by pecshaper check-amp" $parameters \
        $models $corner 27 [list $netlist [file join $::pecshaper::root bench amp_input.sp]]]
    set figures [dict merge $figures [::pecshaper::csacheck::readFigures $output {input_cap supply_a}]]
    dict set figures tool_input_cap [dict get $::pecshaper::sizing::target amp_input_cap]
    return [judge $figures [::pecshaper::params::get $values amp.unity]]
}

# Drawn passives of the Sallen-Key around A2, each plate with the wiring
# that the sizing allows beside it. C2 leaves out A2's input, because A2's
# gate in the bench adds it.
proc ::pecshaper::ampcheck::network {values} {
    variable load
    set get [list ::pecshaper::params::get $values]
    set target $::pecshaper::sizing::target
    set segments [{*}$get shaper.r.segments]
    set r1 [expr {$segments * [::pecshaper::sizing::poly_value [{*}$get shaper.r1.l]]}]
    set r2 [expr {$segments * [::pecshaper::sizing::poly_value [{*}$get shaper.r2.l]]}]
    set c1 [expr {[::pecshaper::sizing::mim_value [{*}$get shaper.c1.w] [{*}$get shaper.c1.l]]
                  + [dict get $target shaper_c1_wiring]}]
    set c2 [expr {[::pecshaper::sizing::mim_value [{*}$get shaper.c2.w] [{*}$get shaper.c2.l]]
                  + [dict get $target shaper_c2_wiring]}]
    return [list vrest [{*}$get shaper.vref] r1 $r1 r2 $r2 c1 $c1 c2 $c2 load $load f0 [{*}$get shaper.f0]]
}

proc ::pecshaper::ampcheck::main {arguments} {
    set options [::pecshaper::size::options $arguments {-params -netlist -kit -corner -run}]
    set result [run $options]
    dict for {name value} [dict get $result figures] {
        puts [format "%-15s = %.4g" $name $value]
    }
    ::pecshaper::csacheck::conclude "amp check" $result
}
