# One corner of analysis/kit_params.tcl, in a process of its own so that corners run side by
# side: tclsh analysis/kit_corner.tcl DIR runs DIR/deck.sp in DIR/run/ and prints the values
# it printed as `name value` pairs. Exits non-zero when the run fails.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root analysis analysis.tcl]
if {$argc != 1} { puts stderr "usage: tclsh analysis/kit_corner.tcl DIR"; exit 2 }
set dir [lindex $argv 0]
if {[catch {
    set deck [analysis::read_text [file join $dir deck.sp] "deck"]
    set values [analysis::run_ngspice [file join $dir run] $deck]
} err]} {
    puts stderr $err
    exit 1
}
puts $values
