# Magic batch script: draws one cell of the sweep and writes its layout and netlist.
#   CELL=name OUT=build/name magic -dnull -noconsole -rcfile <sky130A.magicrc> design/prims/build.tcl
# Any error is printed and ends Magic with exit status 1, having written nothing.
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. .. lib]
if {[catch {
    package require bricks
    foreach v {CELL OUT} {
        if {![info exists ::env($v)] || $::env($v) eq ""} { error "build.tcl: $v is not set" }
    }
    set sweep [expr {[info exists ::env(SWEEP)] ? $::env(SWEEP) : [file join $here sweep.tcl]}]
    set r [bricks::build_cell $sweep $::env(CELL) $::env(OUT)]
    puts "built $::env(CELL): [dict get $r pattern]"
} err]} {
    puts stderr "error: $err"
    exit 1
}
quit -noprompt
