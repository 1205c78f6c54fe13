# The root of element I in the union-find list named UPVAR (each entry its parent's index).
proc ringcheck::root {upvar i} {
    upvar 1 $upvar up
    while {[lindex $up $i] != $i} { set i [lindex $up $i] }
    return $i
}
