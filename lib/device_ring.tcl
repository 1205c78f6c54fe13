# Closes the guard ring round a drawn primitive whose contents span the box {x1 y1 x2 y2}: a
# P-tap ring for NMOS, an N-tap ring in an N-well for PMOS, its inner edge clear of the box by
# the widest rule between the ring's layers (tap, li, metal1) and the same layers inside. The
# ring is the body port B, numbered by its place in `ports`. Returns guardring's dict with the
# cell's bounding box added (the N-well's where there is one).
proc bricks::device_ring {type box ports} {
    set clear [expr {max([rule difftap.3], [rule li.3], [rule m1.2])}]
    lassign $box x1 y1 x2 y2
    set inner [list [expr {$x1 - $clear}] [expr {$y1 - $clear}] \
        [expr {$x2 + $clear}] [expr {$y2 + $clear}]]
    set ringtype [expr {$type eq "nmos" ? "ptap" : "ntap"}]
    set ring [guardring $ringtype $inner B [expr {[lsearch -exact $ports B] + 1}]]
    dict set ring bbox [expr {[dict exists $ring nwell] ? [dict get $ring nwell] : [dict get $ring outer]}]
    return $ring
}
