# A row of MOS switches, each device an island of its own, in one guard ring
proc bricks::switchrow {args} {
    set p [switchrow_params {*}$args]
    units internal
    set type [dict get $p type]
    set devices [dict get $p devices]
    set ports [dict get $p ports]
    set pcd [expr {$type eq "nmos" ? [rule licon.14] : [rule licon.9]}]
    set c [rule licon.1]
    set half [expr {[rule via.1a]/2.0 + [rule via.4a]}]
    variable rail_width
    variable rail_pitch
    set rw $rail_width
    set rp $rail_pitch
    # Below a row only the gates' endcaps, above it the straps or contact heads, each with
    # 0.1 um of air before the rails.
    set below [expr {[rule poly.8] + 0.10}]
    set above [expr {$pcd + $c + [rule licon.8a] + 0.10}]
    # Islands stand apart: each gate bus runs on past its island's left end to a metal1 riser in
    # the gap (gate_connector), clear of every drain riser, with m1.2 on both sides of it.
    set gap [expr {max([rule difftap.3], 2*($half + [rule m1.2]))}]

    # Source rails below the row, every other net's above it
    set sources {}
    foreach d $devices { lappend sources [dict get $d source] }
    set low {}; set high {}
    foreach net [lrange $ports 0 end-1] {
        if {$net in $sources} { lappend low $net } else { lappend high $net }
    }
    set rails [dict create]
    set y 0.0
    foreach net $low {
        dict set rails $net [list $y [expr {$y + $rw}]]
        set y [expr {$y + $rp}]
    }
    set y0 [expr {$y - $rp + $rw + $below}]

    # Islands from the left
    set plans {}
    set x 0.0
    set wmax 0.0
    foreach d $devices {
        set f [dict get $d fingers]
        set units {}
        for {set k 0} {$k + 1 < $f} {incr k 2} {
            lappend units [dict create dev [dict get $d name] outer [dict get $d source] \
                middle [dict get $d drain]]
        }
        if {$f % 2} {
            lappend units [dict create dev [dict get $d name] fingers 1 \
                left [dict get $d source] right [dict get $d drain]]
        }
        set plan [mosrow_plan [dict get $d l] $units 0 {} $x]
        lappend plans $plan
        set x [expr {[dict get $plan xmax] + $gap}]
        set wmax [expr {max($wmax, [dict get $d w])}]
    }
    set xmax [dict get [lindex $plans end] xmax]

    # Rails above
    set y [expr {$y0 + $wmax + $above}]
    foreach net $high {
        dict set rails $net [list $y [expr {$y + $rw}]]
        set y [expr {$y + $rp}]
    }
    set ytop [expr {$y - $rp + $rw}]

    # Devices, each gate to its rail on the island's left
    set ybot 0.0
    foreach d $devices plan $plans {
        set r [mosrow $type [dict get $d w] [dict get $d l] $y0 $plan $rails ""]
        gate_connector [dict get $r bus] left [dict get $plan xmin] \
            [dict get $rails [dict get $d gate]]
        set ybot [expr {min($ybot, [dict get $r ybot])}]
        set ytop [expr {max($ytop, [dict get $r ytop])}]
    }
    # Rails run 0.6 um past the row's ends, over the first riser and its via pad.
    set xl -0.6
    set xr [expr {$xmax + 0.6}]
    dict for {net r} $rails {
        rect m2 $xl [lindex $r 0] $xr [lindex $r 1]
    }

    set ring [device_ring $type [list $xl $ybot $xr $ytop] $ports]
    set portboxes [rail_ports $ports $rails $xl $xr $ring]
    set pattern [join [lmap d $devices {string cat [dict get $d name] x [dict get $d fingers]}] " "]
    return [dict create bbox [dict get $ring bbox] ports $portboxes pattern $pattern params $p]
}
