# ---------------------------------------------------------------------------
# devices.test   gm/Id table reader, interpolation and builder
# ---------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] setup.tcl]

set small [file join $::testRoot tests cases devices-small]
set sizing [file join $::testRoot sizing]

# Key and value lists agree when the keys match and every value is
# within one part in 1e9 of the expected one.
proc nearMatch {expected actual} {
    if {[dict keys $expected] ne [dict keys $actual]} {
        return 0
    }
    dict for {key value} $expected {
        set other [dict get $actual $key]
        if {abs($other - $value) > 1e-9 * max(abs($value), 1e-30)} {
            return 0
        }
    }
    return 1
}
customMatch near nearMatch

proc tableText {header rows} {
    return "# test table\n$header\n[join $rows \n]\n"
}

# ---------------------------------------------------------------------------
# Table file
# ---------------------------------------------------------------------------

test devices-1 {written table loads back with the same values} -setup {
    set directory [makeDirectory roundtrip]
    set rows {
        {0.5 0.3 1.5e-11 18.2 0.66 1.1e-15 3.2e-16 2e-16}
        {0.5 0.31 2.25e-11 18.1 0.65 1.2e-15 3.3e-16 2.1e-16}
        {2 0.3 2.5e-12 17.5 0.02 4.5e-15 3.1e-16 2e-16}
        {2 0.31 3.75e-12 17.4 0.019 4.6e-15 3.2e-16 2e-16}
    }
} -body {
    ::pecshaper::devices::write [file join $directory nfet_g5v0d10v5.table] "round trip" $rows
    set table [::pecshaper::devices::load nfet $directory]
    list [dict keys $table] [dict get $table 0.5] [dict get $table 2.0 gm_id]
} -cleanup {
    removeDirectory roundtrip
} -result {{0.5 2.0} {l {0.5 0.5} vgs {0.3 0.31} id_w {1.5e-11 2.25e-11} gm_id {18.2 18.1} gds_id {0.66 0.65} cgg_w {1.1e-15 1.2e-15} cdd_w {3.2e-16 3.3e-16} cjd_w {2e-16 2.1e-16}} {17.5 17.4}}

test devices-2 {hand-written table loads with both lengths} -body {
    set table [::pecshaper::devices::load nfet $small]
    list [dict keys $table] [dict get $table 1.0 vgs]
} -result {{0.5 1.0} {0.4 0.5 0.6 0.7 0.8}}

test devices-3 {missing file fails} -body {
    ::pecshaper::devices::load pfet $small
} -returnCodes error -match glob -result {device table not readable:*pfet_g5v0d10v5.table}

test devices-4 {value that is not a number fails} -setup {
    set directory [makeDirectory garbled]
    makeFile [tableText "l vgs id_w gm_id gds_id cgg_w cdd_w cjd_w" {
        "0.5 0.30 1e-8 20 0.5 1e-15 3e-16 2e-16"
        "0.5 0.31 1e-7 1x8 0.4 1e-15 3e-16 2e-16"
    }] nfet_g5v0d10v5.table $directory
} -body {
    ::pecshaper::devices::load nfet $directory
} -cleanup {
    removeDirectory garbled
} -returnCodes error -match glob -result {*:4: gm_id is not a number: '1x8'}

test devices-5 {short line fails} -setup {
    set directory [makeDirectory short]
    makeFile [tableText "l vgs id_w gm_id gds_id cgg_w cdd_w cjd_w" {
        "0.5 0.30 1e-8 20 0.5 1e-15 3e-16 2e-16"
        "0.5 0.31 1e-7 18 0.4 1e-15 3e-16"
    }] nfet_g5v0d10v5.table $directory
} -body {
    ::pecshaper::devices::load nfet $directory
} -cleanup {
    removeDirectory short
} -returnCodes error -match glob -result {*:4: expected 8 values, got 7}

test devices-6 {missing column fails} -setup {
    set directory [makeDirectory column]
    makeFile [tableText "l vgs id_w gm_id gds_id cgg_w cjd_w" {
        "0.5 0.30 1e-8 20 0.5 1e-15 2e-16 2e-16"
        "0.5 0.31 1e-7 18 0.4 1e-15 2e-16 2e-16"
    }] nfet_g5v0d10v5.table $directory
} -body {
    ::pecshaper::devices::load nfet $directory
} -cleanup {
    removeDirectory column
} -returnCodes error -match glob -result {*:2: column cdd_w missing}

test devices-7 {unbalanced braces fail} -setup {
    set directory [makeDirectory braces]
    makeFile [tableText "l vgs id_w gm_id gds_id cgg_w cdd_w cjd_w" {
        "0.5 0.30 1e-8 20 0.5 1e-15 3e-16 2e-16"
        "0.5 0.31 \{1e-7 18 0.4 1e-15 3e-16 2e-16"
    }] nfet_g5v0d10v5.table $directory
} -body {
    ::pecshaper::devices::load nfet $directory
} -cleanup {
    removeDirectory braces
} -returnCodes error -match glob -result {*:4: unparsed line*}

test devices-8 {current that does not rise with vgs fails} -setup {
    set directory [makeDirectory order]
    makeFile [tableText "l vgs id_w gm_id gds_id cgg_w cdd_w cjd_w" {
        "0.5 0.30 1e-7 20 0.5 1e-15 3e-16 2e-16"
        "0.5 0.31 1e-8 18 0.4 1e-15 3e-16 2e-16"
    }] nfet_g5v0d10v5.table $directory
} -body {
    ::pecshaper::devices::load nfet $directory
} -cleanup {
    removeDirectory order
} -returnCodes error -match glob -result {*id_w does not rise at L=0.5*}

test devices-9 {table without rows fails} -setup {
    set directory [makeDirectory empty]
    makeFile [tableText "l vgs id_w gm_id gds_id cgg_w cdd_w cjd_w" {}] nfet_g5v0d10v5.table $directory
} -body {
    ::pecshaper::devices::load nfet $directory
} -cleanup {
    removeDirectory empty
} -returnCodes error -match glob -result {device table holds no rows:*}

# ---------------------------------------------------------------------------
# Interpolation
# ---------------------------------------------------------------------------

test devices-10 {density half way between two rows} -body {
    ::pecshaper::devices::at_density nfet 0.5 2e-6 $small
} -match near -result {vgs 0.75 gm_id 10 gds_id 0.25 cgg_w 1.45e-15 cdd_w 3.5e-16 cjd_w 2e-16}

test devices-11 {density on a row returns that row} -body {
    ::pecshaper::devices::at_density nfet 1 1e-7 $small
} -match near -result {vgs 0.6 gm_id 19 gds_id 0.08 cgg_w 2.4e-15 cdd_w 3.2e-16 cjd_w 2e-16}

test devices-12 {density just below the table fails} -body {
    ::pecshaper::devices::at_density nfet 0.5 0.99e-8 $small
} -returnCodes error -match glob -result {id_w=0.99e-8 A/um is outside the nfet table at L=0.5*}

test devices-13 {density just above the table fails} -body {
    ::pecshaper::devices::at_density nfet 0.5 3.01e-6 $small
} -returnCodes error -match glob -result {id_w=3.01e-6 A/um is outside the nfet table at L=0.5*}

test devices-14 {length not in the table fails} -body {
    ::pecshaper::devices::at_density nfet 0.7 1e-7 $small
} -returnCodes error -result {L=0.7 um is not a table length of nfet (0.5 1.0)}

test devices-15 {gm/Id with the peak on the first row} -body {
    ::pecshaper::devices::at_gm_id nfet 0.5 19 $small
} -match near -result {vgs 0.55 id_w 5.5e-8 gds_id 0.45 cgg_w 1.1e-15 cdd_w 3.1e-16 cjd_w 2e-16}

test devices-16 {gm/Id takes the strong-inversion side of a mid-table peak} -body {
    ::pecshaper::devices::at_gm_id nfet 1 17.5 $small
} -match near -result {vgs 0.625 id_w 3.25e-7 gds_id 0.075 cgg_w 2.45e-15 cdd_w 3.25e-16 cjd_w 2e-16}

test devices-17 {gm/Id just above the first-row peak fails} -body {
    ::pecshaper::devices::at_gm_id nfet 0.5 20.01 $small
} -returnCodes error -match glob -result {gm_id=20.01 1/V is outside the nfet table at L=0.5 (8 to 20 1/V)}

test devices-18 {gm/Id just above the mid-table peak fails} -body {
    ::pecshaper::devices::at_gm_id nfet 1 19.01 $small
} -returnCodes error -match glob -result {gm_id=19.01 1/V is outside the nfet table at L=1 (7 to 19 1/V)}

test devices-19 {gm/Id reached only in the weak-inversion hump fails} -body {
    ::pecshaper::devices::at_gm_id nfet 1 20 $small
} -returnCodes error -match glob -result {gm_id=20 1/V is outside*}

test devices-20 {gm/Id just below the table fails} -body {
    ::pecshaper::devices::at_gm_id nfet 1 6.99 $small
} -returnCodes error -match glob -result {gm_id=6.99 1/V is outside*}

test devices-21 {gm/Id at a length not in the table fails} -body {
    ::pecshaper::devices::at_gm_id nfet 3 10 $small
} -returnCodes error -match glob -result {L=3 um is not a table length*}

test devices-22 {unknown device type fails} -body {
    ::pecshaper::devices::at_density nmos 0.5 1e-7 $small
} -returnCodes error -result {unknown device type 'nmos' (expected nfet or pfet)}

# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

test devices-23 {unknown kit fails and writes nothing} -setup {
    set out [file join [temporaryDirectory] nokit-tables]
    file delete -force $out
} -body {
    list [catch {::pecshaper::devices::main [list -kit nokit -out $out]} message] \
        [string match "kit not installed: nokit*" $message] [file exists $out]
} -result {1 1 0}

test devices-24 {unknown option fails} -body {
    ::pecshaper::devices::main {-corner ss}
} -returnCodes error -result {unknown option '-corner' (expected -kit, -out)}

test devices-25 {option without a value fails} -body {
    ::pecshaper::devices::main {-out}
} -returnCodes error -result {option -out needs a value}

# ---------------------------------------------------------------------------
# Committed tables
# ---------------------------------------------------------------------------

test devices-26 {committed tables name their generator and load} -body {
    set result [list]
    foreach type {nfet pfet} {
        set path [file join $sizing ${type}_g5v0d10v5.table]
        set channel [open $path r]
        set first [gets $channel]
        close $channel
        lappend result [string match "# generated by pecshaper devices: *kit sky130A, corner tt, 27 C, W 10 um*|Vds| 1.0 V*" $first] \
            [lsort -real [dict keys [::pecshaper::devices::load $type]]]
    }
    set result
} -result {1 {0.5 1.0 2.0 4.0} 1 {0.5 1.0 2.0 4.0}}

# A second simulation of a different geometry: W = 400 um in 20 fingers
# against the table of one 10 um finger, at the same bias and 300 uA.
proc sweepGm {directory} {
    set model sky130_fd_pr__nfet_g5v0d10v5
    set deck [file join $directory gm.spice]
    set channel [open $deck w]
    puts $channel [join [list \
        "* second simulation of the input device" \
        ".lib [::pecshaper::kit::models] tt" \
        ".temp 27" \
        ".option tnom=27" \
        "xm1 d g 0 0 $model w=400 l=0.5 nf=20" \
        "vd d 0 1.0" \
        "vg g 0 0.7" \
        ".save @m.xm1.m$model\[id\] @m.xm1.m$model\[gm\]" \
        ".control" \
        "set num_threads=1" \
        "dc vg 0.7 0.9 0.001" \
        "wrdata gm.data @m.xm1.m$model\[id\] @m.xm1.m$model\[gm\]" \
        ".endc" \
        ".end"] \n]
    close $channel
    file delete [file join $directory gm.data]
    ::pecshaper::kit::ngspice $deck $directory

    set channel [open [file join $directory gm.data] r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set previous ""
    foreach line $lines {
        lassign $line vgs id - gm
        if {$previous ne "" && $id <= [lindex $previous 1]} {
            error "drain current does not rise at vgs=$vgs"
        }
        if {$previous ne "" && $id >= 300e-6} {
            lassign $previous vgsBelow idBelow gmBelow
            set fraction [expr {(300e-6 - $idBelow) / ($id - $idBelow)}]
            return [list [expr {$vgsBelow + $fraction * ($vgs - $vgsBelow)}] \
                [expr {$gmBelow + $fraction * ($gm - $gmBelow)}]]
        }
        set previous [list $vgs $id $gm]
    }
    error "300 uA not reached in the sweep"
}

test devices-27 {table gm at 300 uA within 3 % of a direct simulation} -setup {
    set directory [makeDirectory second]
} -body {
    lassign [sweepGm $directory] vgs gm
    set point [::pecshaper::devices::at_density nfet 0.5 [expr {300e-6 / 400}]]
    set predicted [expr {[dict get $point gm_id] * 300e-6}]
    set error [expr {abs($predicted - $gm) / $gm}]
    if {$error > 0.03} {
        return [format "gm %.4g S simulated, %.4g S from the table" $gm $predicted]
    }
    return ok
} -cleanup {
    removeDirectory second
} -result ok

test devices-28 {rebuild reproduces the committed tables byte for byte} -setup {
    set out [makeDirectory rebuild]
    set work [makeDirectory rebuild-work]
} -body {
    ::pecshaper::devices::build -out $out -work $work
    set result [list]
    foreach type {nfet pfet} {
        set name ${type}_g5v0d10v5.table
        foreach path [list [file join $out $name] [file join $sizing $name]] {
            set channel [open $path rb]
            lappend texts($type) [read $channel]
            close $channel
        }
        lappend result [string equal {*}$texts($type)]
    }
    set result
} -cleanup {
    removeDirectory rebuild
    removeDirectory rebuild-work
} -result {1 1}

cleanupTests
