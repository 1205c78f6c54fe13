# Labels a port on a metal shape of the top cell and gives it its place in the .subckt order.
proc bricks::portlabel {name layer box index} {
    lassign $box x1 y1 x2 y2
    box values [ongrid [expr {min($x1,$x2)}]] [ongrid [expr {min($y1,$y2)}]] \
        [ongrid [expr {max($x1,$x2)}]] [ongrid [expr {max($y1,$y2)}]]
    label $name c $layer
    port make $index
}
