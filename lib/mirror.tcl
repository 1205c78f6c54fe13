# Interdigitated current mirror with end dummies, an optional cascode row and split sources
proc bricks::mirror {args} {
    set p [mirror_params {*}$args]
    # Coordinates go to Magic in internal units (the 5 nm grid), and the .mag says so.
    units internal
    set type [dict get $p type]
    set w [dict get $p w]; set l [dict get $p l]
    set cw [dict get $p cascode_w]; set cl [dict get $p cascode_l]
    set split [dict get $p split]
    set cascode [dict get $p cascode]
    set devices [dict get $p devices]
    set drains [dict get $p drains]
    set units [dict get $p units]
    set cascode_units [dict get $p cascode_units]
    set pcd [expr {$type eq "nmos" ? [rule licon.14] : [rule licon.9]}]
    variable rail_width
    variable rail_pitch
    set rw $rail_width
    set rp $rail_pitch
    # Below a row: the dummy gate heads (pcd + contact + licon.8a); above: strap and bus; each
    # with 0.1 um of air before the rails, which are on metal2 and need no rule from them.
    set below [expr {$pcd + [rule licon.1] + [rule licon.8a] + 0.10}]
    set above [expr {$pcd + [rule licon.1] + [rule licon.8] + 0.10}]

    # Rows of units. Rows of one pattern and gate length line up finger by finger: the main
    # row's diffusion breaks where the cascode row's does, and both rows reach one set of X
    # rails. Rows that do not line up each get a set of their own, joined beside the rows, as
    # their strips' metal1 would meet between them.
    set aligned [expr {$cascode && $cascode_units eq $units && $cl == $l}]
    set units1 {}; set units2 {}
    foreach d $units {
        set s [expr {$split ? "S$d" : "S"}]
        if {$cascode} {
            lappend units1 [dict create dev $d outer $s middle X$d]
        } else {
            lappend units1 [dict create dev $d outer $s middle [dict get $drains $d]]
        }
    }
    set upper [expr {$aligned ? "" : "_cascode"}]
    foreach d $cascode_units {
        lappend units2 [dict create dev C$d outer X$d$upper middle [dict get $drains $d]]
    }
    set breaks {}
    if {$aligned} {
        for {set k 0} {$k + 1 < [llength $units]} {incr k} {
            if {[lindex $units $k] ne [lindex $units [expr {$k + 1}]]} { lappend breaks $k }
        }
    }

    # Rails from the bottom up
    set rails [dict create]
    set y 0.0
    set bottom [expr {$split ? [lmap d $devices {string cat S $d}] : {S}}]
    foreach net $bottom {
        dict set rails $net [list $y [expr {$y + $rw}]]
        set y [expr {$y + $rp}]
    }
    set y1 [expr {$y - $rp + $rw + $below}]
    set plan1 [mosrow_plan $l $units1 1 $breaks]
    set y [expr {$y1 + $w + $above}]
    set top [dict values $drains]
    if {$cascode} {
        set middle [lmap d $devices {string cat X $d}]
        if {!$aligned} { lappend middle {*}[lmap d $devices {string cat X $d _cascode}] }
        foreach net $middle {
            dict set rails $net [list $y [expr {$y + $rw}]]
            set y [expr {$y + $rp}]
        }
        set y2 [expr {$y - $rp + $rw + $below}]
        set plan2 [mosrow_plan $cl $units2 1 $breaks]
        set y [expr {$y2 + $cw + $above}]
        lappend top VC
    }
    foreach net $top {
        dict set rails $net [list $y [expr {$y + $rw}]]
        set y [expr {$y + $rp}]
    }
    set ytop [expr {$y - $rp + $rw}]

    # Both rows start at x = 0; rails run 0.6 um past the wider one, over the gate risers and
    # their via pads.
    set xmax [dict get $plan1 xmax]
    if {$cascode} { set xmax [expr {max($xmax, [dict get $plan2 xmax])}] }
    set xl [expr {[dict get $plan1 xmin] - 0.6}]
    set xr [expr {$xmax + 0.6}]
    # Links between the two sets of X rails, in a column each, right of the cascode gate riser.
    set half [expr {[rule via.1a]/2.0 + [rule via.4a]}]
    set pad [expr {[rule via.1a]/2.0 + [rule via.5a]}]
    set pitch [expr {2*$half + [rule m1.2]}]
    set links {}
    if {$cascode && !$aligned} {
        set x [expr {$xmax + $half + [rule m1.2] + $pitch}]
        foreach d $devices {
            lappend links $d $x
            set x [expr {$x + $pitch}]
        }
        set xr [expr {$x - $pitch + $half + 0.6}]
    }
    set r1 [mosrow $type $w $l $y1 $plan1 $rails IN]
    if {$cascode} {
        set r2 [mosrow $type $cw $cl $y2 $plan2 $rails VC]
        # Main gates to IN on the left, cascode gates to VC on the right.
        gate_connector [dict get $r1 bus] left [dict get $plan1 xmin] [dict get $rails IN]
        gate_connector [dict get $r2 bus] right $xmax [dict get $rails VC]
    }
    dict for {net r} $rails {
        rect m2 $xl [lindex $r 0] $xr [lindex $r 1]
    }
    foreach {d x} $links {
        lassign [dict get $rails X$d] a b
        set lower [expr {($a + $b) / 2.0}]
        lassign [dict get $rails X${d}_cascode] a b
        set higher [expr {($a + $b) / 2.0}]
        rect m1 [expr {$x - $half}] [expr {$lower - $pad}] \
            [expr {$x + $half}] [expr {$higher + $pad}]
        via1 $x $lower
        via1 $x $higher
    }

    set ybot [expr {min(0.0, [dict get $r1 ybot])}]
    set ports [dict get $p ports]
    set ring [device_ring $type [list $xl $ybot $xr $ytop] $ports]
    set portboxes [rail_ports $ports $rails $xl $xr $ring]
    set pattern [pattern_text $units]
    set result [dict create bbox [dict get $ring bbox] ports $portboxes pattern $pattern params $p]
    if {$cascode} {
        dict set result cascode_pattern [pattern_text $cascode_units]
    }
    return $result
}
