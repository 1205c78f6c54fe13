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
# Limits: a width that the kit models, l from 0.50 um, 2 units or more, taps inside the chain.

test res-limit-widths-modelled {every width that the kit models for res_xhigh_po is taken} -body {
    lmap w {0.35 0.69 1.41 2.85 5.73} { res_params -w $w -l 2 -units 4 }
} -result {ok ok ok ok ok}

test res-limit-width-0p36-fails {a width of 0.36 um, which the kit does not model, fails} -body {
    res_params -w 0.36 -l 2 -units 4
} -returnCodes error -match glob -result "*0.36 um is not one the kit models*"

test res-limit-width-garbled-fails {a width that is no number fails} -body {
    res_params -w wide -l 2 -units 4
} -returnCodes error -match glob -result "*must be a number*"

test res-limit-l-0p5-taken {l = 0.50 um, the kit's shortest, is taken} -body {
    res_params -w 0.35 -l 0.5 -units 4
} -result ok

test res-limit-l-0p495-fails {l = 0.495 um fails} -body {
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
