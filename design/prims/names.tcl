# Prints the cell names of a sweep file, one a line (for the Makefile).
#   tclsh design/prims/names.tcl [design/prims/sweep.tcl]
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. .. lib]
package require bricks
set sweep [expr {$argc > 0 ? [lindex $argv 0] : [file join $here sweep.tcl]}]
if {[catch {bricks::read_sweep $sweep} cells]} {
    puts stderr $cells
    exit 1
}
puts [join [dict keys $cells] \n]
