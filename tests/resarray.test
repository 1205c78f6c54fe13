# The unit-resistor array (lib/resarray*.tcl): its parameters just inside and just past each
# limit, its netlist, and the cells that build_cell draws from tests/cases/sweep_passive.tcl.
# Sourced by tests/all.tcl inside Magic, with its helpers.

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

test res-limit-units-2-taken {2 units are taken} -body {
    res_params -w 0.35 -l 2 -units 2
} -result ok

test res-limit-units-1-fails {1 unit fails} -body {
    res_params -w 0.35 -l 2 -units 1
} -returnCodes error -match glob -result "*2 or more*"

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

test res-limit-ring-2-fails {-ring 2 fails} -body {
    res_params {*}$rbase -ring 2
} -returnCodes error -match glob -result "*-ring must be 0 or 1*"

test res-limit-bad-width-build-writes-nothing {build_cell with a width of 0.36 um writes nothing} -body {
    build_writes res_w0p36 "resarray t_res_w0p36 -w 0.36 -l 2 -units 4"
} -result {1 {}}

test res-limit-tap-n-build-writes-nothing {build_cell with a tap at joint N writes nothing} -body {
    build_writes res_tap4 "resarray t_res_tap4 $rbase -taps 4"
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

# ---------------------------------------------------------------------------------------------
# Cells drawn by build_cell: ports in the .subckt's order, joints labelled by their names.

test res-build-ports-of-mag-match-spice {each resistor array's .mag ports follow its .subckt order} -body {
    set out [build_passive]
    set bad {}
    foreach name {small_res_u4_tap2_vd small_res_u3_ring} {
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

# ---------------------------------------------------------------------------------------------
# The shortest unit under Magic's DRC: the array at l = 0.51 um, and the rule that sets it.

# Magic's DRC reasons for what was drawn into a new cell by the script given.
proc res_drc_reasons {cell script} {
    if {[file exists $cell.mag] || [lsearch -exact [cellname list allcells] $cell] >= 0} {
        error "cell $cell is not new: a test would see old layout"
    }
    load $cell -silent
    uplevel #0 $script
    select top cell
    drc on
    drc check
    drc catchup
    set reasons {}
    foreach {why boxes} [drc listall why] { lappend reasons $why }
    return $reasons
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
