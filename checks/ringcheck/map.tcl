# Maps a box {x1 y1 x2 y2} by the transform T = {a b c d e f} (x' = a x + b y + c,
# y' = d x + e y + f; Magic's 90-degree turns and mirrors) and returns it with x1 < x2, y1 < y2.
proc ringcheck::map {t box} {
    lassign $t a b c d e f
    lassign $box x1 y1 x2 y2
    set xa [expr {$a*$x1 + $b*$y1 + $c}]
    set ya [expr {$d*$x1 + $e*$y1 + $f}]
    set xb [expr {$a*$x2 + $b*$y2 + $c}]
    set yb [expr {$d*$x2 + $e*$y2 + $f}]
    return [list [expr {min($xa,$xb)}] [expr {min($ya,$yb)}] [expr {max($xa,$xb)}] [expr {max($ya,$yb)}]]
}
