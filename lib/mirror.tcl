# Draws an interdigitated current mirror into the current edit cell (parameters: see
# mirror_params). One row of fingers with shared diffusion, end dummies on the source of the
# unit beside them, sources down to metal2 rails below, drains up to rails above, the gates on
# a poly strap whose li bus meets the input drain (the diode). With -cascode, a second row of
# the same pattern stands above, the diffusion broken between unlike units in both rows so
# that their fingers line up; its gates go to VC and the main gates to IN. A guard ring
# (P-tap for NMOS, N-tap in an N-well for PMOS) closes round it all as port B.
# Returns a dict: bbox, ports (name -> {layer box}), pattern, devices.
proc bricks::mirror {args} {
    set p [mirror_params {*}$args]
    # Coordinates go to Magic in internal units (the 5 nm grid), and the .mag says so.
    units internal
    set type [dict get $p type]
    set w [dict get $p w]; set l [dict get $p l]
    set split [dict get $p split]
    set cascode [dict get $p cascode]
    set pcd [expr {$type eq "nmos" ? [rule licon.14] : [rule licon.9]}]
    # Metal2 rails: wider than a via1 pad (via.1a + 2 x m2.4 = 0.26) to keep their resistance
    # low, m2.2 and more apart.
    set rw 0.30
    set rp 0.50
    # Below a row: the dummy gate heads (pcd + contact + licon.8a); above: strap and bus; each
    # with 0.1 um of air before the rails, which are on metal2 and need no rule from them.
    set below [expr {$pcd + [rule licon.1] + [rule licon.8a] + 0.10}]
    set above [expr {$pcd + [rule licon.1] + [rule licon.8] + 0.10}]

    set units1 {}; set units2 {}; set breaks {}
    set n [llength [dict get $p units]]
    for {set k 0} {$k < $n} {incr k} {
        set d [lindex [dict get $p units] $k]
        set s [expr {$split ? "S$d" : "S"}]
        set io [expr {$d eq "A" ? "IN" : "OUT"}]
        if {$cascode} {
            lappend units1 [dict create dev $d outer $s middle X$d]
            lappend units2 [dict create dev C$d outer X$d middle $io]
            if {$k + 1 < $n && [lindex [dict get $p units] [expr {$k+1}]] ne $d} {
                lappend breaks $k
            }
        } else {
            lappend units1 [dict create dev $d outer $s middle $io]
        }
    }

    # Rails from the bottom up.
    set rails [dict create]
    set y 0.0
    set bottom [expr {$split ? {SA SB} : {S}}]
    foreach net $bottom {
        dict set rails $net [list $y [expr {$y + $rw}]]
        set y [expr {$y + $rp}]
    }
    set y1 [expr {$y - $rp + $rw + $below}]
    set plan1 [mosrow_plan $l $units1 1 $breaks]
    set y [expr {$y1 + $w + $above}]
    if {$cascode} {
        foreach net {XA XB} {
            dict set rails $net [list $y [expr {$y + $rw}]]
            set y [expr {$y + $rp}]
        }
        set y2 [expr {$y - $rp + $rw + $below}]
        set plan2 [mosrow_plan $l $units2 1 $breaks]
        set y [expr {$y2 + $w + $above}]
        set top {IN OUT VC}
    } else {
        set top {IN OUT}
    }
    foreach net $top {
        dict set rails $net [list $y [expr {$y + $rw}]]
        set y [expr {$y + $rp}]
    }
    set ytop [expr {$y - $rp + $rw}]

    set r1 [mosrow $type $w $l $y1 $plan1 $rails IN]
    # Rails run 0.6 um past the row's ends, over the gate risers and their via pads.
    set xl [expr {[dict get $plan1 xmin] - 0.6}]
    set xr [expr {[dict get $plan1 xmax] + 0.6}]
    if {$cascode} {
        set r2 [mosrow $type $w $l $y2 $plan2 $rails VC]
        # Main gates to IN on the left, cascode gates to VC on the right.
        gate_connector [dict get $r1 bus] left [dict get $plan1 xmin] [dict get $rails IN]
        gate_connector [dict get $r2 bus] right [dict get $plan2 xmax] [dict get $rails VC]
    }
    dict for {net r} $rails {
        rect m2 $xl [lindex $r 0] $xr [lindex $r 1]
    }

    set ybot [expr {min(0.0, [dict get $r1 ybot])}]
    set ports [dict get $p ports]
    set ring [device_ring $type [list $xl $ybot $xr $ytop] $ports]

    set portboxes [rail_ports $ports $rails $xl $xr $ring]
    set pattern D[join [lmap u [dict get $p units] {string repeat $u 2}] ""]D
    return [dict create bbox [dict get $ring bbox] ports $portboxes pattern $pattern params $p]
}
