# ---------------------------------------------------------------------------
# supplybench.test   supply benches on stand-in cells
# ---------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] setup.tcl]

set cases [file join $::testRoot tests cases]

# One bench deck at tt, 3.3 V and 27 C on the stand-in cells of a case
# file, as signoff would run it: the kit's models, the parameter vdd, and
# the project's root on ngspice's source path for the deck's include. The
# log is judged as the chain bench judges its own, so an error line, an
# aborted analysis or an operating point from the transient fallback fails.
proc benchRun {name bench standin {parameters {}}} {
    set folder [file join [temporaryDirectory] supplybench-$name]
    file delete -force $folder
    file mkdir $folder

    set channel [open [file join $folder .spiceinit] w]
    puts $channel [join [list "set num_threads=1" "set ngbehavior=hsa" "set ng_nomodcheck" "set numdgt=10" \
        "setcs sourcepath = ( \$sourcepath '$::testRoot' )"] "\n"]
    close $channel

    set lines [list "* supply bench $bench on stand-in cells"]
    foreach {parameter value} $parameters {
        lappend lines ".param $parameter = $value"
    }
    lappend lines ".lib \"[::pecshaper::kit::models]\" tt" ".temp 27" ".param vdd = 3.3"
    lappend lines ".include \"[file join $::cases supplybench-$standin.spice]\""
    lappend lines ".include \"[file join $::testRoot bench $bench.sp]\"" ".end"
    set deck [file join $folder run.sp]
    set channel [open $deck w]
    puts $channel [join $lines "\n"]
    close $channel

    lassign [::pecshaper::kit::batch $deck $folder] status output
    set channel [open [file join $folder ngspice.out] w]
    puts -nonewline $channel $output
    close $channel
    ::pecshaper::chainbench::checkLog $output
    if {$status} {
        error "ngspice exited with an error and no error line"
    }
    return $output
}

# Each figure printed once as "name = number"
proc benchFigures {text names} {
    set figures [dict create]
    foreach name $names {
        set found [regexp -all -line -inline "^\\s*$name\\s*=(.*)$" $text]
        if {[llength $found] != 2} {
            error "ngspice printed figure $name [expr {[llength $found] / 2}] times"
        }
        set value [string trim [lindex $found 1]]
        if {![string is double -strict $value] || [regexp -nocase {inf|nan} $value]} {
            error "figure $name is not a number: '$value'"
        }
        dict set figures $name $value
    }
    return $figures
}

proc within {value wanted tolerance} {
    expr {abs($value - $wanted) <= $tolerance}
}

set psrrNames {psrr_db psrr_10k_db psrr_100k_db psrr_10meg_db psrr_40meg_db}
set aggressorNames {full_scale_v deviation_mv disturbance_pct quiet_drift_mv}

# Divider of the stand-in, and the 1 pF load that sets its pole
set ra 999e3
set rb 999.0
set load 1e-12

# Rejection of the divider at frequency f, by hand
proc dividerDb {f} {
    set ratio [expr {$::rb / ($::ra + $::rb)}]
    set parallel [expr {$::ra * $::rb / ($::ra + $::rb)}]
    set pole [expr {2 * acos(-1) * $f * $parallel * $::load}]
    expr {-20 * log10($ratio) + 10 * log10(1 + $pole * $pole)}
}

# The square of the aggressor bench is 100 mV, and 1 pC on the 10 pF
# detector lifts the stand-in csa by 0.1 V.
proc squareRun {name parameters} {
    set defaults {charge_gain -1 early 0.1 late 0.1 switch_time 1u drift 0}
    benchFigures [benchRun $name chain_aggressor square [dict merge $defaults $parameters]] \
        $::aggressorNames
}

# ---------------------------------------------------------------------------
# Supply rejection
# ---------------------------------------------------------------------------

test supplybench-1 {a divider of 1/1001 gives its rejection at every frequency} -body {
    set figures [benchFigures [benchRun divider chain_psrr divider [list ra $ra rb $rb rest_offset 0]] $psrrNames]
    lmap {name f} {psrr_db 1e6 psrr_10k_db 1e4 psrr_100k_db 1e5 psrr_10meg_db 1e7 psrr_40meg_db 4e7} {
        within [dict get $figures $name] [dividerDb $f] 0.005
    }
} -result {1 1 1 1 1}

test supplybench-2 {the divider's rejection at 1 MHz and 40 MHz, by hand} -body {
    list [format %.3f [dividerDb 1e6]] [format %.3f [dividerDb 4e7]]
} -result {60.009 60.274}

test supplybench-3 {output resting 19.9 mV above vref stands} -body {
    set offset [expr {19.9e-3 - 1.35 * $rb / ($ra + $rb)}]
    set figures [benchFigures [benchRun rest-inside chain_psrr divider [list ra $ra rb $rb rest_offset $offset]] $psrrNames]
    within [dict get $figures psrr_db] [dividerDb 1e6] 0.005
} -result 1

# The divider's output sits (VDD - vref) rb / (ra + rb) above its return,
# 1.35 V x rb / (ra + rb) at 3.3 V and a vref of 1.95 V
test supplybench-4 {output resting 20.1 mV from vref fails, on either side} -body {
    lmap {side rest} {above 20.1e-3 below -20.1e-3} {
        set offset [expr {$rest - 1.35 * $rb / ($ra + $rb)}]
        catch {benchRun rest-$side chain_psrr divider [list ra $ra rb $rb rest_offset $offset]} message
        regsub {[-0-9.]+ mV} $message {N mV} message
        set message
    }
} -result {{ngspice reported an error: Error: output rests N mV from vref, a false operating point} {ngspice reported an error: Error: output rests N mV from vref, a false operating point}}

test supplybench-5 {an output with no ripple fails and prints no figure} -body {
    catch {benchRun still chain_psrr still} message
    set log [file join [temporaryDirectory] supplybench-still ngspice.out]
    list $message [regexp -line {^\s*psrr\w*\s*=} [::pecshaper::params::text $log "no log"]]
} -result {{ngspice reported an error: Error: no output ripple at 1meg} 0}

test supplybench-6 {an output that nothing drives fails} -body {
    benchRun open chain_psrr open
} -returnCodes error -result {operating point found only by the transient fallback of ngspice}

test supplybench-7 {a missing shaper fails} -body {
    benchRun nocell chain_psrr nocell
} -returnCodes error -match glob -result {ngspice reported an error: *shaper*}

test supplybench-8 {a figure missing from the log fails} -body {
    benchFigures "psrr_db = 36.2\npsrr_10k_db = 46.5\n" {psrr_db psrr_10k_db psrr_100k_db}
} -returnCodes error -result {ngspice printed figure psrr_100k_db 0 times}

test supplybench-9 {a figure printed twice, or as no number, fails} -body {
    list [catch {benchFigures "psrr_db = 36.2\npsrr_db = 36.2\n" psrr_db} message] $message \
         [catch {benchFigures "psrr_db = -inf\n" psrr_db} message] $message
} -result {1 {ngspice printed figure psrr_db 2 times} 1 {figure psrr_db is not a number: '-inf'}}

# ---------------------------------------------------------------------------
# Aggressor
# ---------------------------------------------------------------------------

test supplybench-10 {a coupling of 0.1 gives 10 mV, 0.1 V of full scale and 10 %} -body {
    set figures [squareRun square {}]
    list [within [dict get $figures full_scale_v] 0.1 1e-4] [within [dict get $figures deviation_mv] 10.0 0.01] \
         [within [dict get $figures disturbance_pct] 10.0 0.02] [within [dict get $figures quiet_drift_mv] 0 1e-3]
} -result {1 1 1 1}

test supplybench-11 {the larger deviation is taken when it comes last, against the sense} -body {
    set figures [squareRun late {early 0.08 late -0.1}]
    list [within [dict get $figures deviation_mv] 10.0 0.01] [within [dict get $figures disturbance_pct] 10.0 0.02]
} -result {1 1}

test supplybench-12 {the larger deviation is taken when it comes first, and a rising pulse is full scale} -body {
    set figures [squareRun early {charge_gain 1 early -0.1 late 0.08}]
    list [within [dict get $figures full_scale_v] 0.1 1e-4] [within [dict get $figures deviation_mv] 10.0 0.01] \
         [within [dict get $figures disturbance_pct] 10.0 0.02]
} -result {1 1 1}

test supplybench-13 {a drift of the channel itself is no disturbance} -body {
    set figures [squareRun drift [list drift [expr {30e-3 / 2.05e-6}]]]
    list [within [dict get $figures deviation_mv] 10.0 0.01] [within [dict get $figures full_scale_v] 0.1 1e-4] \
         [within [dict get $figures quiet_drift_mv] 30.0 0.01]
} -result {1 1 1}

test supplybench-14 {a 1 pC pulse of 0.99 mV is no full scale, and prints no figure} -body {
    catch {squareRun small {charge_gain -0.0099}} message
    set log [file join [temporaryDirectory] supplybench-small ngspice.out]
    regsub {only \S+ V} $message {only N V} message
    list $message [regexp -line {^\s*(disturbance_pct|deviation_mv|full_scale_v)\s*=} [::pecshaper::params::text $log "no log"]]
} -result {{ngspice reported an error: Error: the 1 pC pulse moves the output by only N V} 0}

test supplybench-15 {a 1 pC pulse of 1.01 mV is full scale} -body {
    set figures [squareRun enough {charge_gain -0.0101}]
    list [within [dict get $figures full_scale_v] 1.01e-3 1e-6] [within [dict get $figures disturbance_pct] [expr {1000 / 1.01}] 1.0]
} -result {1 1}

test supplybench-16 {a transient that stops short fails in the deck itself and prints no figure} -body {
    catch {benchRun stop chain_aggressor stop} message
    set text [::pecshaper::params::text [file join [temporaryDirectory] supplybench-stop ngspice.out] "no log"]
    list $message [regexp -line {^Error: a transient stopped before its end$} $text] \
         [regexp -line {^\s*(disturbance_pct|deviation_mv|full_scale_v)\s*=} $text]
} -result {{ngspice reported an error: tran simulation(s) aborted} 1 0}

foreach folder [glob -nocomplain -directory [temporaryDirectory] supplybench-*] {
    file delete -force $folder
}

cleanupTests
