# The whole text of a file; a missing, unreadable or empty file stops with an error.
proc analysis::read_text {path what} {
    if {![file isfile $path] || ![file readable $path]} {
        error "analysis: $what '$path' is missing or unreadable"
    }
    set f [open $path r]
    set text [read $f]
    close $f
    if {[string trim $text] eq ""} {
        error "analysis: $what '$path' is empty"
    }
    return $text
}
