# ---------------------------------------------------------------------------
# note_program.tcl   appendix program of the VMM1 note, on its grid
# ---------------------------------------------------------------------------

set tableAmplitudes {0.1 0.2 0.3 0.5 0.7 1.0}

# Values as the appendix program sets them
set peaking    25.0
set threshold  0.05
set alpha      [expr {$peaking * 1e-9 / 1.5}]
set pole0      [expr {1.263 / $alpha}]
set real1      [expr {1.149 / $alpha}]
set imaginary1 [expr {-0.786 / $alpha}]
set k0         1.584
set k1         [expr {hypot(-0.792, -0.115)}]
set angle      [expr {atan2(-0.115, -0.792)}]
set pole1      [expr {$real1 * $real1 + $imaginary1 * $imaginary1}]
set spacing    [expr {2.5 * $peaking * 1e-11}]
set samples    200
set gains      120

# Note's fit, ToT = (a + b A) - c exp(-d A) in ns
set noteFit {61.8 19.1 64.1 10.9}

# ---------------------------------------------------------------------------
# Response and widths on the grid
# ---------------------------------------------------------------------------

set response [list]
for {set index 0} {$index < $samples} {incr index} {
    set time [expr {($index + 0.5) * $spacing}]
    lappend response [expr {$alpha ** 3 * $pole0 * $pole1
        * ($k0 * exp(-$time * $pole0)
           + 2.0 * $k1 * exp(-$time * $real1) * cos(-$time * $imaginary1 + $angle))}]
}

# The program keeps the first sample at or above the threshold and the
# first one below it after that, with no interpolation, so every width is
# a whole number of grid steps.
proc width {response gain} {
    global spacing threshold
    set rise ""
    set fall ""
    set index 0
    foreach value $response {
        set time [expr {($index + 0.5) * $spacing}]
        set level [expr {$value * $gain}]
        if {$rise eq "" && $level >= $threshold} {
            set rise $time
        } elseif {$rise ne "" && $fall eq "" && $level < $threshold} {
            set fall $time
        }
        incr index
    }
    if {$rise eq "" || $fall eq ""} {
        return none
    }
    return [expr {($fall - $rise) * 1e9}]
}

# The program calls gain / 3 the amplitude.
set points [list]
for {set step 1} {$step <= $gains} {incr step} {
    set gain [expr {$step * 0.025}]
    lappend points [expr {$gain / 3}] [width $response $gain]
}

# ---------------------------------------------------------------------------
# Least-squares fit of the note's function
# ---------------------------------------------------------------------------

proc model {parameters amplitude} {
    lassign $parameters a b c d
    return [expr {($a + $b * $amplitude) - $c * exp(-$d * $amplitude)}]
}

# Gaussian elimination with partial pivoting
proc solve {matrix vector} {
    set size [llength $vector]
    for {set row 0} {$row < $size} {incr row} {
        lset matrix $row [concat [lindex $matrix $row] [lindex $vector $row]]
    }
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        set swap [lindex $matrix $column]
        lset matrix $column [lindex $matrix $pivot]
        lset matrix $pivot $swap
        for {set row 0} {$row < $size} {incr row} {
            if {$row == $column} {
                continue
            }
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            for {set entry $column} {$entry <= $size} {incr entry} {
                lset matrix $row $entry [expr {[lindex $matrix $row $entry] - $factor * [lindex $matrix $column $entry]}]
            }
        }
    }
    set result [list]
    for {set row 0} {$row < $size} {incr row} {
        lappend result [expr {[lindex $matrix $row $size] / [lindex $matrix $row $row]}]
    }
    return $result
}

# For a fixed d the function is linear in a, b and c.
proc linear_fit {points d} {
    set matrix [lrepeat 3 [lrepeat 3 0.0]]
    set vector [lrepeat 3 0.0]
    foreach {amplitude tot} $points {
        set basis [list 1.0 $amplitude [expr {-exp(-$d * $amplitude)}]]
        for {set row 0} {$row < 3} {incr row} {
            lset vector $row [expr {[lindex $vector $row] + [lindex $basis $row] * $tot}]
            for {set column 0} {$column < 3} {incr column} {
                lset matrix $row $column [expr {[lindex $matrix $row $column] + [lindex $basis $row] * [lindex $basis $column]}]
            }
        }
    }
    return [concat [solve $matrix $vector] $d]
}

proc squares {points parameters} {
    set sum 0.0
    foreach {amplitude tot} $points {
        set sum [expr {$sum + ($tot - [model $parameters $amplitude]) ** 2}]
    }
    return $sum
}

# The program fits over 0.05 to 1.
set fitted [list]
foreach {amplitude tot} $points {
    if {$tot ne "none" && $amplitude >= 0.05 && $amplitude <= 1.0} {
        lappend fitted $amplitude $tot
    }
}

# Golden-section search over d
set low 2.0
set high 30.0
set golden [expr {(sqrt(5.0) - 1.0) / 2.0}]
for {set iteration 0} {$iteration < 100} {incr iteration} {
    set inner [expr {$high - $golden * ($high - $low)}]
    set outer [expr {$low + $golden * ($high - $low)}]
    if {[squares $fitted [linear_fit $fitted $inner]] < [squares $fitted [linear_fit $fitted $outer]]} {
        set high $outer
    } else {
        set low $inner
    }
}
set refit [linear_fit $fitted [expr {0.5 * ($low + $high)}]]
set count [expr {[llength $fitted] / 2}]

# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

set figures [list \
    grid_ns        [format %.4f [expr {$spacing * 1e9}]] \
    fit_points     $count \
    refit_a        [format %.3f [lindex $refit 0]] \
    refit_b        [format %.3f [lindex $refit 1]] \
    refit_c        [format %.3f [lindex $refit 2]] \
    refit_d        [format %.3f [lindex $refit 3]] \
    refit_rms_ns   [format %.3f [expr {sqrt([squares $fitted $refit] / $count)}]] \
    note_fit_rms_ns [format %.3f [expr {sqrt([squares $fitted $noteFit] / $count)}]] \
]
set width [tcl::mathfunc::max {*}[lmap {name value} $figures {string length $name}]]
foreach {name value} $figures {
    puts [format "%-*s = %s" $width $name $value]
}

puts "# amplitude  program_tot_ns  fit_ns  fit_minus_program_ns"
foreach wanted $tableAmplitudes {
    set step [expr {round($wanted * 3 / 0.025)}]
    set tot [lindex $points [expr {2 * $step - 1}]]
    set fit [model $noteFit $wanted]
    puts [format "program %5s %9.3f %9.3f %9.3f" $wanted $tot $fit [expr {$fit - $tot}]]
}
