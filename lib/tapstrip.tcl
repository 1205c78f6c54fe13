# Draws a straight P-tap strip from x1 to x2 whose top edge is at ytop: the substrate tie of a
# primitive that has no guard ring (a strip is no ring: it encloses nothing). As a ring's side,
# it is one contact wide (licon.5c on both sides), with a contact row kept licon.7 from its
# ends and li and metal1 over the whole strip with an mcon row. It is labelled as the port
# net, numbered index. Returns a dict: outer box, metal1 box (for labels), bbox.
proc bricks::tapstrip {x1 x2 ytop net index} {
    set c [rule licon.1]
    set t [expr {$c + 2*[rule licon.5c]}]
    set y1 [expr {$ytop - $t}]
    set box [list $x1 $y1 $x2 $ytop]
    if {$x2 - $x1 < 2*([rule licon.7] + $c)} {
        error "bricks: tap strip from $x1 to $x2 is too short"
    }
    rect psd {*}$box
    rect li {*}$box
    rect m1 {*}$box
    set d [rule licon.5c]
    set row [list [expr {$x1 + [rule licon.7]}] [expr {$y1 + $d}] \
        [expr {$x2 - [rule licon.7]}] [expr {$y1 + $d + $c}]]
    rect psc {*}$row
    rect mcon {*}$row
    portlabel $net m1 $box $index
    return [dict create outer $box m1 $box bbox $box]
}
