# ---------------------------------------------------------------------------
# all.tcl   runs every Tcl test file and sums the results
# ---------------------------------------------------------------------------

package require tcltest 2

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

# Listed misses: cases that fail today and stay in. Each line of
# tests/misses is a test name and its reason.
set misses [dict create]
if {[file exists [file join $here misses]]} {
    set channel [open [file join $here misses] r]
    foreach line [split [read $channel] "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        regexp {^(\S+)\s+(.*)$} $line -> name reason
        dict set misses $name $reason
    }
    close $channel
}

set passed 0
set failed 0
set missed 0
set listedPassing [list]
set files [lsort [glob -nocomplain -directory $here *.test]]
if {[llength $files] == 0} {
    puts "no test files found"
    exit 1
}

foreach file $files {
    catch {exec [info nameofexecutable] $file 2>@1} output
    foreach line [split $output "\n"] {
        if {[regexp {^\+\+\+\+ (\S+) PASSED$} $line -> name]} {
            incr passed
            if {[dict exists $misses $name]} {
                lappend listedPassing $name
            }
        } elseif {[regexp {^==== (\S+) FAILED$} $line -> name]} {
            if {[dict exists $misses $name]} {
                incr missed
                puts "miss: $name ([dict get $misses $name])"
            } else {
                incr failed
                puts "FAILED: $name in [file tail $file]"
            }
        }
    }
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total p s f]} {
        if {$s > 0} {
            puts "FAILED: [file tail $file] skipped $s tests"
            incr failed $s
        }
    } else {
        puts "FAILED: [file tail $file] printed no summary"
        puts $output
        incr failed
    }
}

foreach name $listedPassing {
    puts "note: $name is listed as a miss but passed; remove it from tests/misses"
}
puts "$missed listed misses"
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
