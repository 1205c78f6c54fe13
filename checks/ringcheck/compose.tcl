# The transform that applies U, then T (both {a b c d e f} as in ringcheck::map).
proc ringcheck::compose {t u} {
    lassign $t a b c d e f
    lassign $u p q r s v w
    return [list [expr {$a*$p + $b*$s}] [expr {$a*$q + $b*$v}] [expr {$a*$r + $b*$w + $c}] \
        [expr {$d*$p + $e*$s}] [expr {$d*$q + $e*$v}] [expr {$d*$r + $e*$w + $f}]]
}
