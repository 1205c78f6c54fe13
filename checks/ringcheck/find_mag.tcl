# Finds the .mag file of a used cell as Magic would: in the path written on the use line (its
# $NAME or ${NAME} taken from Magic's Tcl variables or the environment; if relative, from the
# parent file's folder or else from the working folder), then in the parent's folder, then in
# Magic's search path. Returns the file;
# a cell found nowhere is an error, since Magic would go on with an empty cell in its place.
proc ringcheck::find_mag {cell usepath parentdir} {
    set dirs {}
    if {$usepath ne ""} {
        set p [regsub -all {\$\{?([A-Za-z_][A-Za-z0-9_]*)\}?} $usepath {[ringcheck::var \1]}]
        set p [subst -nobackslashes -novariables $p]
        lappend dirs [file join $parentdir $p] [file join [pwd] $p]
    }
    lappend dirs $parentdir
    if {[llength [info commands path]]} {
        foreach d [path search] { lappend dirs [file join $parentdir $d] }
    }
    foreach d $dirs {
        set f [file join $d $cell.mag]
        if {[file isfile $f] && [file readable $f]} { return [file normalize $f] }
    }
    error "use of $cell: no $cell.mag found (looked in [join [lsort -unique $dirs] {, }])"
}
