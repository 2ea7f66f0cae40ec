# ---------------------------------------------------------------------------
# biaslaws.test   bias law figures and channel power
# ---------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] setup.tcl]
source [file join $::testRoot doc bias_laws.tcl]

set cases [file join $::testRoot tests cases]

proc readText {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

set runText [readText [file join $cases biaslaws-ngspice.out]]

# Round figures for the power, worked by hand in each case
proc roundFigures {} {
    dict create vt_ratio 1.1 cw_ratio 1.3 vt_min_vgs 0.85 cw_min_vgs 0.80 cap_ratio 1.1 \
        vt_core_ua 25.0 cw_core_ua 35.0
}

proc runScript {path args} {
    set saved $::env(PATH)
    set ::env(PATH) $path
    set status [catch {exec [info nameofexecutable] [file join $::testRoot doc bias_laws.tcl] {*}$args 2>@1} output]
    set ::env(PATH) $saved
    regsub {\nchild process exited abnormally$} $output "" output
    return [list $status $output]
}

# ---------------------------------------------------------------------------
# Reading ngspice output
# ---------------------------------------------------------------------------

test biaslaws-1 {every figure is read from the run at ss, 3.6 V, 85 C} -body {
    set figures [::biaslaws::readFigures $runText]
    list [dict size $figures] [dict get $figures vt_ratio] [dict get $figures cw_ratio] \
         [dict get $figures cw_fu_ratio] [dict get $figures cs_kick]
} -result {49 1.0916944911e+00 1.3584375736e+00 9.3809951238e-01 3.9558101836e-07}

test biaslaws-2 {missing figure fails} -body {
    ::biaslaws::readFigures [regsub -line {^cw_core_ua = .*$} $runText ""]
} -returnCodes error -result {ngspice printed no figure cw_core_ua}

test biaslaws-3 {garbled figure fails} -body {
    ::biaslaws::readFigures [string map {"vt_min_vgs = 8.2293446490e-01" "vt_min_vgs = 8.2293446490e-01 V"} $runText]
} -returnCodes error -result {figure vt_min_vgs is not a number: '8.2293446490e-01 V'}

test biaslaws-4 {figure printed twice fails} -body {
    ::biaslaws::readFigures "$runText\ncap_ratio = 1.0\n"
} -returnCodes error -result {ngspice printed figure cap_ratio more than once}

test biaslaws-5 {ngspice error and unavailable vector fail} -body {
    list [catch {::biaslaws::checkLog "Error: no such device or model name m.xcwm1\n"} message] $message \
         [catch {::biaslaws::checkLog "Warning from checkvalid: vector @m.xcwm1 is not available or has zero length.\n"} message] $message \
         [catch {::biaslaws::checkLog "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"}]
} -result {1 {ngspice reported an error: Error: no such device or model name m.xcwm1} 1 {ngspice computed without a vector: Warning from checkvalid: vector @m.xcwm1 is not available or has zero length.} 0}

# ---------------------------------------------------------------------------
# Judging a point
# ---------------------------------------------------------------------------

test biaslaws-6 {the run at ss, 3.6 V, 85 C stands} -body {
    dict size [::biaslaws::checkPoint ss_36_85 [::biaslaws::readFigures $runText]]
} -result 49

test biaslaws-7 {a core below 1 uA fails, one just above stands} -body {
    set figures [::biaslaws::readFigures $runText]
    list [catch {::biaslaws::checkPoint ss_36_85 [dict replace $figures cw_ua 1.01]}] \
         [catch {::biaslaws::checkPoint ss_36_85 [dict replace $figures cw_ua 0.99]} message] $message
} -result {0 1 {cw at ss_36_85: output 0.99 uA, the core is not at its working point}}

test biaslaws-8 {a device out of saturation fails, one just inside stands} -body {
    set figures [::biaslaws::readFigures $runText]
    list [catch {::biaslaws::checkPoint ss_36_85 [dict replace $figures vt_margin 1e-4]}] \
         [catch {::biaslaws::checkPoint ss_36_85 [dict replace $figures vt_margin -1e-4]} message] $message
} -result {0 1 {vt at ss_36_85: a device is out of saturation by 0.0001 V}}

test biaslaws-9 {a start-up still injecting fails, one just below the limit stands} -body {
    set figures [::biaslaws::readFigures $runText]
    list [catch {::biaslaws::checkPoint ss_36_85 [dict replace $figures cs_kick 0.0099]}] \
         [catch {::biaslaws::checkPoint ss_36_85 [dict replace $figures cs_kick 0.0101]} message] $message
} -result {0 1 {cs at ss_36_85: the start-up still injects 0.0101 of the output current}}

test biaslaws-10 {stale tt parameters fail at the reference point} -body {
    set figures [dict create trim_scale 1.0 cap_ratio 1.0 cc_ratio 1.0]
    foreach law $::biaslaws::laws {
        dict set figures ${law}_ratio 1.0
        dict set figures ${law}_pair_ratio 1.0
        dict set figures ${law}_min_ratio 1.0
    }
    list [catch {::biaslaws::checkReference [dict replace $figures cw_ratio 1.0000009]}] \
         [catch {::biaslaws::checkReference [dict replace $figures cw_ratio 1.000002]} message] $message \
         [catch {::biaslaws::checkReference [dict replace $figures trim_scale 0.999998]} message] $message
} -result {0 1 {cw_ratio is 1.000002 at the reference point, not 1: the tt parameters of bench/bias_laws.sp are stale} 1 {trim_scale is 0.999998 at the reference point, not 1: the tt parameters of bench/bias_laws.sp are stale}}

# ---------------------------------------------------------------------------
# Power
# ---------------------------------------------------------------------------

# By hand: CSA 300 x 1.1 = 330 uA, diode 10.38 x 1.1 = 11.418 uA, offset
# (1.95 - 0.85) x 1.1 / 7806.2 = 155.005 uA and its tenth 15.5005 uA, A2
# 170 x 1.3 = 221 uA, holder 11 nA x 1.3 = 0.0143 uA, cores 25 + 35 uA;
# 792.938 uA in all, 2.85458 mW at 3.6 V.
test biaslaws-11 {branches of the split law against the hand figures} -body {
    set branch [::biaslaws::branches [roundFigures] {vt cw cw}]
    list [format %.3f [expr {1e6 * [dict get $branch csa_load]}]] \
         [format %.3f [expr {1e6 * [dict get $branch csa_diode]}]] \
         [format %.3f [expr {1e6 * [dict get $branch offset]}]] \
         [format %.4f [expr {1e6 * [dict get $branch offset_return]}]] \
         [format %.3f [expr {1e6 * [dict get $branch amp]}]] \
         [format %.4f [expr {1e6 * [dict get $branch holder]}]] \
         [lsort [lsearch -all -inline [dict keys $branch] core_*]] \
         [format %.3f [expr {1e6 * [::biaslaws::total $branch]}]] \
         [format %.5f [expr {3.6e3 * [::biaslaws::total $branch]}]]
} -result {330.000 11.418 155.005 15.5005 221.000 0.0143 {core_cw core_vt} 792.938 2.85458}

# By hand: CSA 390 uA, diode 13.494 uA, offset (1.95 - 0.80) x 1.1 / 7806.2
# = 162.051 uA and 16.205 uA, A2 221 uA, holder 0.0143 uA, one core of
# 35 uA; 837.764 uA in all.
test biaslaws-12 {one law for all three counts one core, and the offset follows the CSA's law} -body {
    set branch [::biaslaws::branches [roundFigures] {cw cw cw}]
    list [lsearch -all -inline [dict keys $branch] core_*] \
         [format %.3f [expr {1e6 * [dict get $branch offset]}]] \
         [format %.3f [expr {1e6 * [::biaslaws::total $branch]}]]
} -result {core_cw 162.051 837.764}

test biaslaws-13 {bad assignments fail} -body {
    lmap assignment {{vt cw} {vt cw nokit} {vt cw cw cw}} {
        list [catch {::biaslaws::branches [roundFigures] $assignment} message] $message
    }
} -result {{1 {an assignment names three laws, for CSA, A2 and holder: vt cw}} {1 {no figures of law nokit}} {1 {an assignment names three laws, for CSA, A2 and holder: vt cw cw cw}}}

test biaslaws-14 {a CSA input device above the rest fails} -body {
    ::biaslaws::branches [dict replace [roundFigures] vt_min_vgs 1.96] {vt cw cw}
} -returnCodes error -result {CSA input device Vgs 1.96 V lies above the rest}

test biaslaws-15 {the worst point is the greatest power at the supply, in either order} -body {
    set low [roundFigures]
    set high [dict replace $low vt_ratio 1.2]
    set higher [dict replace $low vt_ratio 1.4]
    list [::biaslaws::worst [dict create ss_36_85 $high ss_36_m40 $low ss_30_85 $higher] {vt cw cw} 3.6] \
         [::biaslaws::worst [dict create ss_36_m40 $low ss_36_85 $high ss_30_85 $higher] {vt cw cw} 3.6]
} -match regexp -result {^\{ss_36_85 0\.00296\d+\} \{ss_36_85 0\.00296\d+\}$}

test biaslaws-16 {no point at the supply fails} -body {
    ::biaslaws::worst [dict create ss_30_85 [roundFigures]] {vt cw cw} 3.6
} -returnCodes error -result {no point at 3.6 V}

# ---------------------------------------------------------------------------
# Command entry
# ---------------------------------------------------------------------------

test biaslaws-17 {no run folder fails with the usage} -body {
    runScript $::env(PATH)
} -result {1 {bias_laws: usage: tclsh doc/bias_laws.tcl RUNFOLDER}}

test biaslaws-18 {no ngspice on PATH fails} -body {
    runScript [file join $cases chainbench-none] [file join [temporaryDirectory] biaslaws-none]
} -result {1 {bias_laws: ngspice not found on PATH}}

cleanupTests
