# Ladder test cell: a resistor array and its switch row as sub-cells, wired together
proc bricks::ladder {args} {
    set p [ladder_params {*}$args]
    units internal
    set top [cellname list self]
    set body [dict get $p body]
    set gap 1.0

    load ${top}_array -silent
    set ra [resarray {*}[dict get $p array_args]]
    load ${top}_switches -silent
    set rs [switchrow {*}[dict get $p switch_args]]
    load $top -silent

    # Switch row below the array, left edges in line
    lassign [dict get $ra bbox] ax1 ay1 ax2 ay2
    lassign [dict get $rs bbox] sx1 sy1 sx2 sy2
    set dx [expr {$ax1 - $sx1}]
    set dy [expr {$ay1 - $gap - $sy2}]
    foreach {cell x y} [list ${top}_array 0 0 ${top}_switches $dx $dy] {
        box values [ongrid $x] [ongrid $y] [ongrid $x] [ongrid $y]
        getcell $cell child 0 0
    }
    select clear
    set shift {apply {{box dx dy} {
        lassign $box x1 y1 x2 y2
        list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]
    }}}
    set array_ports [dict get $ra ports]
    set switch_ports [dict create]
    dict for {n v} [dict get $rs ports] {
        dict set switch_ports $n [list [lindex $v 0] [{*}$shift [lindex $v 1] $dx $dy]]
    }

    # A metal3 strap a shared net, the body net's first
    set nets [concat [list $body] [lsearch -all -inline -not -exact [dict get $p shared] $body]]
    set half [expr {[rule via2.1a] / 2.0 + [rule met3.4]}]
    set strap_pitch [expr {2*$half + [rule met3.2]}]
    set x1 -1e9; set x2 1e9
    foreach n $nets {
        lassign [lindex [dict get $array_ports $n] 1] a1 - a2
        lassign [lindex [dict get $switch_ports $n] 1] s1 - s2
        set x1 [expr {max($x1, $a1, $s1)}]
        set x2 [expr {min($x2, $a2, $s2)}]
    }
    # Clear of the via1 pads at a rail's end
    set margin 0.6
    set x [expr {$x1 + $margin + $half}]
    if {$x + ([llength $nets] - 1) * $strap_pitch + $half > $x2 - $margin} {
        error "bricks: ladder: [llength $nets] straps do not fit over the rails ($x1 to $x2 um)"
    }
    foreach n $nets {
        lassign [lindex [dict get $array_ports $n] 1] - a1 - a2
        lassign [lindex [dict get $switch_ports $n] 1] - s1 - s2
        set y_array [expr {($a1 + $a2) / 2.0}]
        set y_switch [expr {($s1 + $s2) / 2.0}]
        via2 $x $y_array
        via2 $x $y_switch
        rect m3 [expr {$x - $half}] [expr {min($y_array, $y_switch) - $half}] \
            [expr {$x + $half}] [expr {max($y_array, $y_switch) + $half}]
        set x [expr {$x + $strap_pitch}]
    }

    # Each ring to its own sub-cell's body rail
    foreach ports [list $array_ports $switch_ports] {
        lassign [lindex [dict get $ports B] 1] bx1 by1 bx2 by2
        lassign [lindex [dict get $ports $body] 1] rx1 ry1 rx2 ry2
        set xc [expr {($bx1 + $bx2) / 2.0}]
        set yc [expr {($ry1 + $ry2) / 2.0}]
        if {$yc < $by1 || $yc > $by2} {
            error "bricks: ladder: the $body rail does not meet its ring's side"
        }
        via1 $xc $yc
        rect m2 $xc $ry1 [expr {$rx1 + 0.3}] $ry2
    }

    # Ports on copies of their rails
    set i 0
    foreach n [dict get $p ports] {
        incr i
        set owner [expr {[dict exists $array_ports $n] ? $array_ports : $switch_ports}]
        set pb [lindex [dict get $owner $n] 1]
        rect m2 {*}$pb
        portlabel $n m2 $pb $i
        dict set portboxes $n [list m2 $pb]
    }
    set bbox [list [expr {min($ax1, $sx1 + $dx)}] [expr {min($ay1, $sy1 + $dy)}] \
        [expr {max($ax2, $sx2 + $dx)}] [expr {max($ay2, $sy2 + $dy)}]]
    return [dict create bbox $bbox ports $portboxes \
        pattern "[dict get $ra pattern] / [dict get $rs pattern]" params $p]
}
