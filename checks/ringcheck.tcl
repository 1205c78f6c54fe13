# The guard-ring rule check, in Magic batch (design review R15): for each cell of the
# environment variable RINGCHECK_CELLS (paths of .mag files), it proves every guard ring closed
# by its tap diffusion, every nfet_01v8 and pfet_01v8 inside a closed ring of the right kind,
# and every sky130_fd_sc_hd use clear of the rings (ringcheck/check.tcl says how). Prints one
# line a cell, `ringcheck CELL: pass` or `ringcheck CELL: fail: REASON; ...`, and ends with
# exit status 1 if any cell fails or the check cannot run.
#   RINGCHECK_CELLS="build/a/a.mag ..." magic -dnull -noconsole -rcfile <sky130A.magicrc> checks/ringcheck.tcl
# It reads the .mag files as written, without loading them into Magic, and uses Magic only for
# its search path, where used cells are found as Magic would find them.
set here [file dirname [file normalize [info script]]]
namespace eval ringcheck {}
set failed 0
if {[catch {
    foreach f [lsort [glob -directory [file join $here ringcheck] *.tcl]] { source $f }
    if {![info exists ::env(RINGCHECK_CELLS)] || [llength $::env(RINGCHECK_CELLS)] == 0} {
        error "RINGCHECK_CELLS names no cell"
    }
    foreach path $::env(RINGCHECK_CELLS) {
        set name [file rootname [file tail $path]]
        if {[catch {ringcheck::check $path} faults]} {
            set faults [list "cannot be checked: $faults"]
        }
        if {[llength $faults]} {
            puts "ringcheck $name: fail: [join $faults {; }]"
            set failed 1
        } else {
            puts "ringcheck $name: pass"
        }
    }
} err]} {
    puts "ringcheck: cannot run: $err"
    set failed 1
}
if {$failed} { exit 1 }
quit -noprompt
