# Reads and checks the parameters of a unit-resistor array (docs/prims.md, its options)
proc bricks::resarray_params {args} {
    set p [read_options resarray {-w -l -units -taps -dummy -ring -rows -chains} \
        {-taps {} -dummy B -ring 0 -rows 1 -chains {}} {-w -l -units} $args]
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
    if {![string is integer -strict $n] || $n < 1} {
        error "bricks: resistor array units must be a whole number of 1 or more, got '$n'"
    }

    # Chains along the serpentine, each {UNITS LO_NET HI_NET}
    set given [dict get $p -chains]
    if {[catch {llength $given}]} {
        error "bricks: resistor array -chains '$given' is not a list of {UNITS LO_NET HI_NET}"
    }
    set named [llength $given]
    if {!$named} { set given [list [list $n LO HI]] }
    set chains {}
    set sum 0
    foreach chain $given {
        if {[catch {llength $chain} size] || $size != 3} {
            error "bricks: resistor array chain '$chain' is not {UNITS LO_NET HI_NET}"
        }
        lassign $chain count lo hi
        if {![string is integer -strict $count] || $count < 1} {
            error "bricks: resistor array chain '$chain' must hold a whole number of 1 or more units"
        }
        foreach net [list $lo $hi] {
            if {![regexp {^[A-Z][A-Z0-9_]*$} $net] || $net eq "B" || [regexp {^[TJ][0-9]+$} $net]} {
                error "bricks: resistor array chain net '$net' is no port name (an upper-case name\
                    that is neither B, T<number> nor J<number>)"
            }
        }
        if {$lo eq $hi} {
            error "bricks: resistor array chain '$chain' runs from $lo to itself"
        }
        lappend chains [list $count $lo $hi]
        incr sum $count
    }
    if {$sum != $n} {
        error "bricks: resistor array chains hold $sum units in all, but -units is $n"
    }
    # Joint k lies between units k and k+1; it is open where one chain ends and the next begins.
    set open {}
    set k 0
    foreach chain [lrange $chains 0 end-1] {
        incr k [lindex $chain 0]
        lappend open $k
    }

    set taps {}
    foreach k [dict get $p -taps] {
        if {![string is integer -strict $k]} {
            error "bricks: resistor array tap '$k' is not a whole number"
        }
        if {$k < 1 || $k > $n - 1} {
            error "bricks: resistor array tap $k is beyond the chain (joints 1 to [expr {$n-1}] of $n units)"
        }
        if {$k in $open} {
            error "bricks: resistor array tap $k is on an open joint, between two chains"
        }
        if {[lsearch -exact $taps $k] >= 0} {
            error "bricks: resistor array tap $k is given twice"
        }
        lappend taps $k
    }
    set taps [lsort -integer $taps]
    set dummy [dict get $p -dummy]
    if {![regexp {^[A-Z][A-Z0-9_]*$} $dummy] || [regexp {^[TJ][0-9]+$} $dummy]} {
        error "bricks: resistor array dummy net '$dummy' is no port name (B, a chain's net or a new\
            upper-case name that is not T<number> or J<number>)"
    }
    set ring [dict get $p -ring]
    if {$ring ni {0 1}} {
        error "bricks: resistor array -ring must be 0 or 1, got '$ring'"
    }

    # Rows: a folded row holds an odd number of units, so that each row ends at its top and
    # the next row starts at its bottom, one short link above the other.
    set rows [dict get $p -rows]
    if {![string is integer -strict $rows] || $rows < 1} {
        error "bricks: resistor array -rows must be a whole number of 1 or more, got '$rows'"
    }
    if {$rows == 1} {
        set per $n
    } else {
        set per [expr {($n + $rows - 1) / $rows}]
        if {$per % 2 == 0} { incr per }
        if {($rows - 1) * $per >= $n} {
            error "bricks: resistor array of $n units cannot fill $rows rows: a folded row holds an\
                odd number of units, here $per, and $n units fill [expr {($n + $per - 1) / $per}] rows of $per"
        }
    }

    # The ends of each unit: its chain's nets at the chain's ends, else joint names.
    set pins {}
    set k 0
    foreach chain $chains {
        lassign $chain count lo hi
        for {set i 1} {$i <= $count} {incr i} {
            set a [expr {$i == 1 ? $lo : [joint_name $k $taps]}]
            incr k
            set b [expr {$i == $count ? $hi : [joint_name $k $taps]}]
            lappend pins [list $a $b]
        }
    }
    # Ports: HI LO for the single chain, else the chains' nets as they first appear.
    if {$named} {
        set nets {}
        foreach chain $chains {
            foreach net [lrange $chain 1 2] {
                if {$net ni $nets} { lappend nets $net }
            }
        }
    } else {
        set nets {HI LO}
    }
    set ports [concat $nets [lmap k $taps {string cat T $k}]]
    if {$dummy ne "B" && $dummy ni $nets} { lappend ports $dummy }
    lappend ports B
    return [dict create w $w l $l units $n taps $taps dummy $dummy ring $ring \
        model $model chains $chains open $open rows $rows per_row $per pins $pins nets $nets \
        ports $ports]
}

# An inner joint's net: T<k> where it is a tap, else J<k>.
proc bricks::joint_name {k taps} {
    expr {$k in $taps ? "T$k" : "J$k"}
}
