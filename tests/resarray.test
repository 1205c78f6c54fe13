# The unit-resistor array (lib/resarray*.tcl)

set rbase {-w 0.35 -l 2 -units 4}

# Calls bricks::resarray_params and returns "ok" or its error.
proc res_params {args} {
    if {[catch {bricks::resarray_params {*}$args} err]} { return -code error $err }
    return ok
}

# ---------------------------------------------------------------------------------------------
# Limits: a width that the kit models, l from 0.51 um, 2 units or more, taps inside the chain.

test res-limit-widths-modelled {every width that the kit models for res_xhigh_po is taken} -body {
    lmap w {0.35 0.69 1.41 2.85 5.73} { res_params -w $w -l 2 -units 4 }
} -result {ok ok ok ok ok}

test res-limit-width-0p36-fails {a width of 0.36 um, which the kit does not model, fails} -body {
    res_params -w 0.36 -l 2 -units 4
} -returnCodes error -match glob -result "*0.36 um is not one the kit models*"

test res-limit-width-garbled-fails {a width that is no number fails} -body {
    res_params -w wide -l 2 -units 4
} -returnCodes error -match glob -result "*must be a number*"

test res-limit-l-0p51-taken {l = 0.51 um, a body of 0.35 um, is taken} -body {
    res_params -w 0.35 -l 0.51 -units 4
} -result ok

test res-limit-l-0p505-fails {l = 0.505 um, a body of 0.345 um, fails} -body {
    res_params -w 0.35 -l 0.505 -units 4
} -returnCodes error -result {bricks: res_xhigh_po length 0.505 um draws a body of 0.345 um between the contact heads, under the 0.35 um that Magic's DRC takes (poly.1a); the shortest length is 0.51 um}

# The kit's model takes 0.50 um, but its body of 0.34 um fails Magic's DRC.
test res-limit-l-0p5-fails {l = 0.50 um is refused, naming the shortest length} -body {
    res_params -w 0.35 -l 0.5 -units 4
} -returnCodes error -match glob -result "*body of 0.34 um*poly.1a*shortest length is 0.51 um"

test res-limit-l-0p495-fails {l = 0.495 um, under the model's shortest, fails} -body {
    res_params -w 0.35 -l 0.495 -units 4
} -returnCodes error -match glob -result "*under the kit's minimum*"

test res-limit-l-off-grid-fails {l = 1.0013 um, off the 5 nm grid, fails} -body {
    res_params -w 0.35 -l 1.0013 -units 4
} -returnCodes error -match glob -result "*grid*"

test res-limit-units-1-taken {1 unit is taken, as the reference's RB is one unit} -body {
    res_params -w 0.35 -l 2 -units 1
} -result ok

test res-limit-units-0-fails {0 units fail} -body {
    res_params -w 0.35 -l 2 -units 0
} -returnCodes error -match glob -result "*1 or more*"

test res-limit-units-garbled-fails {units that are no whole number fail} -body {
    res_params -w 0.35 -l 2 -units 2.5
} -returnCodes error -match glob -result "*1 or more, got '2.5'"

test res-limit-tap-last-joint-taken {a tap at joint N-1 is taken} -body {
    res_params {*}$rbase -taps 3
} -result ok

test res-limit-tap-n-fails {a tap at joint N, the end of the chain, fails} -body {
    res_params {*}$rbase -taps 4
} -returnCodes error -match glob -result "*tap 4 is beyond the chain*"

test res-limit-tap-0-fails {a tap at joint 0 fails} -body {
    res_params {*}$rbase -taps 0
} -returnCodes error -match glob -result "*tap 0 is beyond the chain*"

test res-limit-tap-twice-fails {a tap given twice fails} -body {
    res_params {*}$rbase -taps {2 2}
} -returnCodes error -match glob -result "*given twice*"

test res-limit-tap-garbled-fails {a tap that is no whole number fails} -body {
    res_params {*}$rbase -taps {1.5}
} -returnCodes error -match glob -result "*not a whole number*"

test res-limit-dummy-nets {dummies on B, LO, HI or a port of their own are taken} -body {
    lmap d {B LO HI VD} { res_params {*}$rbase -dummy $d }
} -result {ok ok ok ok}

test res-limit-dummy-tap-name-fails {a dummy net named like a tap (T3) fails} -body {
    res_params {*}$rbase -dummy T3
} -returnCodes error -match glob -result "*no port name*"

test res-limit-dummy-joint-name-fails {a dummy net named like a joint (J2) fails} -body {
    res_params {*}$rbase -dummy J2
} -returnCodes error -match glob -result "*no port name*"

test res-limit-ring-2-fails {-ring 2 fails} -body {
    res_params {*}$rbase -ring 2
} -returnCodes error -match glob -result "*-ring must be 0 or 1*"

test res-limit-bad-width-build-writes-nothing {build_cell with a width of 0.36 um writes nothing} -body {
    build_writes res_w0p36 "resarray t_res_w0p36 -w 0.36 -l 2 -units 4"
} -result {1 {}}

test res-limit-tap-n-build-writes-nothing {build_cell with a tap at joint N writes nothing} -body {
    build_writes res_tap4 "resarray t_res_tap4 $rbase -taps 4"
} -result {1 {}}

# Rows: a folded row holds an odd number of units, and the last row at least one.
test res-limit-rows-1-taken {-rows 1 is taken} -body {
    res_params {*}$rbase -rows 1
} -result ok

test res-limit-rows-0-fails {-rows 0 fails} -body {
    res_params {*}$rbase -rows 0
} -returnCodes error -match glob -result "*-rows must be a whole number of 1 or more, got '0'"

test res-limit-rows-garbled-fails {-rows two fails} -body {
    res_params {*}$rbase -rows two
} -returnCodes error -match glob -result "*-rows must be a whole number*"

test res-limit-rows-9-of-9-taken {9 units in 9 rows, one a row, are taken} -body {
    bricks::resarray_params -w 0.35 -l 2 -units 9 -rows 9
} -match glob -result "* rows 9 per_row 1 *"

test res-limit-rows-10-of-9-fails {9 units in 10 rows fail} -body {
    res_params -w 0.35 -l 2 -units 9 -rows 10
} -returnCodes error -match glob -result "*9 units cannot fill 10 rows*"

test res-limit-rows-3-of-9-taken {9 units in 3 rows of 3 are taken} -body {
    bricks::resarray_params -w 0.35 -l 2 -units 9 -rows 3
} -match glob -result "* rows 3 per_row 3 *"

# Four rows of 9 units would be 3, 3, 3 and none: an odd row of 3 leaves the fourth empty.
test res-limit-rows-4-of-9-fails {9 units in 4 rows fail, naming the rows they fill} -body {
    res_params -w 0.35 -l 2 -units 9 -rows 4
} -returnCodes error -result {bricks: resistor array of 9 units cannot fill 4 rows: a folded row holds an odd number of units, here 3, and 9 units fill 3 rows of 3}

test res-limit-rows-even-share-rounds-up {12 units in 2 rows: rows of 7, the last of 5} -body {
    bricks::resarray_params -w 0.35 -l 2 -units 12 -rows 2
} -match glob -result "* rows 2 per_row 7 *"

# Chains: each of 1 unit or more, upper-case nets, the sum equal to -units.
set chained {-w 0.35 -l 2 -units 6 -chains {{3 A C} {2 C D} {1 A D}}}

test res-limit-chains-taken {three chains sharing nets are taken} -body {
    res_params {*}$chained
} -result ok

test res-limit-chain-of-1-taken {a chain of 1 unit is taken} -body {
    res_params -w 0.35 -l 2 -units 3 -chains {{2 A C} {1 C D}}
} -result ok

test res-limit-chain-of-0-fails {a chain of 0 units fails} -body {
    res_params -w 0.35 -l 2 -units 3 -chains {{3 A C} {0 C D}}
} -returnCodes error -match glob -result "*chain '0 C D' must hold a whole number of 1 or more units"

test res-limit-chain-lower-case-net-fails {a lower-case chain net fails} -body {
    res_params -w 0.35 -l 2 -units 3 -chains {{2 A c} {1 c D}}
} -returnCodes error -match glob -result "*chain net 'c' is no port name*"

test res-limit-chain-net-b-fails {a chain net B, the body, fails} -body {
    res_params -w 0.35 -l 2 -units 3 -chains {{2 A B} {1 B D}}
} -returnCodes error -match glob -result "*chain net 'B' is no port name*"

test res-limit-chain-net-joint-name-fails {a chain net named like a joint (J1) fails} -body {
    res_params -w 0.35 -l 2 -units 3 -chains {{2 A J1} {1 J1 D}}
} -returnCodes error -match glob -result "*chain net 'J1' is no port name*"

test res-limit-chain-to-itself-fails {a chain from A to A fails} -body {
    res_params -w 0.35 -l 2 -units 3 -chains {{2 A A} {1 A D}}
} -returnCodes error -match glob -result "*chain '2 A A' runs from A to itself"

test res-limit-chain-two-fields-fails {a chain of two fields fails} -body {
    res_params -w 0.35 -l 2 -units 3 -chains {{2 A} {1 A D}}
} -returnCodes error -match glob -result "*chain '2 A' is not {UNITS LO_NET HI_NET}"

set unclosed "\{2 A C\} \{1 C D"
test res-limit-chains-garbled-fails {a chain list that is no Tcl list fails} -body {
    res_params -w 0.35 -l 2 -units 3 -chains $unclosed
} -returnCodes error -match glob -result "*-chains * is not a list*"

test res-limit-chains-sum-over-fails {chains of 7 units in all with -units 6 fail} -body {
    res_params -w 0.35 -l 2 -units 6 -chains {{4 A C} {2 C D} {1 A D}}
} -returnCodes error -match glob -result "*chains hold 7 units in all, but -units is 6"

test res-limit-chains-sum-under-fails {chains of 5 units in all with -units 6 fail} -body {
    res_params -w 0.35 -l 2 -units 6 -chains {{2 A C} {2 C D} {1 A D}}
} -returnCodes error -match glob -result "*chains hold 5 units in all, but -units is 6"

test res-limit-tap-open-joint-fails {a tap on the open joint 3, between two chains, fails} -body {
    res_params {*}$chained -taps 3
} -returnCodes error -match glob -result "*tap 3 is on an open joint*"

test res-limit-tap-beside-open-joint-taken {taps at joints 2 and 4, beside the open joint 3, are taken} -body {
    res_params {*}$chained -taps {2 4}
} -result ok

test res-limit-chains-dummy-on-chain-net {dummies on a chain's net are taken, with no port of their own} -body {
    dict get [bricks::resarray_params {*}$chained -dummy D] ports
} -result {A C D B}

test res-limit-chain-of-0-build-writes-nothing {build_cell with a chain of 0 units writes nothing} -body {
    build_writes res_chain0 {resarray t_res_chain0 -w 0.35 -l 2 -units 3 -chains {{3 A C} {0 C D}}}
} -result {1 {}}

test res-limit-chain-lower-case-build-writes-nothing {build_cell with a lower-case chain net writes nothing} -body {
    build_writes res_chain_lower {resarray t_res_chain_lower -w 0.35 -l 2 -units 3 -chains {{2 A c} {1 c D}}}
} -result {1 {}}

test res-limit-tap-open-build-writes-nothing {build_cell with a tap on an open joint writes nothing} -body {
    build_writes res_tap_open "resarray t_res_tap_open $chained -taps 3"
} -result {1 {}}

test res-limit-chains-sum-build-writes-nothing {build_cell with chains that disagree with -units writes nothing} -body {
    build_writes res_chain_sum {resarray t_res_chain_sum -w 0.35 -l 2 -units 6 -chains {{4 A C} {2 C D} {1 A D}}}
} -result {1 {}}

test res-limit-rows-build-writes-nothing {build_cell with 9 units in 4 rows writes nothing} -body {
    build_writes res_rows4 {resarray t_res_rows4 -w 0.35 -l 2 -units 9 -rows 4}
} -result {1 {}}

# ---------------------------------------------------------------------------------------------
# Netlist: ports in order, unit k from joint k-1 to joint k, dummies on their net.

test res-netlist-ports-in-order {ports: HI LO, the taps in order, a dummy port of its own, B} -body {
    subckt_ports [bricks::resarray_netlist r_ports {*}$rbase -taps {3 1} -dummy VD]
} -result {HI LO T1 T3 VD B}

test res-netlist-device-lines {one line a unit in series from LO to HI, each dummy on its net} -body {
    device_lines [bricks::resarray_netlist r_lines -w 0.69 -l 5 -units 3 -taps 2 -dummy LO]
} -result [lsort {
    {XR1 LO J1 B sky130_fd_pr__res_xhigh_po_0p69 l=5}
    {XR2 J1 T2 B sky130_fd_pr__res_xhigh_po_0p69 l=5}
    {XR3 T2 HI B sky130_fd_pr__res_xhigh_po_0p69 l=5}
    {XRD1 LO LO B sky130_fd_pr__res_xhigh_po_0p69 l=5}
    {XRD2 LO LO B sky130_fd_pr__res_xhigh_po_0p69 l=5}
}]

test res-netlist-chains-share-nets {chains by the serpentine, an open joint between each two} -body {
    device_lines [bricks::resarray_netlist r_chains {*}$chained -taps 1]
} -result [lsort {
    {XR1 A T1 B sky130_fd_pr__res_xhigh_po_0p35 l=2}
    {XR2 T1 J2 B sky130_fd_pr__res_xhigh_po_0p35 l=2}
    {XR3 J2 C B sky130_fd_pr__res_xhigh_po_0p35 l=2}
    {XR4 C J4 B sky130_fd_pr__res_xhigh_po_0p35 l=2}
    {XR5 J4 D B sky130_fd_pr__res_xhigh_po_0p35 l=2}
    {XR6 A D B sky130_fd_pr__res_xhigh_po_0p35 l=2}
    {XRD1 B B B sky130_fd_pr__res_xhigh_po_0p35 l=2}
    {XRD2 B B B sky130_fd_pr__res_xhigh_po_0p35 l=2}
}]

test res-netlist-chains-ports {ports: the chains' nets as they first appear, the taps, B} -body {
    subckt_ports [bricks::resarray_netlist r_chain_ports -w 0.35 -l 2 -units 4 -taps 3 \
        -chains {{2 NS F} {2 NS VSS}} -dummy VD]
} -result {NS F VSS T3 VD B}

test res-netlist-one-unit {one unit from LO to HI and its two dummies} -body {
    device_lines [bricks::resarray_netlist r_one -w 0.69 -l 12.16 -units 1]
} -result [lsort {
    {XR1 LO HI B sky130_fd_pr__res_xhigh_po_0p69 l=12.16}
    {XRD1 B B B sky130_fd_pr__res_xhigh_po_0p69 l=12.16}
    {XRD2 B B B sky130_fd_pr__res_xhigh_po_0p69 l=12.16}
}]

# Dummies: two a row, and the fill of a short last row (3 rows of 5 for 12 units: 3 more).
foreach {rows units want} {1 5 2 2 10 4 3 12 9} {
    test res-netlist-dummies-rows$rows "$units units in $rows rows: $want dummies" -body {
        llength [lsearch -all -regexp [split [bricks::resarray_netlist r_d \
            -w 0.35 -l 2 -units $units -rows $rows] \n] {^XRD\d+ B B B }]
    } -result $want
}

# ---------------------------------------------------------------------------------------------
# Folding: the pattern of 1, 2 and 3 rows, top row first, fill dummies beyond the last unit.

# The dict that bricks::resarray returns, drawn into a new cell.
proc res_drawn {cell args} {
    if {[lsearch -exact [cellname list allcells] $cell] >= 0} { error "cell $cell is not new" }
    load $cell -silent
    bricks::resarray {*}$args
}

foreach {rows units want} {
    1 4 DRRRRD
    2 10 DRRRRRD/DRRRRRD
    3 12 DRRDDDD/DRRRRRD/DRRRRRD
    4 11 DDRRD/DRRRD/DRRRD/DRRRD
} {
    test res-fold-rows$rows-pattern "$units units in $rows rows draw $want" -body {
        dict get [res_drawn t_res_fold_$rows -w 0.35 -l 2 -units $units -rows $rows] pattern
    } -result $want
}

# ---------------------------------------------------------------------------------------------
# Cells drawn by build_cell: ports in the .subckt's order, joints labelled by their names.

test res-build-ports-of-mag-match-spice {each resistor array's .mag ports follow its .subckt order} -body {
    set out [build_passive]
    set bad {}
    foreach name {small_res_u4_tap2_vd small_res_u3_ring small_res_u9_taps_rows3 small_res_u6_chains_rows2} {
        set order [subckt_ports [read_file [file join $out $name.spice]]]
        set mag [mag_port_order [file join $out $name.mag]]
        if {$mag ne $order} { lappend bad "$name: .mag ports {$mag}, .subckt {$order}" }
    }
    set bad
} -result {}

test res-build-joints-labelled {each joint that is no tap carries a label J<k>, a tap none} -body {
    set out [build_passive]
    set found {}
    foreach name {small_res_u4_tap2_vd small_res_u3_ring} {
        foreach line [split [read_file [file join $out $name.mag]] \n] {
            if {[regexp {^[rf]label\s.*\s(J\d+)$} $line -> j]} { lappend found $name:$j }
        }
    }
    lsort $found
} -result {small_res_u3_ring:J1 small_res_u3_ring:J2 small_res_u4_tap2_vd:J1 small_res_u4_tap2_vd:J3}

test res-build-folded-joints-labelled {folded: each joint that is no tap or open carries J<k>, links too} -body {
    set out [build_passive]
    set found {}
    foreach name {small_res_u9_taps_rows3 small_res_u6_chains_rows2} {
        foreach line [split [read_file [file join $out $name.mag]] \n] {
            if {[regexp {^[rf]label\s.*\s(J\d+)$} $line -> j]} { lappend found $name:$j }
        }
    }
    lsort $found
} -result [lsort {small_res_u9_taps_rows3:J1 small_res_u9_taps_rows3:J3 small_res_u9_taps_rows3:J5
    small_res_u9_taps_rows3:J6 small_res_u9_taps_rows3:J8 small_res_u6_chains_rows2:J1
    small_res_u6_chains_rows2:J3 small_res_u6_chains_rows2:J4}]

# ---------------------------------------------------------------------------------------------
# The shortest unit under Magic's DRC: the array at l = 0.51 um, and the rule that sets it.

# Magic's DRC reasons for what was drawn into a new cell by the script given.
proc res_drc_reasons {cell script} {
    if {[file exists $cell.mag] || [lsearch -exact [cellname list allcells] $cell] >= 0} {
        error "cell $cell is not new: a test would see old layout"
    }
    load $cell -silent
    uplevel #0 $script
    drc_reasons
}

test res-drc-shortest-clean {an array at l = 0.51 um, with taps and a ring, passes Magic's DRC} -body {
    res_drc_reasons t_res_drc_l0p51 {bricks::resarray -w 0.35 -l 0.51 -units 3 -taps 1 -ring 1}
} -result {}

# A lone body between two heads, drawn rectangle by rectangle, 0.34 um and 0.35 um long.
foreach {body tag want} {0.34 0p34 1 0.35 0p35 0} {
    test res-drc-body-$tag "a res_xhigh_po body of $body um is [expr {$want ? {} : {not }}]a poly.1a error" -body {
        set reasons [res_drc_reasons t_res_drc_body_$tag [list apply {{body} {
            bricks::rect xpc 0 0 0.35 0.37
            bricks::rect xres 0 0.37 0.35 [expr {0.37 + $body}]
            bricks::rect xpc 0 [expr {0.37 + $body}] 0.35 [expr {0.74 + $body}]
        }} $body]]
        llength [lsearch -all -glob $reasons "*uhrpoly resistor width*poly.1a*"]
    } -result $want
}

# Folded: taps in each row and on a link (joint 5 ends the first row), a short last row
# filled with dummies on a net of its own, which then has rails in several channels.
test res-drc-folded-taps-clean {13 units in 3 rows, taps in each row and on a link, pass Magic's DRC} -body {
    res_drc_reasons t_res_drc_folded {bricks::resarray -w 0.35 -l 2 -units 13 -rows 3 -taps {2 5 11} -dummy VD}
} -result {}

test res-drc-chains-ring-clean {three chains sharing nets in 2 rows, in a ring, pass Magic's DRC} -body {
    res_drc_reasons t_res_drc_chains {bricks::resarray -w 0.69 -l 1 -units 8 -rows 2 -ring 1 -taps 1 -chains {{3 A C} {4 C D} {1 A D}}}
} -result {}

# A chain that ends on a row's last unit: its HI riser and the next chain's LO riser stand in
# one column and one channel, on different nets.
test res-drc-chain-ends-at-row-end-clean {chains of 3 and 3 in rows of 3 pass Magic's DRC} -body {
    res_drc_reasons t_res_drc_row_end {bricks::resarray -w 0.35 -l 2 -units 6 -rows 2 -chains {{3 A C} {3 D E}}}
} -result {}

test res-netlist-chain-ends-at-row-end {chains of 3 and 3 in rows of 3: A to C, then D to E} -body {
    lmap line [device_lines [bricks::resarray_netlist t -w 0.35 -l 2 -units 6 -rows 2 \
        -chains {{3 A C} {3 D E}}]] { lrange $line 0 3 }
} -result {{XR1 A J1 B} {XR2 J1 J2 B} {XR3 J2 C B} {XR4 D J4 B} {XR5 J4 J5 B} {XR6 J5 E B} {XRD1 B B B} {XRD2 B B B} {XRD3 B B B} {XRD4 B B B}}

# ---------------------------------------------------------------------------------------------
# The reference's three arrays in the sweep, held to design/bmr/sizes.tcl.

if {[info procs analysis::read_sizes] eq ""} { source [file join $::root analysis analysis.tcl] }

# The options of a sweep cell named in OPTS, as the sweep gives them. read_sizes gives every
# size as a real number (1.0 units), so the sizes are compared as %g writes them.
proc res_sweep_options {name opts} {
    set args [dict get [sweep_cells] $name args]
    lmap o $opts { dict get $args $o }
}

test res-sizes-ladder {the ladder: r_w, r_l, the fixed part and trim_bits branches, in a ring} -body {
    set s [analysis::read_sizes [file join $root design bmr sizes.tcl]]
    set bits [dict get $s trim_bits]
    set chains [list [list [dict get $s r_fixed_series] NS F]]
    for {set i 0} {$i < [dict get $s r_fixed_parallel]} {incr i} { lappend chains {1 F VSS} }
    for {set k 0} {$k < $bits} {incr k} { lappend chains [list [expr {2 ** ($bits - 1 - $k)}] NS B$k] }
    set units [expr {[dict get $s r_fixed_series] + [dict get $s r_fixed_parallel] + 2 ** $bits - 1}]
    set want [list [dict get $s r_w] [dict get $s r_l] $units $chains 1]
    set got [res_sweep_options res_w0p35_l9p85_u132_ladder_rows3_ring {-w -l -units -chains -ring}]
    expr {$got eq $want ? "equal" : "sweep {$got} sizes {$want}"}
} -result equal

test res-sizes-rb {RB: rb_units bias units from LO to HI} -body {
    set s [analysis::read_sizes [file join $root design bmr sizes.tcl]]
    set want [lmap v [list bias_r_w bias_r_l rb_units] { format %g [dict get $s $v] }]
    set got [res_sweep_options res_w0p69_l12p16_u1_ring {-w -l -units}]
    expr {$got eq $want ? "equal" : "sweep {$got} sizes {$want}"}
} -result equal

test res-sizes-rbn-filter {RBN to tap T<rbn_units>, then the filter's units up to HI} -body {
    set s [analysis::read_sizes [file join $root design bmr sizes.tcl]]
    set rbn [dict get $s rbn_units]
    set want [lmap v [list [dict get $s bias_r_w] [dict get $s bias_r_l] \
        [expr {$rbn + [dict get $s filt_r_units]}] $rbn] { format %g $v }]
    set got [res_sweep_options res_w0p69_l12p16_u9_tap1_rows3_ring {-w -l -units -taps}]
    expr {$got eq $want ? "equal" : "sweep {$got} sizes {$want}"}
} -result equal
