# A switch row's netlist: one device line each, m = its fingers
proc bricks::switchrow_netlist {name args} {
    set p [switchrow_params {*}$args]
    set devs {}
    foreach d [dict get $p devices] {
        lappend devs [dict create name [dict get $d name] \
            pins [list [dict get $d drain] [dict get $d gate] [dict get $d source] B] \
            model [dict get $d model] \
            params [list W [dict get $d w] L [dict get $d l] m [dict get $d fingers]]]
    }
    set comment "$name: [dict get $p type] switch row of [llength $devs]\
        device[expr {[llength $devs] == 1 ? {} : {s}}]\nwritten by bricks::switchrow_netlist from its parameters"
    return [netlist $name [dict get $p ports] $devs $comment]
}
