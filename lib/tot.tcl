# ---------------------------------------------------------------------------
# tot.tcl   threshold crossings and time over threshold of a pulse
# ---------------------------------------------------------------------------

namespace eval ::pecshaper::tot {}

# Time at which the straight line between two samples meets level
proc ::pecshaper::tot::interpolate {time0 value0 time1 value1 level} {
    if {$value1 == $value0} {
        return $time1
    }
    return [expr {$time0 + ($level - $value0) * ($time1 - $time0) / ($value1 - $value0)}]
}

# Rising and falling crossing of level by a positive pulse that starts
# below it. The pulse must come back below the level before the last
# sample and stay there, because a discriminator would fire again on a
# second lobe and the width would then be undecided.
proc ::pecshaper::tot::edges {times values level} {
    if {[llength $times] != [llength $values]} {
        error "pulse has [llength $times] times but [llength $values] values"
    }
    if {[llength $times] < 3} {
        error "pulse has only [llength $times] samples"
    }
    if {[lindex $values 0] >= $level} {
        error "pulse starts at or above the threshold"
    }
    set rise ""
    set fall ""
    set previousTime [lindex $times 0]
    set previousValue [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$time <= $previousTime} {
            error "pulse times do not increase at [format %.6g $time] s"
        }
        if {$rise eq ""} {
            if {$value >= $level} {
                set rise [interpolate $previousTime $previousValue $time $value $level]
            }
        } elseif {$fall eq ""} {
            if {$value < $level} {
                set fall [interpolate $previousTime $previousValue $time $value $level]
            }
        } elseif {$value >= $level} {
            error [format "pulse crosses the threshold again at %.6g s" $time]
        }
        set previousTime $time
        set previousValue $value
    }
    if {$rise eq ""} {
        error "pulse never reaches the threshold"
    }
    if {$fall eq ""} {
        error "pulse never returns below the threshold"
    }
    return [list $rise $fall]
}

proc ::pecshaper::tot::width {times values level} {
    lassign [edges $times $values $level] rise fall
    return [expr {$fall - $rise}]
}

# ToT at each amplitude of a pulse normalised to a peak of 1, for a
# threshold given as a fraction of full scale. An amplitude whose peak
# does not pass the threshold gives "below" in place of a width, also
# where a sample touches it exactly.
proc ::pecshaper::tot::curve {times values amplitudes threshold} {
    set result [list]
    set peak [tcl::mathfunc::max {*}$values]
    foreach amplitude $amplitudes {
        if {![string is double -strict $amplitude] || $amplitude <= 0} {
            error "amplitude must be a positive number: '$amplitude'"
        }
        set level [expr {double($threshold) / $amplitude}]
        if {$level >= $peak} {
            lappend result $amplitude below
        } else {
            lappend result $amplitude [width $times $values $level]
        }
    }
    return $result
}

# The entry of largest magnitude in a list of {key value} pairs, as
# {key value}; the first one wins a tie
proc ::pecshaper::tot::worst {pairs} {
    if {[llength $pairs] == 0 || [llength $pairs] % 2} {
        error "no values to pick the worst of"
    }
    set worstKey ""
    set worstValue ""
    foreach {key value} $pairs {
        if {![string is double -strict $value]} {
            error "value at $key is not a number: '$value'"
        }
        if {$worstKey eq "" || abs($value) > abs($worstValue)} {
            set worstKey $key
            set worstValue $value
        }
    }
    return [list $worstKey $worstValue]
}
