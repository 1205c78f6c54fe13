# Common-centroid differential pair, a cross-quad of two rows (docs/prims.md, the pair's layout)
proc bricks::diffpair {args} {
    set p [diffpair_params {*}$args]
    units internal
    set type [dict get $p type]
    set w [dict get $p w]; set l [dict get $p l]
    set pcd [expr {$type eq "nmos" ? [rule licon.14] : [rule licon.9]}]
    # The tail, which carries both currents, twice as wide as the other rails
    variable rail_width
    set rw $rail_width
    set gap 0.20
    set tw [expr {2 * $rw}]
    # Between a row and its nearest rail: a strap or a contact head (pcd + contact + licon.8a)
    # and 0.1 um of air; the rails are on metal2 and need no rule from them.
    set margin [expr {$pcd + [rule licon.1] + [rule licon.8a] + 0.10}]

    set rails [dict create]
    set y 0.0
    foreach net {GA_b DB_b DA_b} {
        dict set rails $net [list $y [expr {$y + $rw}]]
        set y [expr {$y + $rw + $gap}]
    }
    set y1 [expr {$y - $gap + $margin}]
    set y [expr {$y1 + $w + $margin}]
    foreach {net width} [list GB_in $rw T $tw GA_in $rw] {
        dict set rails $net [list $y [expr {$y + $width}]]
        set y [expr {$y + $width + $gap}]
    }
    set y2 [expr {$y - $gap + $margin}]
    set y [expr {$y2 + $w + $margin}]
    foreach net {DB_t DA_t GB_t} {
        dict set rails $net [list $y [expr {$y + $rw}]]
        set y [expr {$y + $rw + $gap}]
    }
    set ytop [expr {$y - $gap}]

    lassign [dict get $p rows] lower upper
    set plan1 [mosrow_plan $l [diffpair_units $lower] 1]
    set plan2 [mosrow_plan $l [diffpair_units $upper] 1]
    set straps {{A down} {B up}}
    set r1 [mosrow $type $w $l $y1 $plan1 [dict create DA [dict get $rails DA_b] \
        DB [dict get $rails DB_b] T [dict get $rails T]] "" $straps]
    set r2 [mosrow $type $w $l $y2 $plan2 [dict create DA [dict get $rails DA_t] \
        DB [dict get $rails DB_t] T [dict get $rails T]] "" $straps]

    # Gate buses (A's first, then B's, in each row) leave at the end where their half lies.
    set xmin [dict get $plan1 xmin]
    set xmax [dict get $plan1 xmax]
    lassign [dict get $r1 buses] a1 b1
    lassign [dict get $r2 buses] a2 b2
    gate_connector [dict get $a1 bus] left $xmin [dict get $rails GA_b]
    gate_connector [dict get $b1 bus] right $xmax [dict get $rails GB_in]
    gate_connector [dict get $b2 bus] left $xmin [dict get $rails GB_t]
    gate_connector [dict get $a2 bus] right $xmax [dict get $rails GA_in]

    # Links outside the gate risers, one via pad and m1.2 apart: drains, then gates.
    set half [expr {[rule via.1a]/2.0 + [rule via.4a]}]
    set riser [expr {$half + [rule m1.2]}]
    set pitch [expr {2 * $half + [rule m1.2]}]
    set xl2 [expr {$xmin - $riser - $pitch}]
    set xl3 [expr {$xl2 - $pitch}]
    set xr2 [expr {$xmax + $riser + $pitch}]
    set xr3 [expr {$xr2 + $pitch}]
    rail_link $xl2 [dict get $rails DA_b] [dict get $rails DA_t]
    rail_link $xl3 [dict get $rails GA_b] [dict get $rails GA_in]
    rail_link $xr2 [dict get $rails DB_b] [dict get $rails DB_t]
    rail_link $xr3 [dict get $rails GB_in] [dict get $rails GB_t]

    # Every rail runs the full width, past the outer links' via pads.
    set xl [expr {$xl3 - $half - 0.2}]
    set xr [expr {$xr3 + $half + 0.2}]
    dict for {net r} $rails {
        rect m2 $xl [lindex $r 0] $xr [lindex $r 1]
    }

    set ybot [expr {min(0.0, [dict get $r1 ybot])}]
    set ports [dict get $p ports]
    set ring [device_ring $type [list $xl $ybot $xr $ytop] $ports]

    # Each port on one of its rails: A's on the lower rails, B's on their mirror images above.
    set portboxes [rail_ports $ports $rails $xl $xr $ring {DA DA_b DB DB_t GA GA_b GB GB_t}]

    set fingers {}
    foreach plan [list $plan1 $plan2] yr [list $y1 $y2] row {0 1} {
        foreach f [dict get $plan fingers] {
            if {[dict get $f dummy]} continue
            lappend fingers [dict create dev [dict get $f dev] row $row \
                x [expr {([dict get $f x1] + [dict get $f x2]) / 2.0}] y [expr {$yr + $w / 2.0}]]
        }
    }
    return [dict create bbox [dict get $ring bbox] ports $portboxes \
        pattern [diffpair_pattern $p] params $p fingers $fingers]
}
