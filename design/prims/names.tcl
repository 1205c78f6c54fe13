# Prints the cell names of a sweep file, one a line (for the Makefile): all of them, or with
# -guarded only those that draw a guard ring (bricks::guarded), with -unguarded the others.
#   tclsh design/prims/names.tcl [-guarded|-unguarded] [design/prims/sweep.tcl]
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. .. lib]
package require bricks
set which all
if {[lindex $argv 0] in {-guarded -unguarded}} {
    set which [string range [lindex $argv 0] 1 end]
    set argv [lrange $argv 1 end]
}
set sweep [expr {[llength $argv] > 0 ? [lindex $argv 0] : [file join $here sweep.tcl]}]
if {[catch {
    set names {}
    dict for {name cell} [bricks::read_sweep $sweep] {
        if {$which ne "all"} {
            set g [bricks::guarded [dict get $cell kind] {*}[dict get $cell args]]
            if {$g != ($which eq "guarded")} continue
        }
        lappend names $name
    }
    set names
} out]} {
    puts stderr $out
    exit 1
}
puts [join $out \n]
