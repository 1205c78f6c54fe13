# The value of a variable named on a .mag use line: Magic's global Tcl variable (PDKPATH, set
# by the kit's magicrc) or else the environment's; an unknown name is an error.
proc ringcheck::var {name} {
    if {[info exists ::$name]} { return [set ::$name] }
    if {[info exists ::env($name)]} { return $::env($name) }
    error "the variable \$$name on a use line is not set"
}
