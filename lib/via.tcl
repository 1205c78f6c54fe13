# Vias as Magic draws them, the contact area with its metal pads

# A via1 at (xc, yc): via.5a on metal1 along y, m2.5 on metal2 along x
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
