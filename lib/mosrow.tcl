# Draws a row of MOS fingers with shared diffusion (see mosrow_plan) at diffusion bottom y0:
# diffusion, gates, a contact, local interconnect and metal1 on every strip, a via1 where each
# strip's metal1 meets the metal2 rail of its net, the gates of the active fingers joined by a
# poly strap with its li bus above the diffusion, and each end dummy's gate and both its strips
# tied together below the diffusion (so the dummy is one net, the net of its inner strip).
#   type   nmos or pmos;  w, l  finger width and gate length (checked by the caller)
#   plan   from mosrow_plan;  rails  dict net -> {y1 y2} of metal2 rails above or below the row
#   gate   the net of the active gates; where a strip of that net runs up across the li bus,
#          an mcon joins them (a diode connection); else the caller joins the bus to its net.
# Returns the plan with the drawn extents: ybot ytop, strap and bus boxes.
proc bricks::mosrow {type w l y0 plan rails gate} {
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

    foreach isl [dict get $plan islands] {
        rect $diff [lindex $isl 0] $y0 [lindex $isl 1] $ytop_diff
    }

    # Gate strap and li bus above the diffusion; pc sits licon.14 (licon.9 on pdiff) off it.
    set pcy1 [expr {$ytop_diff + $pcd}]
    set pcy2 [expr {$pcy1 + $c}]
    set sy1 [expr {$pcy1 - [rule licon.8]}]
    set sy2 [expr {$pcy2 + [rule licon.8]}]
    set active {}
    foreach f [dict get $plan fingers] {
        if {![dict get $f dummy]} { lappend active $f }
    }
    set ax1 [dict get [lindex $active 0] x1]
    set ax2 [dict get [lindex $active end] x2]
    rect poly $ax1 $sy1 $ax2 $sy2
    rect li $ax1 $pcy1 $ax2 $pcy2

    # Which way each strip runs to its rail (dummy outer strips are tied by li only).
    set outer_of_dummy {}
    foreach f [dict get $plan fingers] {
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
        if {$ry1 >= $sy2} {
            lappend dirs up
        } elseif {$ry2 <= $y0} {
            lappend dirs down
        } else {
            error "bricks: rail of '$net' ($ry1 $ry2) crosses the row"
        }
    }

    # Contacts, li and metal1 on every strip.
    set ybot [expr {$y0 - [rule poly.8]}]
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
            if {[dict get $s net] eq $gate} {
                rect mcon $cx1 $pcy1 $cx2 $pcy2
            }
        } else {
            rect m1 $mx1 [expr {$ryc - $pad}] $mx2 $ytop_diff
        }
        foreach col [dict get $s cols] {
            via1 [expr {([lindex $col 0] + [lindex $col 1]) / 2.0}] $ryc
        }
    }

    # Gates: active fingers up to the strap; a pc in every gap between active fingers that no
    # diode mcon uses.
    set fingers [dict get $plan fingers]
    for {set i 0} {$i < [llength $fingers]} {incr i} {
        set f [lindex $fingers $i]
        set x1 [dict get $f x1]; set x2 [dict get $f x2]
        if {[dict get $f dummy]} continue
        rect poly $x1 [expr {$y0 - [rule poly.8]}] $x2 $sy2
    }
    for {set i 0} {$i + 1 < [llength $active]} {incr i} {
        set gx1 [dict get [lindex $active $i] x2]
        set gx2 [dict get [lindex $active [expr {$i+1}]] x1]
        set used 0
        for {set k 0} {$k < [llength $strips]} {incr k} {
            set s [lindex $strips $k]
            if {[dict get $s x1] >= $gx1 - 1e-9 && [dict get $s x2] <= $gx2 + 1e-9 &&
                [lindex $dirs $k] eq "up" && [dict get $s net] eq $gate} { set used 1 }
        }
        if {$used} continue
        set gc [expr {($gx1 + $gx2) / 2.0}]
        rect pc [expr {$gc - $c/2.0}] $pcy1 [expr {$gc + $c/2.0}] $pcy2
    }

    # Dummies: gate brought down to a pc under the diffusion, tied by li to both its strips.
    set tiey2 [expr {$y0 - $pcd}]
    set tiey1 [expr {$tiey2 - $c}]
    foreach f $fingers {
        if {![dict get $f dummy]} continue
        set x1 [dict get $f x1]; set x2 [dict get $f x2]
        set fc [expr {($x1 + $x2) / 2.0}]
        set hw [expr {max(($x2 - $x1) / 2.0, $c/2.0 + [rule licon.8])}]
        set hy1 [expr {$tiey1 - [rule licon.8a]}]
        rect poly $x1 $hy1 $x2 [expr {$ytop_diff + [rule poly.8]}]
        rect poly [expr {$fc - $hw}] $hy1 [expr {$fc + $hw}] [expr {$tiey2 + [rule licon.8a]}]
        rect pc [expr {$fc - $c/2.0}] $tiey1 [expr {$fc + $c/2.0}] $tiey2
        set so [lindex $strips [dict get $f outer]]
        set si [lindex $strips [dict get $f inner]]
        set lx1 [expr {min([dict get $so cx1], [dict get $si cx1])}]
        set lx2 [expr {max([dict get $so cx2], [dict get $si cx2])}]
        rect li $lx1 $tiey1 $lx2 $tiey2
        foreach s [list $so $si] {
            rect li [dict get $s cx1] $tiey1 [dict get $s cx2] [expr {$y0 + $e}]
        }
        set ybot [expr {min($ybot, $hy1)}]
    }
    return [dict merge $plan [dict create ybot $ybot ytop $sy2 \
        strap [list $ax1 $sy1 $ax2 $sy2] bus [list $ax1 $pcy1 $ax2 $pcy2] dirs $dirs]]
}
