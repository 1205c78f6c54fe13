# Joins two metal2 rails of one net with a metal1 riser at x and a via1 on each rail; the
# riser crosses the rails between them on metal1 without touching them.
proc bricks::rail_link {x rail1 rail2} {
    set h [expr {[rule via.1a]/2.0 + [rule via.4a]}]
    set y1 [expr {([lindex $rail1 0] + [lindex $rail1 1]) / 2.0}]
    set y2 [expr {([lindex $rail2 0] + [lindex $rail2 1]) / 2.0}]
    rect m1 [expr {$x - $h}] [expr {min($y1, $y2)}] [expr {$x + $h}] [expr {max($y1, $y2)}]
    via1 $x $y1
    via1 $x $y2
}
