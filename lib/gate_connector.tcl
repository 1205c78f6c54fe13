# Joins a row's li gate bus to the metal2 rail of its net, beside the row: the bus runs on past
# the row's end at x_end, an mcon lifts it to a metal1 riser that climbs (or drops) to the rail,
# and a via1 lands it. The riser stands clear of the row's own metal1 by more than m1.2.
proc bricks::gate_connector {bus side x_end rail} {
    lassign $bus bx1 by1 bx2 by2
    lassign $rail ry1 ry2
    set c [rule licon.1]
    set half [expr {[rule via.1a]/2.0 + [rule via.4a]}]
    set off [expr {$half + [rule m1.2]}]
    if {$side eq "left"} {
        set xc [expr {$x_end - $off}]
        rect li [expr {$xc - $c/2.0}] $by1 $bx1 $by2
    } elseif {$side eq "right"} {
        set xc [expr {$x_end + $off}]
        rect li $bx2 $by1 [expr {$xc + $c/2.0}] $by2
    } else {
        error "bricks: gate connector side must be left or right, got '$side'"
    }
    rect mcon [expr {$xc - $c/2.0}] $by1 [expr {$xc + $c/2.0}] $by2
    set ryc [expr {($ry1 + $ry2) / 2.0}]
    set m5 [rule m1.5]
    rect m1 [expr {$xc - $half}] [expr {min($by1 - $m5, $ryc)}] \
        [expr {$xc + $half}] [expr {max($by2 + $m5, $ryc)}]
    via1 $xc $ryc
    return [expr {$side eq "left" ? $xc - $half : $xc + $half}]
}
