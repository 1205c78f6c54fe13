# The sweep file as a generated file's header names it: relative to the project's root ROOT
# when it lies inside it, else by its file name alone, so that no path of a machine is
# written. Sourced by mirror_bias.tcl and pair_bias.tcl.
proc sweep_name {sweep root} {
    set from [file normalize $sweep]
    if {[string first $root/ $from] == 0} {
        return [string range $from [string length $root/] end]
    }
    return [file tail $from]
}
