# ---------------------------------------------------------------------------
# tot.test   threshold crossings and ToT extraction
# ---------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] setup.tcl]

# Triangle from 0 at 10 to 1 at 20 and back to 0 at 40, on a 1 s step
proc triangle {{height 1.0}} {
    set times [list]
    set values [list]
    for {set time 0} {$time <= 60} {incr time} {
        lappend times [expr {double($time)}]
        if {$time <= 10 || $time >= 40} {
            lappend values 0.0
        } elseif {$time <= 20} {
            lappend values [expr {$height * ($time - 10) / 10.0}]
        } else {
            lappend values [expr {$height * (40 - $time) / 20.0}]
        }
    }
    return [list $times $values]
}

proc near {expected actual {tolerance 1e-9}} {
    expr {abs($actual - $expected) <= $tolerance}
}

# ---------------------------------------------------------------------------
# Crossings
# ---------------------------------------------------------------------------

test tot-1 {triangle crossed at 0.25 gives both edges interpolated} -body {
    lassign [triangle] times values
    lassign [::pecshaper::tot::edges $times $values 0.25] rise fall
    list [near 12.5 $rise] [near 35.0 $fall] [near 22.5 [::pecshaper::tot::width $times $values 0.25]]
} -result {1 1 1}

test tot-2 {crossings between samples are interpolated, not snapped} -body {
    lassign [triangle] times values
    lassign [::pecshaper::tot::edges $times $values 0.33] rise fall
    list [near 13.3 $rise] [near 33.4 $fall]
} -result {1 1}

test tot-3 {peak just below the threshold fails, just above gives a short width} -body {
    lassign [triangle 0.0999] times below
    lassign [triangle 0.1001] times above
    list [catch {::pecshaper::tot::width $times $below 0.1} message] $message \
         [expr {[::pecshaper::tot::width $times $above 0.1] < 0.1}]
} -result {1 {pulse never reaches the threshold} 1}

test tot-4 {pulse that never returns below the threshold fails} -body {
    lassign [triangle] times values
    set values [lmap time $times value $values {expr {$time > 20 ? 0.5 : $value}}]
    ::pecshaper::tot::width $times $values 0.25
} -returnCodes error -result {pulse never returns below the threshold}

test tot-5 {pulse that starts above the threshold fails} -body {
    lassign [triangle] times values
    lset values 0 0.3
    ::pecshaper::tot::width $times $values 0.25
} -returnCodes error -result {pulse starts at or above the threshold}

test tot-6 {second lobe above the threshold fails} -body {
    lassign [triangle] times values
    lset values 50 0.3
    ::pecshaper::tot::width $times $values 0.25
} -returnCodes error -result {pulse crosses the threshold again at 50 s}

test tot-7 {second lobe just below the threshold is accepted} -body {
    lassign [triangle] times values
    lset values 50 0.2499
    near 22.5 [::pecshaper::tot::width $times $values 0.25]
} -result 1

test tot-8 {unequal lengths, too few samples and times that run back fail} -body {
    lassign [triangle] times values
    set backwards $times
    lset backwards 30 [lindex $times 29]
    list [catch {::pecshaper::tot::width $times [lrange $values 1 end] 0.25} first] $first \
         [catch {::pecshaper::tot::width {0 1} {0 1} 0.25} second] $second \
         [catch {::pecshaper::tot::width $backwards $values 0.25} third] $third
} -result {1 {pulse has 61 times but 60 values} 1 {pulse has only 2 samples} 1 {pulse times do not increase at 29 s}}

# ---------------------------------------------------------------------------
# Curves
# ---------------------------------------------------------------------------

test tot-9 {amplitude just below the threshold gives below, just above a width} -body {
    lassign [triangle] times values
    set curve [::pecshaper::tot::curve $times $values {0.0999 0.1001} 0.1]
    list [lindex $curve 1] [expr {[lindex $curve 3] < 0.1}]
} -result {below 1}

test tot-14 {level exactly on the peak sample gives below} -body {
    lassign [triangle] times values
    lindex [::pecshaper::tot::curve $times $values {0.5} 0.5] 1
} -result below

test tot-10 {amplitudes in both orders give the same width at each} -body {
    lassign [triangle] times values
    set rising [::pecshaper::tot::curve $times $values {0.2 0.5 1.0} 0.05]
    set falling [::pecshaper::tot::curve $times $values {1.0 0.5 0.2} 0.05]
    list [expr {[dict get $rising 0.2] == [dict get $falling 0.2]}] \
         [expr {[dict get $rising 1.0] == [dict get $falling 1.0]}] \
         [near 22.5 [dict get $rising 0.2]] [near 28.5 [dict get $falling 1.0]]
} -result {1 1 1 1}

test tot-11 {zero, negative or garbled amplitude fails} -body {
    lassign [triangle] times values
    lmap amplitude {0 -0.5 half} {
        catch {::pecshaper::tot::curve $times $values [list $amplitude] 0.05} message
        set message
    }
} -result {{amplitude must be a positive number: '0'} {amplitude must be a positive number: '-0.5'} {amplitude must be a positive number: 'half'}}

# ---------------------------------------------------------------------------
# Worst value
# ---------------------------------------------------------------------------

test tot-12 {worst is the largest magnitude, in both orders} -body {
    list [::pecshaper::tot::worst {0.1 0.2 0.5 -0.7 1.0 0.6}] \
         [::pecshaper::tot::worst {1.0 0.6 0.5 -0.7 0.1 0.2}] \
         [::pecshaper::tot::worst {0.1 -0.2 1.0 0.3}] \
         [::pecshaper::tot::worst {1.0 0.3 0.1 -0.2}]
} -result {{0.5 -0.7} {0.5 -0.7} {1.0 0.3} {1.0 0.3}}

test tot-13 {no values or a garbled value fails} -body {
    list [catch {::pecshaper::tot::worst {}} first] $first \
         [catch {::pecshaper::tot::worst {0.1}} second] $second \
         [catch {::pecshaper::tot::worst {0.1 0.2 0.5 1.2.3}} third] $third
} -result {1 {no values to pick the worst of} 1 {no values to pick the worst of} 1 {value at 0.5 is not a number: '1.2.3'}}

cleanupTests
