# Formats a cell's SPICE netlist: `.subckt NAME ports`, one line a device, `.ends`.
# Each device is a dict: name, pins (drain gate source body), model, params (ordered pairs).
proc bricks::netlist {name ports devices {comment ""}} {
    if {[llength $ports] == 0} {
        error "bricks: netlist $name has no ports"
    }
    set out ""
    if {$comment ne ""} {
        foreach line [split $comment \n] { append out "* $line\n" }
    }
    append out ".subckt $name [join $ports { }]\n"
    foreach d $devices {
        foreach key {name pins model params} {
            if {![dict exists $d $key]} { error "bricks: device without $key in $name" }
        }
        set line "X[dict get $d name] [join [dict get $d pins] { }] [dict get $d model]"
        foreach {k v} [dict get $d params] { append line " $k=$v" }
        append out $line\n
    }
    append out ".ends $name\n"
    return $out
}
