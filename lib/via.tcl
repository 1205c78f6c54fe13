# A via1 at (xc, yc) with its metal1 and metal2 pads. Magic draws a via as its contact area,
# the via.1a cut plus via.4a on every side, and cuts it when it writes GDS; the pads add
# via.5a along y on metal1 and m2.5 along x on metal2 (the enclosure on two opposite sides).
proc bricks::via1 {xc yc} {
    set h [expr {[rule via.1a] / 2.0 + [rule via.4a]}]
    set e1 [expr {[rule via.5a] - [rule via.4a]}]
    set e2 [expr {[rule m2.5] - [rule m2.4]}]
    rect m1 [expr {$xc-$h}] [expr {$yc-$h-$e1}] [expr {$xc+$h}] [expr {$yc+$h+$e1}]
    rect m2 [expr {$xc-$h-$e2}] [expr {$yc-$h}] [expr {$xc+$h+$e2}] [expr {$yc+$h}]
    rect via1 [expr {$xc-$h}] [expr {$yc-$h}] [expr {$xc+$h}] [expr {$yc+$h}]
}

# A via2 at (xc, yc), drawn as via1 is: the via2.1a cut plus via2.4 on every side, metal2 on
# past it by via2.4a along x, metal3 round it to met3.4.
proc bricks::via2 {xc yc} {
    set h [expr {[rule via2.1a] / 2.0 + [rule via2.4]}]
    set e2 [expr {[rule via2.4a] - [rule via2.4]}]
    set e3 [expr {[rule met3.4] - [rule via2.4]}]
    rect m2 [expr {$xc-$h-$e2}] [expr {$yc-$h}] [expr {$xc+$h+$e2}] [expr {$yc+$h}]
    rect m3 [expr {$xc-$h-$e3}] [expr {$yc-$h-$e3}] [expr {$xc+$h+$e3}] [expr {$yc+$h+$e3}]
    rect via2 [expr {$xc-$h}] [expr {$yc-$h}] [expr {$xc+$h}] [expr {$yc+$h}]
}
