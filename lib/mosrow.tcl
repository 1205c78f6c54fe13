# Draws a row of MOS fingers with shared diffusion (see mosrow_plan) at diffusion bottom y0:
# diffusion, gates, a contact, local interconnect and metal1 on every strip, a via1 where each
# strip's metal1 meets the metal2 rail of its net, the gates of each strap group joined by a
# poly strap with its li bus above or below the diffusion, and each end dummy's gate and both
# its strips tied together on the side away from its neighbour's strap (so the dummy is one
# net, the net of its inner strip).
#   type   nmos or pmos;  w, l  finger width and gate length (checked by the caller)
#   plan   from mosrow_plan;  rails  dict net -> {y1 y2} of metal2 rails above or below the row
#   gate   the net of a diode: where a strip of that net runs across a li bus on its way to its
#          rail, an mcon joins them; "" for none. Otherwise the caller joins each bus to its net.
#   straps strap groups, each {DEVS SIDE}: the active fingers of the devices DEVS (* for all)
#          share one poly strap on SIDE (up or down) of the diffusion. Default {{* up}}. No
#          strap may span a finger of another group; a group of one finger gets a contact head
#          on that finger instead of a strap.
# The sides are drawn as mirror images of each other about the row's middle, so that a row
# drawn with its straps exchanged is the mirror image of the first.
# Returns the plan with the drawn extents ybot ytop, `buses` (for each group in order a dict
# side, strap and bus boxes), and strap and bus of the first group.
proc bricks::mosrow {type w l y0 plan rails gate {straps {{* up}}}} {
    switch -- $type {
        nmos { set diff ndiff; set dc ndc; set pcd [rule licon.14] }
        pmos { set diff pdiff; set dc pdc; set pcd [rule licon.9] }
        default { error "bricks: unknown device type '$type'" }
    }
    set c    [rule licon.1]
    set e    [rule licon.5c]
    set lie  [rule li.5]
    set half [expr {[rule via.1a]/2.0 + [rule via.4a]}]
    # A stub runs over the whole via pad (half-height via.1a/2 + via.5a), so that pads side by
    # side leave no notch.
    set pad [expr {[rule via.1a]/2.0 + [rule via.5a]}]
    set ytop_diff [expr {$y0 + $w}]
    # y of a point d out from the diffusion on a side, and a y range from d1 to d2 out.
    set edge [dict create up $ytop_diff down $y0]
    set sign [dict create up 1 down -1]
    set yout {apply {{edge sign side d} {
        expr {[dict get $edge $side] + [dict get $sign $side] * $d}
    }}}
    set span {apply {{yout edge sign side d1 d2} {
        set a [{*}$yout $edge $sign $side $d1]
        set b [{*}$yout $edge $sign $side $d2]
        list [expr {min($a, $b)}] [expr {max($a, $b)}]
    }}}
    set other [dict create up down down up]

    foreach isl [dict get $plan islands] {
        rect $diff [lindex $isl 0] $y0 [lindex $isl 1] $ytop_diff
    }

    # Strap groups: the active fingers of each, in x order, and its side.
    set fingers [dict get $plan fingers]
    set groups {}
    set group_of {}
    foreach f $fingers { lappend group_of -1 }
    foreach g $straps {
        lassign $g devs side
        if {$side ni {up down}} { error "bricks: strap side must be up or down, got '$side'" }
        set members {}
        for {set i 0} {$i < [llength $fingers]} {incr i} {
            set f [lindex $fingers $i]
            if {[dict get $f dummy]} continue
            if {$devs ne "*" && [lsearch -exact $devs [dict get $f dev]] < 0} continue
            if {[lindex $group_of $i] >= 0} {
                error "bricks: finger $i of device [dict get $f dev] is in two strap groups"
            }
            lset group_of $i [llength $groups]
            lappend members $i
        }
        if {[llength $members] == 0} { error "bricks: strap group {$devs} holds no finger" }
        lappend groups [dict create side $side members $members]
    }
    for {set i 0} {$i < [llength $fingers]} {incr i} {
        set f [lindex $fingers $i]
        if {![dict get $f dummy] && [lindex $group_of $i] < 0} {
            error "bricks: finger $i of device [dict get $f dev] is in no strap group"
        }
    }

    # Each group's strap (or head) and li bus, d out on its side: the pc row at pcd, the
    # strap licon.8 round it. A contact head (on a lone finger or a dummy) is hw either side
    # of the finger's middle and reaches from head_in to head_out out from the diffusion,
    # licon.8a (the one-way enclosure) beyond its pc along y.
    set hw [expr {max($l / 2.0, $c / 2.0 + [rule licon.8])}]
    set head_in [expr {$pcd - [rule licon.8a]}]
    set head_out [expr {$pcd + $c + [rule licon.8a]}]
    set buses {}
    foreach g $groups {
        set side [dict get $g side]
        set members [dict get $g members]
        set fa [lindex $fingers [lindex $members 0]]
        set fz [lindex $fingers [lindex $members end]]
        lassign [{*}$span $yout $edge $sign $side $pcd [expr {$pcd + $c}]] pcy1 pcy2
        if {[llength $members] == 1} {
            set fc [expr {([dict get $fa x1] + [dict get $fa x2]) / 2.0}]
            set sx1 [expr {$fc - $hw}]; set sx2 [expr {$fc + $hw}]
            lassign [{*}$span $yout $edge $sign $side $head_in $head_out] sy1 sy2
            # The bus overlaps the pc by li.5 along x, as a strap's bus does.
            set bx1 [expr {min([dict get $fa x1], $fc - $c/2.0 - [rule li.5])}]
            set bx2 [expr {max([dict get $fa x2], $fc + $c/2.0 + [rule li.5])}]
        } else {
            set sx1 [dict get $fa x1]; set sx2 [dict get $fz x2]
            lassign [{*}$span $yout $edge $sign $side \
                [expr {$pcd - [rule licon.8]}] [expr {$pcd + $c + [rule licon.8]}]] sy1 sy2
            set bx1 $sx1; set bx2 $sx2
        }
        # No finger of another group, and no dummy, may stand under the strap.
        for {set i 0} {$i < [llength $fingers]} {incr i} {
            if {[lsearch -exact $members $i] >= 0} continue
            set f [lindex $fingers $i]
            if {[dict get $f x2] > $sx1 + 1e-9 && [dict get $f x1] < $sx2 - 1e-9} {
                error "bricks: the $side strap of [dict get $fa dev] would cross finger $i"
            }
        }
        rect poly $sx1 $sy1 $sx2 $sy2
        rect li $bx1 $pcy1 $bx2 $pcy2
        lappend buses [dict create side $side strap [list $sx1 $sy1 $sx2 $sy2] \
            bus [list $bx1 $pcy1 $bx2 $pcy2] members $members]
    }

    # Which way each strip runs to its rail (dummy outer strips are tied by li only).
    set outer_of_dummy {}
    foreach f $fingers {
        if {[dict get $f dummy]} { lappend outer_of_dummy [dict get $f outer] }
    }
    set strips [dict get $plan strips]
    set dirs {}
    for {set i 0} {$i < [llength $strips]} {incr i} {
        set s [lindex $strips $i]
        set net [dict get $s net]
        if {[lsearch -exact $outer_of_dummy $i] >= 0} { lappend dirs none; continue }
        if {![dict exists $rails $net]} {
            error "bricks: no rail for net '$net' of strip $i"
        }
        lassign [dict get $rails $net] ry1 ry2
        if {$ry1 >= $ytop_diff} {
            lappend dirs up
        } elseif {$ry2 <= $y0} {
            lappend dirs down
        } else {
            error "bricks: rail of '$net' ($ry1 $ry2) crosses the row"
        }
    }
    # The bus that a diode strip meets on its way to its rail, or -1.
    set diode_bus {apply {{buses s dir gate} {
        if {$gate eq "" || [dict get $s net] ne $gate} { return -1 }
        for {set b 0} {$b < [llength $buses]} {incr b} {
            set bus [lindex $buses $b]
            lassign [dict get $bus bus] bx1 by1 bx2 by2
            if {[dict get $bus side] eq $dir && [dict get $s cx1] >= $bx1 - 1e-9 &&
                [dict get $s cx2] <= $bx2 + 1e-9} { return $b }
        }
        return -1
    }}}

    # Contacts, li and metal1 on every strip.
    for {set i 0} {$i < [llength $strips]} {incr i} {
        set s [lindex $strips $i]
        set cx1 [dict get $s cx1]; set cx2 [dict get $s cx2]; set xc [dict get $s xc]
        foreach col [dict get $s cols] {
            rect $dc [lindex $col 0] [expr {$y0 + $e}] [lindex $col 1] [expr {$ytop_diff - $e}]
        }
        rect li $cx1 [expr {$y0 + $e - $lie}] $cx2 [expr {$ytop_diff - $e + $lie}]
        set dir [lindex $dirs $i]
        if {$dir eq "none"} continue
        foreach col [dict get $s cols] {
            rect mcon [lindex $col 0] [expr {$y0 + $e}] [lindex $col 1] [expr {$ytop_diff - $e}]
        }
        # Metal1 over every column (m1.4 beyond the mcon), at least a via pad wide.
        set mx1 [expr {min($xc - $half, $cx1 - [rule m1.4])}]
        set mx2 [expr {max($xc + $half, $cx2 + [rule m1.4])}]
        lassign [dict get $rails [dict get $s net]] ry1 ry2
        set ryc [expr {($ry1 + $ry2) / 2.0}]
        if {$dir eq "up"} {
            rect m1 $mx1 $y0 $mx2 [expr {$ryc + $pad}]
        } else {
            rect m1 $mx1 [expr {$ryc - $pad}] $mx2 $ytop_diff
        }
        set b [{*}$diode_bus $buses $s $dir $gate]
        if {$b >= 0} {
            lassign [dict get [lindex $buses $b] bus] bx1 by1 bx2 by2
            rect mcon $cx1 $by1 $cx2 $by2
        }
        foreach col [dict get $s cols] {
            via1 [expr {([lindex $col 0] + [lindex $col 1]) / 2.0}] $ryc
        }
    }

    # Gates: each active finger from the endcap on the far side to its strap's outer edge; a
    # pc in every gap between fingers of a group that no diode mcon uses, or on a lone finger.
    set ybot [expr {$y0 - [rule poly.8]}]
    set ytop [expr {$ytop_diff + [rule poly.8]}]
    foreach bus $buses {
        set side [dict get $bus side]
        set members [dict get $bus members]
        lassign [dict get $bus strap] sx1 sy1 sx2 sy2
        lassign [dict get $bus bus] bx1 pcy1 bx2 pcy2
        set far [{*}$yout $edge $sign [dict get $other $side] [rule poly.8]]
        set near [expr {$side eq "up" ? $sy2 : $sy1}]
        foreach i $members {
            set f [lindex $fingers $i]
            rect poly [dict get $f x1] $far [dict get $f x2] $near
        }
        set ybot [expr {min($ybot, $sy1)}]
        set ytop [expr {max($ytop, $sy2)}]
        if {[llength $members] == 1} {
            set f [lindex $fingers [lindex $members 0]]
            set fc [expr {([dict get $f x1] + [dict get $f x2]) / 2.0}]
            rect pc [expr {$fc - $c/2.0}] $pcy1 [expr {$fc + $c/2.0}] $pcy2
            continue
        }
        for {set k 0} {$k + 1 < [llength $members]} {incr k} {
            set gx1 [dict get [lindex $fingers [lindex $members $k]] x2]
            set gx2 [dict get [lindex $fingers [lindex $members [expr {$k+1}]]] x1]
            set used 0
            for {set j 0} {$j < [llength $strips]} {incr j} {
                set s [lindex $strips $j]
                if {[dict get $s x1] >= $gx1 - 1e-9 && [dict get $s x2] <= $gx2 + 1e-9 &&
                    [lindex $dirs $j] eq $side && $gate ne "" &&
                    [dict get $s net] eq $gate} { set used 1 }
            }
            if {$used} continue
            set gc [expr {($gx1 + $gx2) / 2.0}]
            rect pc [expr {$gc - $c/2.0}] $pcy1 [expr {$gc + $c/2.0}] $pcy2
        }
    }

    # Dummies: gate brought to a pc beyond the diffusion on the side away from the strap of
    # the finger beside it, tied by li to both its strips.
    for {set i 0} {$i < [llength $fingers]} {incr i} {
        set f [lindex $fingers $i]
        if {![dict get $f dummy]} continue
        set j [expr {$i == 0 ? 1 : $i - 1}]
        set side [dict get $other [dict get [lindex $buses [lindex $group_of $j]] side]]
        set x1 [dict get $f x1]; set x2 [dict get $f x2]
        set fc [expr {($x1 + $x2) / 2.0}]
        lassign [{*}$span $yout $edge $sign $side $pcd [expr {$pcd + $c}]] tiey1 tiey2
        lassign [{*}$span $yout $edge $sign $side $head_in $head_out] hy1 hy2
        set far [{*}$yout $edge $sign [dict get $other $side] [rule poly.8]]
        rect poly $x1 $far $x2 [expr {$side eq "up" ? $hy2 : $hy1}]
        rect poly [expr {$fc - $hw}] $hy1 [expr {$fc + $hw}] $hy2
        rect pc [expr {$fc - $c/2.0}] $tiey1 [expr {$fc + $c/2.0}] $tiey2
        set so [lindex $strips [dict get $f outer]]
        set si [lindex $strips [dict get $f inner]]
        set lx1 [expr {min([dict get $so cx1], [dict get $si cx1])}]
        set lx2 [expr {max([dict get $so cx2], [dict get $si cx2])}]
        rect li $lx1 $tiey1 $lx2 $tiey2
        # From each strip's contact to the tie.
        set cin [{*}$yout $edge $sign $side [expr {-$e}]]
        foreach s [list $so $si] {
            rect li [dict get $s cx1] $cin [dict get $s cx2] [expr {$side eq "up" ? $tiey2 : $tiey1}]
        }
        set ybot [expr {min($ybot, $hy1)}]
        set ytop [expr {max($ytop, $hy2)}]
    }
    set first [lindex $buses 0]
    return [dict merge $plan [dict create ybot $ybot ytop $ytop buses $buses \
        strap [dict get $first strap] bus [dict get $first bus] dirs $dirs]]
}
