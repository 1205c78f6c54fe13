# Runs DECK (text) with `ngspice -b` in folder DIR (made new), one thread, and returns a dict
# of every `name = number` line that it printed. A failed run, an ngspice error line or a
# value that is not a number is an error: nothing is read from a run that did not finish.
proc analysis::run_ngspice {dir deck} {
    file delete -force $dir
    file mkdir $dir
    set f [open [file join $dir run.sp] w]
    puts -nonewline $f $deck
    close $f
    # signoff's compatibility mode, under which the kit's models read as in its runs; a .spiceinit
    # here also keeps any user's own from changing the run.
    set f [open [file join $dir .spiceinit] w]
    puts $f "set ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\nset numdgt=10"
    close $f
    set log [file join $dir run.log]
    if {[catch {exec sh -c "cd '$dir' && OMP_NUM_THREADS=1 ngspice -b run.sp > run.log 2>&1"} err]} {
        error "analysis: ngspice failed in $dir: $err"
    }
    set text [read_text $log "ngspice log"]
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|.*\sfatal\s)} $line]} {
            error "analysis: ngspice in $dir: $line"
        }
        if {[regexp {^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set values $name [number $value "$name printed by ngspice in $dir"]
        }
    }
    if {![string match "*ANALYSIS_DONE*" $text]} {
        error "analysis: ngspice in $dir did not reach the end of its .control"
    }
    return $values
}
