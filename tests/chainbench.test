# ---------------------------------------------------------------------------
# chainbench.test   chain bench reader and command entry
# ---------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] setup.tcl]

set cases [file join $::testRoot tests cases]

proc readText {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc caseFigures {name} {
    ::pecshaper::chainbench::readFigures [readText [file join $::cases chainbench-$name.out]]
}

# The command in its own tclsh with the given PATH, as {exit output}, on
# netlists that only an ngspice stub can take. Tcl caches the ngspice
# lookup, so PATH is changed only for the child.
proc runWithPath {path folder {extra {}}} {
    set saved $::env(PATH)
    set ::env(PATH) $path
    set status [catch {exec [info nameofexecutable] [file join $::testRoot pecshaper] \
        chain-bench -netlist [file join $::cases chainbench-sized netlist] -run $folder {*}$extra 2>@1} output options]
    set ::env(PATH) $saved
    set exit 0
    if {$status && [lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} {
        set exit [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output "" output
    }
    return [list $exit $output]
}

# ---------------------------------------------------------------------------
# Reading ngspice output
# ---------------------------------------------------------------------------

test chainbench-1 {every figure is read from a tt run} -body {
    set figures [caseFigures ngspice]
    list [dict size $figures] [dict get $figures peaking_ns] [dict get $figures tot_ns_100] \
         [dict get $figures tot_error_amplitude] [dict get $figures extra_crossings]
} -result {33 2.5307473446e+01 7.8450359267e+01 7.0000000000e-01 0.0000000000e+00}

test chainbench-2 {missing figure fails} -body {
    caseFigures missing
} -returnCodes error -result {ngspice printed no figure tot_ns_050}

test chainbench-3 {garbled figure line fails} -body {
    caseFigures garbled
} -returnCodes error -result {figure peaking_ns is not a number: '2.5307473446e+01 ns'}

test chainbench-4 {figure printed twice fails} -body {
    caseFigures twice
} -returnCodes error -result {ngspice printed figure full_scale_v more than once}

test chainbench-5 {empty value fails} -body {
    ::pecshaper::chainbench::readFigures [string map {"rest_v = 1.3975376033e+00" "rest_v ="} \
        [readText [file join $cases chainbench-ngspice.out]]]
} -returnCodes error -result {figure rest_v is not a number: ''}

# ---------------------------------------------------------------------------
# Judging the figures
# ---------------------------------------------------------------------------

test chainbench-6 {figures of the tt run stand} -body {
    dict size [::pecshaper::chainbench::checkFigures [caseFigures ngspice]]
} -result 33

test chainbench-7 {trim that missed fails} -body {
    set figures [caseFigures ngspice]
    dict set figures trim_rc 1.3013715401
    ::pecshaper::chainbench::checkFigures $figures
} -returnCodes error -result {trim missed: R C of the test pair is 1.301372 of its tt value}

test chainbench-8 {second lobe above the threshold fails} -body {
    set figures [caseFigures ngspice]
    dict set figures extra_crossings 2.0
    ::pecshaper::chainbench::checkFigures $figures
} -returnCodes error -result {pulses cross the threshold 2 times more than twice}

test chainbench-9 {pulse against its sense fails} -body {
    set figures [caseFigures ngspice]
    dict set figures reverse_ratio 0.8
    ::pecshaper::chainbench::checkFigures $figures
} -returnCodes error -result {pulse runs against its sense: its reverse lobe is 0.8 of its peak}

test chainbench-10 {an output resting beyond 20 mV of vref fails, on either side} -body {
    set figures [caseFigures ngspice]
    set result [list]
    foreach offset {19.99 -19.99 20.01 -20.01} {
        lappend result [catch {::pecshaper::chainbench::checkFigures [dict replace $figures rest_offset_mv $offset]} message]
    }
    lappend result $message
} -result {0 0 1 1 {output rests -20 mV from vref, beyond 20 mV: a false operating point}}

test chainbench-22 {an output drifting beyond 0.1 % of full scale without charge fails} -body {
    set figures [caseFigures ngspice]
    set limit [expr {1e-3 * [dict get $figures full_scale_v] * 1e6}]
    set result [list]
    foreach share {0.999 1.001} {
        lappend result [catch {::pecshaper::chainbench::checkFigures \
            [dict replace $figures quiet_drift_uv [expr {$share * $limit}]]} message]
    }
    lappend result $message
} -result {0 1 {output drifts 91.81 uV without charge, beyond 91.7 uV (0.1 % of full scale)}}

test chainbench-23 {the limit of the drift follows full scale} -body {
    set figures [dict replace [caseFigures ngspice] quiet_drift_uv 150.0]
    list [catch {::pecshaper::chainbench::checkFigures [dict replace $figures full_scale_v 0.16]}] \
         [catch {::pecshaper::chainbench::checkFigures [dict replace $figures full_scale_v 0.14]}]
} -result {0 1}

test chainbench-24 {missing drift of the run without charge fails} -body {
    ::pecshaper::chainbench::readFigures [regsub -line {^quiet_drift_uv = .*$} \
        [readText [file join $cases chainbench-ngspice.out]] ""]
} -returnCodes error -result {ngspice printed no figure quiet_drift_uv}

test chainbench-11 {a vector missing from an expression fails} -body {
    ::pecshaper::chainbench::checkLog "No. of Data Rows : 8021\nWarning from checkvalid: vector {tran1}.reverse is not available or has zero length.\n"
} -returnCodes error -result {ngspice computed without a vector: Warning from checkvalid: vector {tran1}.reverse is not available or has zero length.}

test chainbench-12 {gmin stepping made good by the next stepping stands} -body {
    catch {::pecshaper::chainbench::checkLog [join {
        "Note: Starting dynamic gmin stepping" "Warning: Dynamic gmin stepping failed"
        "Note: Starting true gmin stepping" "Note: True gmin stepping completed"} "\n"]}
} -result 0

test chainbench-13 {operating point from the transient fallback fails} -body {
    ::pecshaper::chainbench::checkLog [join {
        "Note: Starting source stepping" "Warning: source stepping failed"
        "Note: Transient op started" "Note: Transient op finished successfully"} "\n"]
} -returnCodes error -result {operating point found only by the transient fallback of ngspice}

test chainbench-14 {ngspice error line fails} -body {
    ::pecshaper::chainbench::checkLog "Error: measure  tot  (WHEN) : out of interval\n"
} -returnCodes error -result {ngspice reported an error: Error: measure  tot  (WHEN) : out of interval}

test chainbench-15 {bench bias that differs from the sizing fails} -body {
    set text ".param csa_ibias   = 14.55u\n.param amp_ibias   = 5u\n.param blh_current = 10n\n"
    append text ".param vcasn       = 1.427\n.param vcasp_drop  = 1.673\n.param vref        = 1.4\n"
    append text ".param rf_segment  = 4.95\n.param rf_count    = 4\n.param r1_segment  = 6.66\n.param r2_segment  = 2.85\n.param r_count     = 4\n"
    set values {csa.ibias 1.455e-05 amp.ibias 5e-06 shaper.iblh 1e-08 csa.vcasn 1.427 csa.vcasp_drop 1.673 shaper.vref 1.4
        csa.rf.l 4.95 csa.rf.segments 4 shaper.r1.l 6.66 shaper.r2.l 2.85 shaper.r.segments 4}
    list [catch {::pecshaper::chainbench::checkBias $text $values}] \
         [catch {::pecshaper::chainbench::checkBias $text [dict replace $values csa.ibias 1.038e-05]} message] $message \
         [catch {::pecshaper::chainbench::checkBias [string map {vref vreference} $text] $values} message] $message
} -result {0 1 {bench holds csa_ibias = 14.55u, the sizing csa.ibias = 1.038e-05} 1 {bench holds no parameter vref}}

test chainbench-16 {parameters are taken beside the netlist folder, or else from the sizing} -setup {
    set folder [file join [temporaryDirectory] chainbench-sized]
    file mkdir [file join $folder netlist]
    close [open [file join $folder default.params] w]
} -body {
    list [file tail [file dirname [::pecshaper::chainbench::paramsFile [file join $folder netlist]]]] \
         [file tail [file dirname [::pecshaper::chainbench::paramsFile [file join $::testRoot build netlist]]]]
} -cleanup {
    file delete -force $folder
} -result {chainbench-sized sizing}

# ---------------------------------------------------------------------------
# Command entry
# ---------------------------------------------------------------------------

test chainbench-17 {unknown option fails with a one-line error} -body {
    ::pecshaper::chainbench::main {-kit nokit}
} -returnCodes error -output "chain bench FAIL: unknown option '-kit', usage: pecshaper chain-bench ?-corner tt|ss|ff? ?-vdd V? ?-temp T? ?-reltol R? ?-netlist DIR? ?-run DIR?\n" \
  -result {unknown option '-kit', usage: pecshaper chain-bench ?-corner tt|ss|ff? ?-vdd V? ?-temp T? ?-reltol R? ?-netlist DIR? ?-run DIR?}

test chainbench-18 {bad corner, supply and temperature fail} -body {
    lmap arguments {{-corner sf} {-vdd 5} {-temp hot} {-corner}} {
        list [catch {::pecshaper::chainbench::main $arguments} message] $message
    }
} -output "chain bench FAIL: -corner must be tt, ss or ff: sf
chain bench FAIL: -vdd must be a number from 1 to 4 V: 5
chain bench FAIL: -temp must be a number from -55 to 150 C: hot
chain bench FAIL: option -corner needs a value
" -result {{1 {-corner must be tt, ss or ff: sf}} {1 {-vdd must be a number from 1 to 4 V: 5}} {1 {-temp must be a number from -55 to 150 C: hot}} {1 {option -corner needs a value}}}

test chainbench-25 {reltol outside 1e-9 to 1e-3 fails, and one inside passes to the netlist check} -body {
    lmap value {1e-3 1.01e-3 1e-9 0.99e-9 tight} {
        catch {::pecshaper::chainbench::main [list -reltol $value -netlist [file join $cases chainbench-none]]} message
        set message
    }
} -match glob -output * -result {{netlist not readable:*} {-reltol must be a number from 1e-9 to 1e-3: 1.01e-3} {netlist not readable:*} {-reltol must be a number from 1e-9 to 1e-3: 0.99e-9} {-reltol must be a number from 1e-9 to 1e-3: tight}}

test chainbench-26 {the bench's own reltol is read, and a bench without one fails} -body {
    set text [readText $::pecshaper::chainbench::bench]
    list [::pecshaper::chainbench::benchReltol $text] \
         [catch {::pecshaper::chainbench::benchReltol [regsub -all -line {^\.options.*$} $text ""]} message] $message
} -result {1e-5 1 {bench holds no reltol}}

test chainbench-27 {a given reltol follows the bench in the wrapper deck, and none is written without it} -body {
    set folder [file join [temporaryDirectory] chainbench-reltol]
    set result [list]
    foreach extra {{-reltol 1e-7} {}} {
        runWithPath [file join $cases analyticcheck-stub] $folder $extra
        set lines [split [string trim [readText [file join $folder chain.sp]]] \n]
        lappend result [lmap line [lrange $lines end-2 end] {
            if {[string match .include* $line]} {file tail [string trim [lindex $line 1] \"]} else {set line}
        }]
    }
    set result
} -cleanup {
    file delete -force [file join [temporaryDirectory] chainbench-reltol]
} -result {{chain.sp {.options reltol=1e-7} .end} {shaper.spice chain.sp .end}}

test chainbench-19 {missing netlist fails} -body {
    ::pecshaper::chainbench::main [list -netlist [file join $cases chainbench-none]]
} -returnCodes error -match glob -output {chain bench FAIL: netlist not readable:*} \
  -result {netlist not readable: *chainbench-none/csa.spice}

test chainbench-20 {ngspice stub that prints no figures fails} -body {
    runWithPath [file join $cases analyticcheck-stub] [file join [temporaryDirectory] chainbench-empty]
} -cleanup {
    file delete -force [file join [temporaryDirectory] chainbench-empty]
} -result {1 {chain bench FAIL: ngspice printed no figure trim_scale
pecshaper: ngspice printed no figure trim_scale}}

test chainbench-21 {ngspice stub with a garbled figure fails} -body {
    runWithPath [file join $cases chainbench-stub] [file join [temporaryDirectory] chainbench-garbled]
} -cleanup {
    file delete -force [file join [temporaryDirectory] chainbench-garbled]
} -result {1 {chain bench FAIL: figure peaking_ns is not a number: '2.5307473446e+01 ns'
pecshaper: figure peaking_ns is not a number: '2.5307473446e+01 ns'}}

cleanupTests
