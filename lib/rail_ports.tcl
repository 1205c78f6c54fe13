# Labels a primitive's ports: B on its guard ring's metal1, every other port on the whole of
# a metal2 rail running from x1 to x2, numbered by its place in `ports`. `rails` maps a rail's
# name to {y1 y2}; `railof` maps a port to the rail that carries its label where the two
# names differ. Returns a dict port -> {layer box}.
proc bricks::rail_ports {ports rails x1 x2 ring {railof {}}} {
    set boxes [dict create B [list m1 [dict get $ring m1]]]
    foreach net $ports {
        if {$net eq "B"} continue
        set rail [expr {[dict exists $railof $net] ? [dict get $railof $net] : $net}]
        set r [dict get $rails $rail]
        set pb [list $x1 [lindex $r 0] $x2 [lindex $r 1]]
        portlabel $net m2 $pb [expr {[lsearch -exact $ports $net] + 1}]
        dict set boxes $net [list m2 $pb]
    }
    return $boxes
}
