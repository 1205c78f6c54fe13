# Paints one rectangle of a Magic layer, corners in microns in any order.
proc bricks::rect {layer x1 y1 x2 y2} {
    set a [ongrid [expr {min($x1, $x2)}]]
    set b [ongrid [expr {min($y1, $y2)}]]
    set c [ongrid [expr {max($x1, $x2)}]]
    set d [ongrid [expr {max($y1, $y2)}]]
    if {$c <= $a || $d <= $b} {
        error "bricks: empty $layer rectangle $x1 $y1 $x2 $y2"
    }
    box values $a $b $c $d
    paint $layer
    return [list $x1 $y1 $x2 $y2]
}
