# ---------------------------------------------------------------------------
# chainbench.tcl   chain bench on the cell netlists at one corner
# ---------------------------------------------------------------------------

namespace eval ::pecshaper::chainbench {
    variable bench [file join $::pecshaper::root bench chain.sp]

    # Amplitudes in hundredths of full scale, as the bench names them
    variable amplitudes {010 015 020 030 040 050 070 085 100}

    # The trim resistors are set from measured values, so the test pair
    # comes back to its tt product
    variable trimTolerance 1e-4

    # A rest this far from vref is a false operating point
    variable restLimit 20.0

    # A drift without charge above this share of full scale is a moving
    # baseline, which the ToT must carry, and not the solver's drift
    variable driftLimit 1e-3

    # Bias, reference and segment values that the bench holds, as the
    # sizing names them. signoff runs the bench as it is, so they are
    # checked rather than passed in.
    variable biasKeys {
        csa_ibias   csa.ibias
        amp_ibias   amp.ibias
        blh_current shaper.iblh
        vcasn       csa.vcasn
        vcasp_drop  csa.vcasp_drop
        vref        shaper.vref
        rf_segment  csa.rf.l
        rf_count    csa.rf.segments
        r1_segment  shaper.r1.l
        r2_segment  shaper.r2.l
        r_count     shaper.r.segments
    }
}

proc ::pecshaper::chainbench::figureNames {} {
    variable amplitudes
    set names {trim_scale cap_ratio bias_ratio trim_rc rest_v rest_offset_mv peaking_ns full_scale_v}
    foreach amplitude $amplitudes {
        lappend names tot_ns_$amplitude
    }
    foreach amplitude $amplitudes {
        lappend names tot_error_ns_$amplitude
    }
    return [concat $names {tot_error_ns tot_error_amplitude tot_ns_001 amplitude_term_ns extra_crossings reverse_ratio quiet_drift_uv}]
}

# ---------------------------------------------------------------------------
# Reading ngspice output
# ---------------------------------------------------------------------------

# Every figure must be printed once as "name = number". A line that names
# a figure but holds anything else after the equals sign fails as well.
proc ::pecshaper::chainbench::readFigures {text} {
    set figures [dict create]
    foreach name [figureNames] {
        set found [regexp -all -line -inline "^\\s*$name\\s*=(.*)$" $text]
        if {[llength $found] == 0} {
            error "ngspice printed no figure $name"
        }
        if {[llength $found] > 2} {
            error "ngspice printed figure $name more than once"
        }
        set value [string trim [lindex $found 1]]
        if {![string is double -strict $value]} {
            error "figure $name is not a number: '$value'"
        }
        dict set figures $name $value
    }
    return $figures
}

# A failed gmin stepping that ngspice's next stepping makes good is kept.
# An operating point from the transient fallback is not: the holder's node
# carries about 1 nA and is still slewing when that fallback stops. Where
# an expression names a vector that it does not hold, ngspice only warns
# and computes on without it.
proc ::pecshaper::chainbench::checkLog {text} {
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*error|simulation\(s\) aborted} $line]} {
            error "ngspice reported an error: [string trim $line]"
        }
        if {[string match "*Transient op started*" $line]} {
            error "operating point found only by the transient fallback of ngspice"
        }
        if {[regexp {failed$} $line] && ![regexp {stepping failed$} $line]} {
            error "ngspice reported a failure: [string trim $line]"
        }
        if {[string match "*is not available or has zero length*" $line]} {
            error "ngspice computed without a vector: [string trim $line]"
        }
    }
    return $text
}

# ngspice in the run folder, its output kept and judged by checkLog
proc ::pecshaper::chainbench::ngspice {deck folder} {
    lassign [::pecshaper::kit::batch $deck $folder] status output
    set channel [open [file join $folder ngspice.out] w]
    puts -nonewline $channel $output
    close $channel
    if {$status} {
        error "ngspice failed on [file tail $deck]: [lindex [split $output \n] end]"
    }
    return [checkLog $output]
}

# A trim that missed, an output that does not rest at vref or drifts
# without charge, a pulse against its sense or one that crosses the
# threshold more than twice voids the figures.
proc ::pecshaper::chainbench::checkFigures {figures} {
    variable trimTolerance
    variable restLimit
    variable driftLimit
    set rc [dict get $figures trim_rc]
    if {abs($rc - 1.0) > $trimTolerance} {
        error [format "trim missed: R C of the test pair is %.6f of its tt value" $rc]
    }
    set offset [dict get $figures rest_offset_mv]
    if {abs($offset) > $restLimit} {
        error [format "output rests %.3g mV from vref, beyond %g mV: a false operating point" $offset $restLimit]
    }
    set drift [dict get $figures quiet_drift_uv]
    set limit [expr {$driftLimit * [dict get $figures full_scale_v] * 1e6}]
    if {$drift > $limit} {
        error [format "output drifts %.4g uV without charge, beyond %.3g uV (0.1 %% of full scale)" $drift $limit]
    }
    set reverse [dict get $figures reverse_ratio]
    if {$reverse > 0.5} {
        error [format "pulse runs against its sense: its reverse lobe is %.3g of its peak" $reverse]
    }
    set extra [dict get $figures extra_crossings]
    if {$extra != 0} {
        error [format "pulses cross the threshold %g times more than twice" $extra]
    }
    return $figures
}

# ---------------------------------------------------------------------------
# Wrapper deck
# ---------------------------------------------------------------------------

# The parameters beside the netlist folder, as size -out writes them, or
# else the default sizing
proc ::pecshaper::chainbench::paramsFile {netlists} {
    set beside [file join [file dirname $netlists] default.params]
    if {[file readable $beside]} {
        return $beside
    }
    return [file join $::pecshaper::root sizing default.params]
}

proc ::pecshaper::chainbench::checkBias {text values} {
    variable biasKeys
    foreach {name key} $biasKeys {
        if {![regexp -line "^\\.param\\s+$name\\s*=\\s*(\\S+)\\s*$" $text -> written]} {
            error "bench holds no parameter $name"
        }
        set held [::pecshaper::size::quantity $name $written]
        set wanted [::pecshaper::params::get $values $key]
        if {abs($held - $wanted) > 1e-6 * abs($wanted)} {
            error "bench holds $name = $written, the sizing $key = $wanted"
        }
    }
}

# The bench's own reltol, from its .options line
proc ::pecshaper::chainbench::benchReltol {text} {
    if {![regexp -line {^\.options\M.*\mreltol\s*=\s*(\S+)} $text -> reltol]} {
        error "bench holds no reltol"
    }
    return $reltol
}

proc ::pecshaper::chainbench::corner {name} {
    if {$name ni {tt ss ff}} {
        error "-corner must be tt, ss or ff: $name"
    }
    return [::pecshaper::chain::cornerOf $name]
}

# The kit's include list of one corner, with transistors, resistors and
# capacitors each at their own corner
proc ::pecshaper::chainbench::header {folder kit corner} {
    set files {typical nom high high low low}
    set res [dict get $corner res]
    set cap [dict get $corner cap]
    set process [dict get $corner process]
    set combined [file join libs.tech combined]

    set lines [list "* written by pecshaper chain-bench: kit models at $process, res $res, cap $cap"]
    foreach parameter {MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1} {
        lappend lines ".param $parameter"
    }
    set rescap res_${res}__cap_${cap}
    foreach name [list \
        continuous/parameters_fet_$process.spice \
        continuous/parameters_res_[dict get $files $res].spice \
        continuous/parameters_cap_[dict get $files $cap].spice \
        continuous/models_global.spice \
        continuous/models_fet.spice \
        continuous/models_bjt.spice \
        continuous/models_diodes.spice \
        continuous/models_resistors.spice \
        continuous/models_capacitors.spice \
        corners/$process.spice \
        corners/$process/specialized_cells.spice \
        rescap/$rescap.spice \
        rescap/${rescap}__lin.spice] {
        lappend lines ".include \"[::pecshaper::kit::path $kit {*}$combined {*}[file split $name]]\""
    }
    set path [file join $folder models.spice]
    set channel [open $path w]
    puts $channel [join $lines "\n"]
    close $channel
    return $path
}

# ngspice reads .spiceinit from the folder it runs in: the kit's start-up
# settings and the 10 digits that signoff prints with
proc ::pecshaper::chainbench::spiceinit {folder} {
    set channel [open [file join $folder .spiceinit] w]
    puts $channel [join {"set num_threads=1" "set ngbehavior=hsa" "set ng_nomodcheck" "set numdgt=10"} "\n"]
    close $channel
}

# A reltol given here follows the bench, whose own .options it overrides
proc ::pecshaper::chainbench::simulate {folder kit corner vdd temp netlists {reltol {}}} {
    variable bench
    file mkdir $folder
    set models [header $folder $kit $corner]
    spiceinit $folder
    set lines [list "* chain bench, written by pecshaper chain-bench"]
    lappend lines ".include \"$models\""
    lappend lines ".temp $temp"
    lappend lines ".param vdd = $vdd"
    foreach cell {csa shaper} {
        lappend lines ".include \"[file join $netlists $cell.spice]\""
    }
    lappend lines ".include \"$bench\""
    if {$reltol ne ""} {
        lappend lines ".options reltol=$reltol"
    }
    lappend lines ".end"
    set deck [file join $folder chain.sp]
    set channel [open $deck w]
    puts $channel [join $lines "\n"]
    close $channel

    return [ngspice $deck $folder]
}

# ---------------------------------------------------------------------------
# Command entry
# ---------------------------------------------------------------------------

proc ::pecshaper::chainbench::main {arguments} {
    variable bench
    set usage "usage: pecshaper chain-bench ?-corner tt|ss|ff? ?-vdd V? ?-temp T? ?-reltol R? ?-netlist DIR? ?-run DIR?"
    if {[catch {
        if {[catch {::pecshaper::size::options $arguments {-corner -vdd -temp -reltol -netlist -run}} options]} {
            if {[string match "unknown option*" $options]} {
                error "$options, $usage"
            }
            error $options
        }
        set name tt
        if {[dict exists $options -corner]} {
            set name [dict get $options -corner]
        }
        set corner [corner $name]
        set vdd [dict get $corner vdd]
        set temp [dict get $corner temp]
        if {[dict exists $options -vdd]} {
            set vdd [dict get $options -vdd]
            if {![string is double -strict $vdd] || $vdd < 1.0 || $vdd > 4.0} {
                error "-vdd must be a number from 1 to 4 V: $vdd"
            }
        }
        if {[dict exists $options -temp]} {
            set temp [dict get $options -temp]
            if {![string is double -strict $temp] || $temp < -55 || $temp > 150} {
                error "-temp must be a number from -55 to 150 C: $temp"
            }
        }
        set reltol ""
        if {[dict exists $options -reltol]} {
            set reltol [dict get $options -reltol]
            if {![string is double -strict $reltol] || $reltol < 1e-9 || $reltol > 1e-3} {
                error "-reltol must be a number from 1e-9 to 1e-3: $reltol"
            }
        }
        set netlists [file join $::pecshaper::root build netlist]
        if {[dict exists $options -netlist]} {
            set netlists [dict get $options -netlist]
        }
        set netlists [file normalize $netlists]
        foreach cell {csa shaper} {
            if {![file readable [file join $netlists $cell.spice]]} {
                error "netlist not readable: [file join $netlists $cell.spice]"
            }
        }
        if {![file readable $bench]} {
            error "bench not readable: $bench"
        }
        set text [::pecshaper::params::text $bench "bench not readable: $bench"]
        checkBias $text [::pecshaper::params::read [paramsFile $netlists]]
        if {$reltol eq ""} {
            set reltol [benchReltol $text]
            set given ""
        } else {
            set given $reltol
        }
        set folder [file join $::pecshaper::root build chain-bench $name]
        if {[dict exists $options -run]} {
            set folder [dict get $options -run]
        }
        set folder [file normalize $folder]
        set kit [::pecshaper::kit::name]
        ::pecshaper::kit::models $kit

        set started [clock milliseconds]
        set output [simulate $folder $kit $corner $vdd $temp $netlists $given]
        set figures [readFigures $output]
    } message]} {
        set message [lindex [split $message "\n"] 0]
        puts "chain bench FAIL: $message"
        return -code error $message
    }

    # The figures are printed before they are judged, because the peak of
    # a pulse with a second lobe still stands.
    puts "corner = $name"
    puts "vdd = $vdd"
    puts "temp = $temp"
    puts "reltol = $reltol"
    set width [tcl::mathfunc::max {*}[lmap figure [dict keys $figures] {string length $figure}]]
    dict for {figure value} $figures {
        puts [format "%-*s = %.6g" $width $figure $value]
    }
    puts [format "%-*s = %.1f" $width run_time_s [expr {([clock milliseconds] - $started) / 1000.0}]]
    if {[catch {checkFigures $figures} message]} {
        puts "chain bench FAIL: $message"
        return -code error $message
    }
}
