# Draws a closed guard ring around the box {x1 y1 x2 y2} (the ring's inner edge), the only body
# tie of the devices inside: P-tap (psd) in the substrate around NMOS, or N-tap (nsd) around
# PMOS with the N-well over the ring and everything inside it (difftap.10 beyond the tap).
# Each side carries a row of contacts (licon.7 from its ends), and li and metal1 cover the
# whole ring with an mcon row on every side. The ring is labelled as the body port.
#   type   ptap or ntap;  box  the inner edge;  net, index  the body port's name and number.
# Returns a dict: outer box, inner box, metal1 ring box (for labels), nwell box if any.
proc bricks::guardring {type box net index} {
    switch -- $type {
        ptap { set tap psd; set tc psc }
        ntap { set tap nsd; set tc nsc }
        default { error "bricks: guard ring type must be ptap or ntap, got '$type'" }
    }
    lassign $box ix1 iy1 ix2 iy2
    set c [rule licon.1]
    # Tap width: a contact with licon.5c on both sides across the ring.
    set t [expr {$c + 2*[rule licon.5c]}]
    set ox1 [expr {$ix1 - $t}]; set oy1 [expr {$iy1 - $t}]
    set ox2 [expr {$ix2 + $t}]; set oy2 [expr {$iy2 + $t}]
    if {$ix2 - $ix1 < 2*$c || $iy2 - $iy1 < 2*$c} {
        error "bricks: guard ring box $box is too small"
    }
    set sides [list \
        [list $ox1 $oy1 $ox2 $iy1] [list $ox1 $iy2 $ox2 $oy2] \
        [list $ox1 $oy1 $ix1 $oy2] [list $ix2 $oy1 $ox2 $oy2]]
    foreach s $sides {
        rect $tap {*}$s
        rect li {*}$s
        rect m1 {*}$s
    }
    # Contact rows: along each side, kept licon.7 plus the tap width from the corners.
    set m [expr {$t + [rule licon.7]}]
    set d [rule licon.5c]
    set rows [list \
        [list [expr {$ox1+$m}] [expr {$oy1+$d}] [expr {$ox2-$m}] [expr {$oy1+$d+$c}]] \
        [list [expr {$ox1+$m}] [expr {$oy2-$d-$c}] [expr {$ox2-$m}] [expr {$oy2-$d}]] \
        [list [expr {$ox1+$d}] [expr {$oy1+$m}] [expr {$ox1+$d+$c}] [expr {$oy2-$m}]] \
        [list [expr {$ox2-$d-$c}] [expr {$oy1+$m}] [expr {$ox2-$d}] [expr {$oy2-$m}]]]
    foreach r $rows {
        rect $tc {*}$r
        rect mcon {*}$r
    }
    set result [dict create outer [list $ox1 $oy1 $ox2 $oy2] inner $box \
        m1 [list $ox1 $oy1 $ix1 $oy2]]
    if {$type eq "ntap"} {
        set n [rule difftap.10]
        set wb [list [expr {$ox1-$n}] [expr {$oy1-$n}] [expr {$ox2+$n}] [expr {$oy2+$n}]]
        rect nwell {*}$wb
        dict set result nwell $wb
    }
    portlabel $net m1 [lindex $sides 2] $index
    return $result
}
