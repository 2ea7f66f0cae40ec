# ---------------------------------------------------------------------------
# params.tcl   parameter file reader and writer
# ---------------------------------------------------------------------------

namespace eval ::pecshaper::params {
    namespace export read write get
}

# A parameter file holds one "key value" pair a line, with '#' comments.
# Keys are cell.device.field (csa.in.w) or design.field. Geometry is in um,
# everything else in SI units. The reader is also sourced by Magic, so it
# uses nothing beyond plain Tcl 8.6.

# Whole text of a file, or the given error where it can't be read
proc ::pecshaper::params::text {path message} {
    if {![file readable $path]} {
        error $message
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    return $text
}

# Line number and text of every line that is neither blank nor a comment
proc ::pecshaper::params::lines {text} {
    set result [list]
    set number 0
    foreach line [split $text "\n"] {
        incr number
        set line [string trim $line]
        if {$line ne "" && [string index $line 0] ne "#"} {
            lappend result $number $line
        }
    }
    return $result
}

proc ::pecshaper::params::read {path} {
    set text [text $path "parameter file not readable: $path"]
    set values [dict create]
    foreach {number line} [lines $text] {
        if {[catch {llength $line} count] || $count != 2} {
            error "$path:$number: expected 'key value', got '$line'"
        }
        lassign $line key value
        if {![regexp {^[a-z][a-z0-9_]*(\.[a-z0-9_]+)+$} $key]} {
            error "$path:$number: bad key '$key'"
        }
        if {![string is double -strict $value] && ![string is wideinteger -strict $value]} {
            error "$path:$number: value of $key is not a number: '$value'"
        }
        if {[dict exists $values $key]} {
            error "$path:$number: $key given twice"
        }
        dict set values $key $value
    }
    if {[dict size $values] == 0} {
        error "parameter file holds no values: $path"
    }
    return $values
}

proc ::pecshaper::params::get {values key} {
    if {![dict exists $values $key]} {
        error "parameter $key missing"
    }
    return [dict get $values $key]
}

# Write a whole file at once through a temporary name, so that a failed
# run never leaves half a file behind.
proc ::pecshaper::params::write {path header values} {
    set lines [list]
    foreach line [split $header "\n"] {
        lappend lines "# $line"
    }
    set width 0
    dict for {key value} $values {
        set width [expr {max($width, [string length $key])}]
    }
    dict for {key value} $values {
        lappend lines [format "%-*s  %s" $width $key $value]
    }
    set temporary $path.part
    set channel [open $temporary w]
    puts $channel [join $lines "\n"]
    close $channel
    file rename -force $temporary $path
}
