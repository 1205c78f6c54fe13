# Labels an inner net on a metal shape of the top cell, without making it a port: extraction
# names the net after it, so a bench can probe it by the name that the schematic gives.
proc bricks::netlabel {name layer box} {
    lassign $box x1 y1 x2 y2
    box values [ongrid [expr {min($x1,$x2)}]] [ongrid [expr {min($y1,$y2)}]] \
        [ongrid [expr {max($x1,$x2)}]] [ongrid [expr {max($y1,$y2)}]]
    label $name c $layer
}
