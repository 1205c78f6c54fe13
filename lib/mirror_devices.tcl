# Every device's share and fingers from a mirror's ratio and A's fingers
proc bricks::mirror_devices {what ratio fingers} {
    if {[catch {llength $ratio} n] || $n < 1 || $n > 8} {
        error "bricks: $what ratio '$ratio' must be a whole number or a list of 2 to 8 of them"
    }
    foreach r $ratio {
        if {![string is integer -strict $r] || $r < 1} {
            error "bricks: $what ratio '$ratio' must hold whole numbers of 1 or more, got '$r'"
        }
    }
    if {$n == 1} { set ratio [list 1 [expr {$ratio}]] }
    if {![string is integer -strict $fingers] || $fingers < 2 || $fingers % 2 != 0} {
        error "bricks: $what fingers must be an even number of 2 or more, got '$fingers'"
    }
    set first [lindex $ratio 0]
    set out {}
    foreach r $ratio d {A B C D E F G H} {
        if {$r eq ""} break
        set f [expr {$fingers * $r / $first}]
        if {($fingers * $r) % $first || $f % 2} {
            error "bricks: $what ratio [join $ratio :] with $fingers fingers of A gives $d\
                [expr {$fingers * $r / double($first)}] fingers, not a whole even number"
        }
        lappend out $f
    }
    return [list [lmap r $ratio {expr {$r}}] $out]
}
