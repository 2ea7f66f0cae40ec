# ---------------------------------------------------------------------------
# amplitudecheck.tcl   amplitude per CSA step against ngspice s_xfer
# ---------------------------------------------------------------------------

namespace eval ::pecshaper::amplitudecheck {
    variable bench [file join $::pecshaper::root bench amplitude_xfer.sp]
    variable limit 0.005

    # parameters come back from ngspice rounded to 7 digits
    variable echoTolerance 1e-6
}

# ---------------------------------------------------------------------------
# Sections of the transfer function
# ---------------------------------------------------------------------------

# Real pole, f0 and Q of the pair, and the extra time constants, in units
# of alpha as the bench takes them
proc ::pecshaper::amplitudecheck::sections {peaking factors constants} {
    set alpha [::pecshaper::analytic::alpha $peaking]
    lassign [::pecshaper::fit::poles $peaking $factors] real complex
    lassign $complex re im
    set w0 [expr {hypot($re, $im)}]
    return [dict create \
        p0    [expr {-[lindex $real 0] * $alpha}] \
        w0    [expr {$w0 * $alpha}] \
        q     [expr {$w0 / (-2.0 * $re)}] \
        extra [lmap constant $constants {expr {$constant / $alpha}}]]
}

# The wrapper deck: parameters, one section for each extra pole from pair
# to out, and the bench
proc ::pecshaper::amplitudecheck::deck {peaking sections bench} {
    set lines [list "* amplitude check, written by pecshaper check-amplitude"]
    lappend lines [format ".param %-7s = %.10g" peaking $peaking]
    foreach name {p0 w0 q} {
        lappend lines [format ".param %-7s = %.10g" $name [dict get $sections $name]]
    }

    # extra poles
    set extra [dict get $sections extra]
    if {[llength $extra] == 0} {
        lappend lines "vextra pair out dc 0"
    }
    set node pair
    set index 0
    foreach constant $extra {
        incr index
        set next [expr {$index == [llength $extra] ? "out" : "extra$index"}]
        lappend lines "aextra$index $node $next extra$index" \
            [format ".model extra%d s_xfer(gain = 1 num_coeff = \[1\] den_coeff = \[%.10g 1\]" $index $constant] \
            "+ int_ic = \[0\] denormalized_freq = {1 / alpha})"
        set node $next
    }
    lappend lines ".include \"[file normalize $bench]\"" ".end"
    return [join $lines "\n"]
}

# ---------------------------------------------------------------------------
# Reading ngspice output and comparison
# ---------------------------------------------------------------------------

proc ::pecshaper::amplitudecheck::readOutput {text} {
    return [::pecshaper::csacheck::readFigures $text {peaking p0 w0 q peak_value}]
}

# The bench must have run with the peaking and sections it was given.
proc ::pecshaper::amplitudecheck::checkEcho {figures peaking sections} {
    variable echoTolerance
    set wanted [dict create peaking $peaking]
    foreach name {p0 w0 q} {
        dict set wanted $name [dict get $sections $name]
    }
    dict for {name value} $wanted {
        set echoed [dict get $figures $name]
        if {abs($echoed - $value) > $echoTolerance * abs($value)} {
            error "ngspice ran with $name $echoed, not the $value asked for"
        }
    }
}

# Relative difference of the ngspice peak from the closed form
proc ::pecshaper::amplitudecheck::compare {closed ngspice limit} {
    if {$closed <= 0} {
        error "closed-form amplitude is not positive: $closed"
    }
    set difference [expr {($ngspice - $closed) / $closed}]
    set reason ""
    if {abs($difference) > $limit} {
        set reason [format "ngspice amplitude %.5f differs from the closed form %.5f by %+.3f %% (limit %g %%)" \
            $ngspice $closed [expr {100.0 * $difference}] [expr {100.0 * $limit}]]
    }
    return [dict create difference $difference limit $limit \
        verdict [expr {$reason eq "" ? "pass" : "fail"}] reason $reason]
}

# ---------------------------------------------------------------------------
# Simulation
# ---------------------------------------------------------------------------

proc ::pecshaper::amplitudecheck::simulate {folder peaking sections} {
    variable bench
    if {![file readable $bench]} {
        error "bench not readable: $bench"
    }
    file mkdir $folder
    file delete [file join $folder ngspice.out]
    set path [file join $folder [file tail $folder].sp]
    set channel [open $path w]
    puts $channel [deck $peaking $sections $bench]
    close $channel

    set output [::pecshaper::kit::ngspice $path $folder]
    set channel [open [file join $folder ngspice.out] w]
    puts -nonewline $channel $output
    close $channel
    return $output
}

proc ::pecshaper::amplitudecheck::run {options} {
    variable limit
    set peaking [dict get $options -peaking]
    set factors [dict get $options -factors]
    set constants [dict get $options -extra]
    set closed [::pecshaper::fit::amplitude $peaking $factors $constants]

    set sections [sections $peaking $factors $constants]
    set output [simulate [file normalize [dict get $options -run]] $peaking $sections]
    set figures [readOutput $output]
    checkEcho $figures $peaking $sections
    set ngspice [dict get $figures peak_value]

    set number ::pecshaper::analytic::number
    set result [compare $closed $ngspice $limit]
    dict set result figures [list \
        peaking_ns                 [$number [expr {$peaking * 1e9}]] \
        extra_ns                   [expr {[llength $constants] == 0 ? "none" :
            [join [lmap constant $constants {$number [expr {$constant * 1e9}] 3}] ,]}] \
        factors                    [join [lmap factor $factors {$number $factor 6}] ,] \
        closed_amplitude_per_step  [$number $closed 6] \
        ngspice_amplitude_per_step [$number $ngspice 6] \
        difference_percent         [$number [expr {100.0 * [dict get $result difference]}] 4] \
        limit_percent              [$number [expr {100.0 * $limit}] 2]]
    return $result
}

# ---------------------------------------------------------------------------
# Command entry
# ---------------------------------------------------------------------------

proc ::pecshaper::amplitudecheck::options {arguments} {
    set given [::pecshaper::size::options $arguments {-peaking -extra -factors -run}]
    set peaking 25e-9
    if {[dict exists $given -peaking]} {
        set peaking [::pecshaper::size::peaking [dict get $given -peaking]]
    }
    set options [dict create -peaking $peaking -extra "" -factors {1.0 1.0 1.0} \
        -run [file join $::pecshaper::root build amplitudecheck]]
    if {[dict exists $given -extra]} {
        dict set options -extra [::pecshaper::fit::extra_list $peaking [dict get $given -extra]]
    }
    if {[dict exists $given -factors]} {
        set factors [::pecshaper::fit::factor_list [dict get $given -factors]]
        if {[catch {::pecshaper::fit::poles $peaking $factors} message]} {
            error "-factors: $message"
        }
        dict set options -factors $factors
    }
    if {[dict exists $given -run]} {
        dict set options -run [dict get $given -run]
    }
    return $options
}

proc ::pecshaper::amplitudecheck::main {arguments} {
    if {[catch {
        set result [run [options $arguments]]
        set figures [dict get $result figures]
        set width [tcl::mathfunc::max {*}[lmap {name value} $figures {string length $name}]]
        foreach {name value} $figures {
            puts [format "%-*s = %s" $width $name $value]
        }
    } message]} {
        set message [lindex [split $message "\n"] 0]
        puts "amplitude check FAIL: $message"
        return -code error $message
    }
    ::pecshaper::csacheck::conclude "amplitude check" $result
}
