# Reads a sweep file, one instance a line: KIND NAME -option value ...
proc bricks::read_sweep {path} {
    if {![file readable $path]} {
        error "bricks: sweep file '$path' is missing or unreadable"
    }
    set f [open $path r]
    set text [read $f]
    close $f
    set kinds {mirror diffpair resarray mimarray switchrow ladder}
    set cells [dict create]
    set n 0
    foreach line [split $text \n] {
        incr n
        set t [string trim $line]
        if {$t eq "" || [string index $t 0] eq "#"} continue
        if {![info complete $t] || [catch {llength $t} len]} {
            error "bricks: $path:$n: cannot read '$t'"
        }
        lassign $t kind name
        set opts [lrange $t 2 end]
        if {[lsearch -exact $kinds $kind] < 0} {
            error "bricks: $path:$n: unknown kind '$kind' (known: $kinds)"
        }
        if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
            error "bricks: $path:$n: bad cell name '$name'"
        }
        if {[dict exists $cells $name]} {
            error "bricks: $path:$n: cell '$name' is named twice"
        }
        if {[llength $opts] % 2 != 0} {
            error "bricks: $path:$n: options of '$name' do not come in pairs"
        }
        dict set cells $name [dict create kind $kind args $opts]
    }
    if {[dict size $cells] == 0} {
        error "bricks: sweep file '$path' lists no cells"
    }
    return $cells
}
