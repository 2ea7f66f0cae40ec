# ---------------------------------------------------------------------------
# setup.tcl   common start of every test file
# ---------------------------------------------------------------------------

set ::testRoot [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $::testRoot lib]
package require pecshaper
file mkdir [file join $::testRoot build tests]
::tcltest::configure -tmpdir [file join $::testRoot build tests] -verbose {pass error}
