# Reads and checks the parameters of a unit-resistor array (docs/prims.md, its options)
proc bricks::resarray_params {args} {
    set p [read_options resarray {-w -l -units -taps -dummy -ring} \
        {-taps {} -dummy B -ring 0} {-w -l -units} $args]
    set w [number [dict get $p -w] "resistor width"]
    set models {0.35 0p35 0.69 0p69 1.41 1p41 2.85 2p85 5.73 5p73}
    set model ""
    foreach {mw tag} $models {
        if {abs($w - $mw) < 1e-6} { set w $mw; set model sky130_fd_pr__res_xhigh_po_$tag }
    }
    if {$model eq ""} {
        error "bricks: res_xhigh_po width $w um is not one the kit models\
            ([join [dict keys $models] {, }] um)"
    }
    set l [number [dict get $p -l] "resistor length"]
    ongrid $l 1 "resistor length"
    if {$l < [rule xres.lmin] - 1e-9} {
        error "bricks: res_xhigh_po length $l um is under the kit's minimum [rule xres.lmin] um"
    }
    set body [expr {$l - [rule xres.lext]}]
    if {$body < [rule xres.body] - 1e-9} {
        error "bricks: res_xhigh_po length $l um draws a body of [expr {round($body*1000)/1000.0}] um between\
            the contact heads, under the [rule xres.body] um that Magic's DRC takes (poly.1a); the shortest\
            length is [expr {round(([rule xres.body] + [rule xres.lext])*1000)/1000.0}] um"
    }
    set n [dict get $p -units]
    if {![string is integer -strict $n] || $n < 2} {
        error "bricks: resistor array units must be a whole number of 2 or more, got '$n'"
    }
    set taps {}
    foreach k [dict get $p -taps] {
        if {![string is integer -strict $k]} {
            error "bricks: resistor array tap '$k' is not a whole number"
        }
        if {$k < 1 || $k > $n - 1} {
            error "bricks: resistor array tap $k is beyond the chain (joints 1 to [expr {$n-1}] of $n units)"
        }
        if {[lsearch -exact $taps $k] >= 0} {
            error "bricks: resistor array tap $k is given twice"
        }
        lappend taps $k
    }
    set taps [lsort -integer $taps]
    set dummy [dict get $p -dummy]
    if {![regexp {^[A-Z][A-Z0-9_]*$} $dummy] || [regexp {^T[0-9]+$} $dummy]} {
        error "bricks: resistor array dummy net '$dummy' is no port name (B, LO, HI or a new\
            upper-case name that is not T<number>)"
    }
    set ring [dict get $p -ring]
    if {$ring ni {0 1}} {
        error "bricks: resistor array -ring must be 0 or 1, got '$ring'"
    }
    # Node k of the chain lies k units up from LO: LO, a tap port, an inner joint, HI.
    set nodes {}
    for {set k 0} {$k <= $n} {incr k} {
        if {$k == 0} {
            lappend nodes LO
        } elseif {$k == $n} {
            lappend nodes HI
        } elseif {$k in $taps} {
            lappend nodes T$k
        } else {
            lappend nodes J$k
        }
    }
    set ports [concat HI LO [lmap k $taps {string cat T $k}]]
    if {$dummy ni {B LO HI}} { lappend ports $dummy }
    lappend ports B
    return [dict create w $w l $l units $n taps $taps dummy $dummy ring $ring \
        model $model nodes $nodes ports $ports]
}
