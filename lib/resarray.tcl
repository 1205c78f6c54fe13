# Draws a unit-resistor array into the current edit cell (options: docs/prims.md):
# N units of res_xhigh_po side by side as vertical strips, an end dummy beside each end unit,
# at the pitch of the narrowest spacing between precision resistors (poly.2). Each unit is a
# body of l - 0.16 um between two xpc contact heads of licon.1c + 2 x li.5 (Magic's rule for a
# resistor head), li over each head and an mcon row at its outer end under a metal1 pad. The
# units are joined in series by metal1 bars, at the top and the bottom in turn, from LO at the
# foot of unit 1 to HI at unit N. Every port but B is a metal2 rail across the array: the rails
# of joints and ends at the bottom lie below it, those at the top above it, each reached by a
# metal1 riser from its pad and a via1; the riser of a joint stands in the gap between its two
# units, so no unit carries a lead that another lacks; a joint that is no tap is labelled J<k>
# on its bar, as the netlist names it. Each dummy has a metal1 strap from head
# to head, run on to its net's rail (or to the tap, for B). A closed P-tap guard ring (-ring 1)
# or a P-tap strip below the rails is port B, the body of every unit.
# Returns a dict: bbox, ports (name -> {layer box}), pattern, params.
proc bricks::resarray {args} {
    set p [resarray_params {*}$args]
    units internal
    set w [dict get $p w]
    set n [dict get $p units]
    set taps [dict get $p taps]
    set dummy [dict get $p dummy]
    set ports [dict get $p ports]
    set body [expr {[dict get $p l] - [rule xres.lext]}]
    set head [expr {[rule licon.1c] + 2*[rule li.5]}]
    set pitch [expr {$w + [rule poly.2]}]
    set htop [expr {2*$head + $body}]
    set c [rule licon.1]
    set e [rule m1.5]
    # A metal1 pad at each head's outer end: an mcon row across the head, m1.5 round it.
    set pad [expr {$c + 2*$e}]
    set nc [expr {max(1, int(($w - 2*$e + [rule ct.2]) / ($c + [rule ct.2])))}]
    set row [expr {$nc*$c + ($nc-1)*[rule ct.2]}]
    # Risers are as wide as a via1's metal1 pad.
    set rw [expr {[rule via.1a] + 2*[rule via.4a]}]

    # Columns 0 and N+1 are the dummies.
    for {set k 0} {$k <= $n + 1} {incr k} {
        set x0 [expr {$k * $pitch}]
        set x1 [expr {$x0 + $w}]
        rect xpc $x0 0 $x1 $head
        rect xres $x0 $head $x1 [expr {$head + $body}]
        rect xpc $x0 [expr {$head + $body}] $x1 $htop
        foreach {y0 y1 ym} [list 0 $head 0 [expr {$htop - $head}] $htop [expr {$htop - $pad}]] {
            rect li $x0 $y0 $x1 $y1
            set cx [expr {$x0 + ($w - $row)/2.0}]
            for {set i 0} {$i < $nc} {incr i} {
                set mx [expr {$cx + $i*($c + [rule ct.2])}]
                rect mcon $mx [expr {$ym + $e}] [expr {$mx + $c}] [expr {$ym + $e + $c}]
            }
            rect m1 $x0 $ym $x1 [expr {$ym + $pad}]
        }
    }
    # Metal1 bars join unit k to unit k+1: at the top for odd k, at the bottom for even k.
    set joints [dict create]
    for {set k 1} {$k < $n} {incr k} {
        set x0 [expr {$k * $pitch}]
        set x1 [expr {($k + 1) * $pitch + $w}]
        set top [expr {$k % 2}]
        set y0 [expr {$top ? $htop - $pad : 0.0}]
        rect m1 $x0 $y0 $x1 [expr {$y0 + $pad}]
        # An inner joint keeps the schematic's name J<k>, for the benches to probe.
        if {$k ni $taps} { netlabel J$k m1 [list $x0 $y0 $x1 [expr {$y0 + $pad}]] }
        dict set joints $k [list [expr {($k + 1) * $pitch - [rule poly.2]/2.0}] $top]
    }
    # Where each port's rail is reached: x of its riser, and whether at the top.
    set reach [dict create LO [list [expr {$pitch + $w/2.0}] 0] \
        HI [list [expr {$n * $pitch + $w/2.0}] [expr {$n % 2}]]]
    foreach k $taps { dict set reach T$k [dict get $joints $k] }

    # Rails, stacked outward from the array: below, LO, the bottom taps, HI when at the
    # bottom, then a dummy net of its own; above, the top taps, then HI when at the top.
    set below [list LO]
    set above {}
    foreach k $taps {
        if {[lindex [dict get $joints $k] 1]} { lappend above T$k } else { lappend below T$k }
    }
    if {$n % 2} { lappend above HI } else { lappend below HI }
    if {$dummy ni {B LO HI}} { lappend below $dummy }
    set railw 0.30
    set railp 0.50
    set gap 0.30
    set rails [dict create]
    set y [expr {-$gap}]
    foreach net $below {
        dict set rails $net [list [expr {$y - $railw}] $y]
        set y [expr {$y - $railp}]
    }
    set ybot [expr {$y + $railp - $railw}]
    set y [expr {$htop + $gap}]
    foreach net $above {
        dict set rails $net [list $y [expr {$y + $railw}]]
        set y [expr {$y + $railp}]
    }
    set ytop [expr {[llength $above] ? $y - $railp + $railw : $htop + $gap}]
    set xl [expr {-$gap}]
    set xr [expr {($n + 1) * $pitch + $w + $gap}]
    dict for {net r} $rails {
        rect m2 $xl [lindex $r 0] $xr [lindex $r 1]
    }
    # A riser from its pad to the rail, and a via1 on the rail.
    dict for {net r} $reach {
        lassign $r x top
        lassign [dict get $rails $net] ry0 ry1
        set yc [expr {($ry0 + $ry1) / 2.0}]
        set yp [expr {$top ? $htop - $pad : $pad}]
        rect m1 [expr {$x - $rw/2.0}] $yp [expr {$x + $rw/2.0}] $yc
        via1 $x $yc
    }

    # The substrate tie, port B: the ring's inner edge (or the strip) clear of the rails and
    # heads by the widest of difftap.3, li.3 and m1.2, and of the resistors by poly.9.
    set clear [expr {max([rule difftap.3], [rule li.3], [rule m1.2])}]
    set bi [lsearch -exact $ports B]
    if {[dict get $p ring]} {
        set inner [list [expr {$xl - $clear}] [expr {$ybot - $clear}] \
            [expr {$xr + $clear}] [expr {$ytop + $clear}]]
        set tie [guardring ptap $inner B [expr {$bi + 1}]]
        dict set tie bbox [dict get $tie outer]
        set tiey [expr {[lindex $inner 1] - ($c + 2*[rule licon.5c])/2.0}]
    } else {
        set tie [tapstrip $xl $xr [expr {$ybot - $clear}] B [expr {$bi + 1}]]
        set tiey [expr {[lindex [dict get $tie outer] 1] + ($c + 2*[rule licon.5c])/2.0}]
    }
    # The dummies: a strap over each from head to head, run on to the rail of their net.
    foreach k [list 0 [expr {$n + 1}]] {
        set x [expr {$k * $pitch + $w/2.0}]
        if {$dummy eq "B"} {
            set yend $tiey
        } else {
            lassign [dict get $rails $dummy] ry0 ry1
            set yend [expr {($ry0 + $ry1) / 2.0}]
            via1 $x $yend
        }
        rect m1 [expr {$x - $rw/2.0}] [expr {min($yend, 0.0)}] \
            [expr {$x + $rw/2.0}] [expr {max($yend, $htop)}]
    }
    set portboxes [rail_ports $ports $rails $xl $xr $tie]
    set pattern D[string repeat R $n]D
    if {[llength $taps]} { append pattern " taps [join $taps ,]" }
    return [dict create bbox [dict get $tie bbox] ports $portboxes pattern $pattern params $p]
}
