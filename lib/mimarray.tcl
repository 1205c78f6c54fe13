# Draws a MiM capacitor array into the current edit cell (parameters: see mimarray_params):
# R x C units of cap_mim_m3_1 at the pitch of the narrowest spacing between MiM caps (capm.2a),
# inside a ring of dummy units of the same size, all on one metal3 bottom plate (port BOT)
# that runs capm.2a beyond the ring. Each unit's top plate is reached by one mimcc strip.
# Over every column run metal4 lines at one pitch, shields on the bottom plate's net between
# group wires: S w S w ... S, as many wires for each group as its share of the ratio (1:1:2
# gives A, B, C, C), each unit's strip under its group's first wire. So every group wire has
# the same neighbours at the same spacing, every column holds the same wires, and each
# group's wiring grows with its count as its capacitance does; the shields also keep one
# group's wire off another's. A dummy's strip lies under the first shield. The shields run
# over the whole column to a via3 on the bottom plate at each end; in the two dummy columns
# there are shields only. The wires of groups A, C ... run down, those of B, D ... up, past
# the dummy ring to a metal3 bus a group (port T<letter>), far enough from the plate that
# their sidewall coupling to it stays small; the two sides mirror each other.
# Returns a dict: bbox, ports (name -> {layer box}), pattern, params.
proc bricks::mimarray {args} {
    set p [mimarray_params {*}$args]
    units internal
    set w [dict get $p w]
    set l [dict get $p l]
    set rows [dict get $p rows]
    set cols [dict get $p cols]
    set groups [dict get $p groups]
    set ng [llength $groups]
    set pattern [dict get $p pattern]
    set g5 [rule grid]
    set gap [rule capm.2a]
    set px [expr {$w + $gap}]
    set py [expr {$l + $gap}]
    # Magic's via3 and mimcc: the cut with via3.4 round it; metal4 over it by met4.3 beyond
    # the cut, metal3 by via3.5 in one direction; a mimcc strip kept capm.4 inside the MiM cap.
    set va [expr {[rule via3.1] + 2*[rule via3.4]}]
    set m4e [expr {[rule met4.3] - [rule via3.4]}]
    set m3e [expr {[rule via3.5] - [rule via3.4]}]
    set capin [expr {[rule capm.4] - [rule via3.4]}]
    set ww [expr {max($va + 2*$m4e, [rule met4.1])}]
    # Line places across a unit, from the left: a shield, then each wire followed by a
    # shield. wires(m) is the group of the m-th wire; slot(G) the place of G's first wire.
    set wires {}
    foreach g $groups k [dict get $p ratio] {
        dict set slot $g [expr {2*[llength $wires] + 1}]
        lappend wires {*}[lrepeat $k $g]
    }
    set nl [expr {2*[llength $wires] + 1}]
    set room [expr {$w - 2*$capin - $va}]
    # mimarray_params has checked that the pitch is met4.2 or more between lines.
    set sp [expr {floor($room / ($nl - 1) / $g5 + 1e-6) * $g5}]
    set margin $gap
    set x1 [expr {($cols + 1) * $px + $w}]
    set y1 [expr {($rows + 1) * $py + $l}]
    # Bottom plate: capm.3 round every unit is met within it.
    rect m3 [expr {-$margin}] [expr {-$margin}] [expr {$x1 + $margin}] [expr {$y1 + $margin}]

    for {set i 0} {$i <= $rows + 1} {incr i} {
        for {set j 0} {$j <= $cols + 1} {incr j} {
            set x0 [expr {$j * $px}]
            set y0 [expr {$i * $py}]
            rect mimcap $x0 $y0 [expr {$x0 + $w}] [expr {$y0 + $l}]
            if {$i == 0 || $j == 0 || $i == $rows + 1 || $j == $cols + 1} {
                set s 0
            } else {
                set s [dict get $slot \
                    [string index [lindex $pattern [expr {$rows - $i}]] [expr {$j - 1}]]]
            }
            set xs [expr {$x0 + $capin + $s * $sp}]
            rect mimcc $xs [expr {$y0 + $capin}] [expr {$xs + $va}] [expr {$y0 + $l - $capin}]
        }
    }
    # Shields: every even place of every column, from margin to margin, a via3 to the plate
    # at each end, in the middle of the margin (capm.5 from the units).
    set yv0 [expr {-$margin / 2.0}]
    set yv1 [expr {$y1 + $margin / 2.0}]
    for {set j 0} {$j <= $cols + 1} {incr j} {
        for {set s 0} {$s < $nl} {incr s 2} {
            set xc [expr {$j * $px + $capin + $s * $sp + $va/2.0}]
            rect m4 [expr {$xc - $ww/2.0}] [expr {$yv0 - $va/2.0 - $m4e}] \
                [expr {$xc + $ww/2.0}] [expr {$yv1 + $va/2.0 + $m4e}]
            foreach yv [list $yv0 $yv1] {
                rect via3 [expr {$xc - $va/2.0}] [expr {$yv - $va/2.0}] \
                    [expr {$xc + $va/2.0}] [expr {$yv + $va/2.0}]
            }
        }
    }
    # Buses: A, C ... below, B, D ... above, outward in that order.
    set bw [expr {max($va + 2*$m3e, [rule met3.1])}]
    set bp [expr {$bw + [rule met3.2]}]
    # A bus adds its sidewall coupling to the plate alike to every group, not in proportion
    # to its units: 3 um beyond what capm.11 and met3.3d ask keeps it to about 1 fF.
    set clear [expr {max([rule capm.11], $margin + [rule met3.3d]) + 3.0}]
    set buses [dict create]
    set ylo [expr {-$margin}]
    set yhi [expr {$y1 + $margin}]
    for {set g 0} {$g < $ng} {incr g} {
        set level [expr {$g / 2}]
        if {$g % 2 == 0} {
            set bt [expr {-$clear - $level * $bp}]
            set box [list [expr {-$margin}] [expr {$bt - $bw}] [expr {$x1 + $margin}] $bt]
            set ylo [expr {min($ylo, $bt - $bw)}]
        } else {
            set bb [expr {$y1 + $clear + $level * $bp}]
            set box [list [expr {-$margin}] $bb [expr {$x1 + $margin}] [expr {$bb + $bw}]]
            set yhi [expr {max($yhi, $bb + $bw)}]
        }
        rect m3 {*}$box
        dict set buses [lindex $groups $g] $box
    }
    # Group wires: the odd places of every column of units, from the far row of units to
    # the group's bus.
    for {set j 1} {$j <= $cols} {incr j} {
        set m 0
        foreach g $wires {
            set xc [expr {$j * $px + $capin + (2*$m + 1) * $sp + $va/2.0}]
            incr m
            lassign [dict get $buses $g] bx0 by0 bx1 by1
            set yb [expr {($by0 + $by1) / 2.0}]
            if {[lsearch -exact $groups $g] % 2 == 0} {
                set ya [expr {$rows * $py + $l - $capin + $m4e}]
                set yz [expr {$yb - $va/2.0 - $m4e}]
            } else {
                set ya [expr {$py + $capin - $m4e}]
                set yz [expr {$yb + $va/2.0 + $m4e}]
            }
            rect m4 [expr {$xc - $ww/2.0}] $ya [expr {$xc + $ww/2.0}] $yz
            rect via3 [expr {$xc - $va/2.0}] [expr {$yb - $va/2.0}] \
                [expr {$xc + $va/2.0}] [expr {$yb + $va/2.0}]
        }
    }
    # Ports: each group's bus, and BOT on the plate's left margin, clear of every MiM cap.
    set ports [dict get $p ports]
    set boxes [dict create]
    foreach g $groups {
        set box [dict get $buses $g]
        portlabel T$g m3 $box [expr {[lsearch -exact $ports T$g] + 1}]
        dict set boxes T$g [list m3 $box]
    }
    set box [list [expr {-$margin}] [expr {-$margin}] [expr {-$margin/2.0}] [expr {$y1 + $margin}]]
    portlabel BOT m3 $box [llength $ports]
    dict set boxes BOT [list m3 $box]
    set bbox [list [expr {-$margin}] $ylo [expr {$x1 + $margin}] $yhi]
    return [dict create bbox $bbox ports $boxes pattern [join $pattern /] params $p]
}
