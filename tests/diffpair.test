# Tests of the common-centroid differential pair (lib/diffpair*.tcl) and of the row features
# it added to mosrow: sourced by tests/all.tcl inside Magic, with its helpers in scope.

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8

# Draws a pair into a new, empty cell of the running Magic and extracts it with Magic's own
# extractor into build/tests/diffpair/CELL.ext. Returns the path of the .ext file.
proc pair_extract {cell args} {
    if {[lsearch -exact [cellname list allcells] $cell] >= 0} { error "cell $cell is not new" }
    load $cell -silent
    bricks::diffpair {*}$args
    set dir [file join $::scratch diffpair]
    file mkdir $dir
    extract path $dir
    extract all
    set ext [file join $dir $cell.ext]
    if {![file exists $ext]} { error "Magic wrote no $ext" }
    return $ext
}

# The node lines of an .ext file: name -> the list of area and perimeter of each resistance
# class (Magic's `node "NAME" R C x y type a1 p1 a2 p2 ...`). A file without node lines, or
# a node line that does not parse, is an error.
proc ext_nodes {ext} {
    set nodes [dict create]
    foreach line [split [read_file $ext] \n] {
        if {![string match "node *" $line]} continue
        if {![regexp {^node "([^"]+)" (\S+) (\S+) (\S+) (\S+) (\S+) ((?:\d+ ?)+)$} $line \
                -> name r c x y type classes]} {
            error "unparsed node line in $ext: $line"
        }
        dict set nodes $name $classes
    }
    if {[dict size $nodes] == 0} { error "no node lines in $ext" }
    return $nodes
}

# The MOS devices of an .ext file: a list of {x y gate t1 t2} (t2 empty where Magic found the
# two sides of a dummy on one node and gave it one terminal).
proc ext_devices {ext} {
    set devs {}
    foreach line [split [read_file $ext] \n] {
        if {![string match "device *" $line]} continue
        set q [regexp -all -inline {"[^"]*"} $line]
        if {![regexp {^device \S+ \S+ (-?\d+) (-?\d+) } $line -> x y] || [llength $q] < 3} {
            error "unparsed device line in $ext: $line"
        }
        set names [lmap n $q {string trim $n \"}]
        lappend devs [list $x $y [lindex $names 1] [lindex $names 2] [lindex $names 3]]
    }
    return $devs
}

# Compares two nodes' areas and perimeters class by class; returns the classes that differ.
proc classes_differ {nodes a b} {
    set ca [dict get $nodes $a]
    set cb [dict get $nodes $b]
    if {[llength $ca] != [llength $cb]} { return "$a and $b have different class counts" }
    set out {}
    for {set i 0} {$i < [llength $ca]} {incr i} {
        if {[lindex $ca $i] != [lindex $cb $i]} {
            lappend out "value $i: $a [lindex $ca $i], $b [lindex $cb $i]"
        }
    }
    return $out
}

# Calls bricks::diffpair in a new cell and returns its error (or "no error").
proc diffpair_error {cell args} {
    if {[lsearch -exact [cellname list allcells] $cell] >= 0} { error "cell $cell is not new" }
    load $cell -silent
    if {[catch {bricks::diffpair {*}$args} err]} { return -code error $err }
    return "no error"
}

# ---------------------------------------------------------------------------------------------
# Netlist: ports in order, one line for each device with m = fingers a side.

test diffpair-netlist-ports-in-order {a pair's .subckt ports are DA DB GA GB T B} -body {
    subckt_ports [bricks::diffpair_netlist p_ports -type nmos -w 4 -l 0.5 -fingers 8]
} -result {DA DB GA GB T B}

test diffpair-netlist-device-lines {A and B: drain, gate, source on T, body B, m = fingers} -body {
    device_lines [bricks::diffpair_netlist p_lines -type pmos -w 2 -l 0.5 -fingers 4]
} -result [lsort [list \
    "XA DA GA T B $pfet W=2 L=0.5 m=4" \
    "XB DB GB T B $pfet W=2 L=0.5 m=4"]]

# ---------------------------------------------------------------------------------------------
# Strip nets of a row: the middle strip is the tail, then drain and tail alternate outwards.

test diffpair-units-strip-nets {diffpair_units: T in the middle, alternating out, A left of B} -body {
    set out {}
    foreach row {{A B} {A A B B} {A A A B B B} {B B A A}} {
        set nets {}
        foreach u [bricks::diffpair_units $row] {
            if {[llength $nets] == 0} { lappend nets [dict get $u left] }
            lappend nets [dict get $u middle] [dict get $u right]
        }
        lappend out [join $nets ,]
    }
    set out
} -result {DA,T,DB T,DA,T,DB,T DA,T,DA,T,DB,T,DB T,DB,T,DA,T}

test diffpair-units-odd-row-fails {diffpair_units of an odd row fails} -body {
    bricks::diffpair_units {A A B}
} -returnCodes error -match glob -result "*even*"

# ---------------------------------------------------------------------------------------------
# Limits: each checked parameter just past its limit fails and writes nothing; just inside, it
# draws.

set pbase {-type nmos -w 0.42 -l 0.15 -fingers 2}

test diffpair-limit-smallest-draws {W = 0.42, L = 0.15, 2 fingers a side draws} -body {
    diffpair_error t_pair_small {*}$pbase
} -result "no error"

test diffpair-limit-w-0p415-fails {W = 0.415 um, under the kit's minimum, fails} -body {
    diffpair_error t_pair_w0p415 {*}$pbase -w 0.415
} -returnCodes error -match glob -result "*minimum*"

test diffpair-limit-w-0p415-writes-nothing {build_cell with W = 0.415 writes nothing} -body {
    build_writes pair_w0p415 "diffpair t_pair_w0p415 $pbase -w 0.415"
} -result {1 {}}

test diffpair-limit-l-0p145-fails {L = 0.145 um, under poly.1a, fails} -body {
    diffpair_error t_pair_l0p145 {*}$pbase -l 0.145
} -returnCodes error -match glob -result "*minimum*"

test diffpair-limit-l-0p145-writes-nothing {build_cell with L = 0.145 writes nothing} -body {
    build_writes pair_l0p145 "diffpair t_pair_l0p145 $pbase -l 0.145"
} -result {1 {}}

test diffpair-limit-fingers-odd-fails {3 fingers a side (odd: half in each row) fails} -body {
    diffpair_error t_pair_f3 {*}$pbase -fingers 3
} -returnCodes error -match glob -result "*fingers*"

test diffpair-limit-fingers-odd-writes-nothing {build_cell with 3 fingers writes nothing} -body {
    build_writes pair_f3 "diffpair t_pair_f3 $pbase -fingers 3"
} -result {1 {}}

test diffpair-limit-fingers-0-fails {0 fingers fails} -body {
    diffpair_error t_pair_f0 {*}$pbase -fingers 0
} -returnCodes error -match glob -result "*fingers*"

test diffpair-limit-type-unknown-fails {an unknown device type fails and names it} -body {
    diffpair_error t_pair_nokit {*}$pbase -type nfet_nokit
} -returnCodes error -match glob -result "*nfet_nokit*"

test diffpair-limit-type-unknown-writes-nothing {build_cell with an unknown type writes nothing} -body {
    build_writes pair_nokit "diffpair t_pair_nokit $pbase -type nfet_nokit"
} -result {1 {}}

test diffpair-limit-w-off-grid-fails {W = 0.4213 um, off the 5 nm grid, fails} -body {
    diffpair_error t_pair_offgrid {*}$pbase -w 0.4213
} -returnCodes error -match glob -result "*grid*"

test diffpair-limit-unknown-option-fails {an unknown option (a mirror's -ratio) fails and names it} -body {
    diffpair_error t_pair_ratio {*}$pbase -ratio 2
} -returnCodes error -match glob -result "*-ratio*"

test diffpair-limit-missing-value-fails {an option without its value fails} -body {
    diffpair_error t_pair_novalue -type nmos -w 0.42 -l 0.15 -fingers
} -returnCodes error -match glob -result "*pairs*"

test diffpair-limit-missing-option-fails {a pair without -w fails and names it} -body {
    diffpair_error t_pair_now -type nmos -l 0.15 -fingers 2
} -returnCodes error -match glob -result "*-w*"

# ---------------------------------------------------------------------------------------------
# The drawn pair, as Magic's extractor reads it.

# Drawn once each: the smallest NMOS (one finger a row, contact heads), an odd row (3 fingers
# a row, drain strips at the row ends) and a PMOS pair of 4 fingers a row in its N-well.
set pair_cases {
    t_pair_ext_f2  {-type nmos -w 0.42 -l 0.15 -fingers 2}
    t_pair_ext_f6  {-type nmos -w 1 -l 1 -fingers 6}
    t_pair_ext_p8  {-type pmos -w 4 -l 0.5 -fingers 8}
}
set pair_ext [dict create]
foreach {cell opts} $pair_cases {
    dict set pair_ext $cell [pair_extract $cell {*}$opts]
}

test diffpair-drawn-common-centroid {A's and B's extracted gates have one centroid, in x and y} -body {
    set bad {}
    foreach {cell opts} $pair_cases {
        set sum [dict create GA {0 0 0} GB {0 0 0}]
        foreach d [ext_devices [dict get $pair_ext $cell]] {
            lassign $d x y g
            if {$g ni {GA GB}} continue
            lassign [dict get $sum $g] sx sy n
            dict set sum $g [list [expr {$sx + $x}] [expr {$sy + $y}] [expr {$n + 1}]]
        }
        lassign [dict get $sum GA] ax ay an
        lassign [dict get $sum GB] bx by bn
        set f [dict get $opts -fingers]
        if {$an != $f || $bn != $f} { lappend bad "$cell: $an A and $bn B fingers, not $f each"; continue }
        # Whole numbers: ax/an == bx/bn exactly.
        if {$ax * $bn != $bx * $an || $ay * $bn != $by * $an} {
            lappend bad "$cell: A at ($ax, $ay)/$an, B at ($bx, $by)/$bn"
        }
    }
    set bad
} -result {}

test diffpair-drawn-cross-quad {each row holds fingers of both A and B, and A is left of B in one row only} -body {
    set bad {}
    foreach {cell opts} $pair_cases {
        set rows [dict create]
        foreach d [ext_devices [dict get $pair_ext $cell]] {
            lassign $d x y g
            if {$g ni {GA GB}} continue
            dict lappend rows $y [list $x $g]
        }
        if {[dict size $rows] != 2} { lappend bad "$cell: [dict size $rows] rows"; continue }
        set firsts {}
        foreach y [lsort -integer [dict keys $rows]] {
            set order [lmap e [lsort -integer -index 0 [dict get $rows $y]] {lindex $e 1}]
            lappend firsts [lindex $order 0]
            if {[lsearch -exact $order GA] < 0 || [lsearch -exact $order GB] < 0} {
                lappend bad "$cell: row $y holds only one device: $order"
            }
        }
        if {$firsts ne {GA GB}} { lappend bad "$cell: rows start with $firsts, not GA then GB" }
    }
    set bad
} -result {}

test diffpair-drawn-end-dummies {two dummies a row, each with gate, source and drain on one net} -body {
    set bad {}
    foreach {cell opts} $pair_cases {
        set devs [ext_devices [dict get $pair_ext $cell]]
        set f [dict get $opts -fingers]
        if {[llength $devs] != 2 * $f + 4} { lappend bad "$cell: [llength $devs] devices, not [expr {2*$f + 4}]" }
        set dummies [dict create]
        foreach d $devs {
            lassign $d x y g t1 t2
            if {$g in {GA GB}} continue
            if {$t1 ne $g || ($t2 ne "" && $t2 ne $g)} { lappend bad "$cell: device at $x $y: $g $t1 $t2" }
            dict lappend dummies $y $x
        }
        # At the ends of each row: the least and the greatest x of all devices in it.
        dict for {y xs} $dummies {
            set all {}
            foreach d $devs {
                if {[lindex $d 1] == $y} { lappend all [lindex $d 0] }
            }
            set ends [list [tcl::mathfunc::min {*}$all] [tcl::mathfunc::max {*}$all]]
            if {[lsort -integer $xs] ne $ends} { lappend bad "$cell: row $y dummies at $xs, ends $ends" }
        }
        if {[dict size $dummies] != 2} { lappend bad "$cell: dummies in [dict size $dummies] rows" }
    }
    set bad
} -result {}

test diffpair-drawn-routing-balanced {DA and DB, GA and GB: equal area and perimeter on every layer} -body {
    set bad {}
    foreach {cell opts} $pair_cases {
        set nodes [ext_nodes [dict get $pair_ext $cell]]
        foreach {a b} {DA DB GA GB} {
            foreach d [classes_differ $nodes $a $b] { lappend bad "$cell: $d" }
        }
    }
    set bad
} -result {}

test diffpair-ext-unparsed-node-fails {ext_nodes of a garbled node line fails, naming it} -body {
    set f [file join $scratch diffpair garbled.ext]
    bricks::write_text $f "tech sky130A\nnode \"DA\" 12 3.4 0 0 m2 10 x 20\n"
    ext_nodes $f
} -returnCodes error -match glob -result "*unparsed node line*"

test diffpair-ext-no-nodes-fails {ext_nodes of a file with no node lines fails} -body {
    set f [file join $scratch diffpair empty.ext]
    bricks::write_text $f "tech sky130A\n"
    ext_nodes $f
} -returnCodes error -match glob -result "*no node lines*"

test diffpair-ext-unparsed-device-fails {ext_devices of a device line without its terminals fails} -body {
    set f [file join $scratch diffpair garbled_device.ext]
    bricks::write_text $f "tech sky130A\ndevice msubckt sky130_fd_pr__nfet_01v8 1 2 3 4 l=30 w=84 \"B\"\n"
    ext_devices $f
} -returnCodes error -match glob -result "*unparsed device line*"

test diffpair-classes-differ-both-orders {classes_differ finds one differing value in either order} -body {
    set nodes [dict create X {10 4 0 0 7 2} Y {10 4 0 0 8 2}]
    list [llength [classes_differ $nodes X Y]] [llength [classes_differ $nodes Y X]] \
        [llength [classes_differ $nodes X X]]
} -result {1 1 0}

# ---------------------------------------------------------------------------------------------
# mosrow's strap groups refuse what cannot be drawn.

test diffpair-mosrow-strap-over-finger-fails {a strap spanning another group's finger fails} -body {
    load t_strap_cross -silent
    set units [list [dict create dev A outer S middle D] [dict create dev B outer S middle D] \
        [dict create dev A outer S middle D]]
    set plan [bricks::mosrow_plan 0.5 $units 1]
    bricks::mosrow nmos 1 0.5 2 $plan [dict create S {0 0.3} D {0.5 0.8}] "" {{A down} {B up}}
} -returnCodes error -match glob -result "*would cross finger*"

test diffpair-mosrow-strap-side-unknown-fails {a strap side other than up or down fails} -body {
    load t_strap_side -silent
    set plan [bricks::mosrow_plan 0.5 [list [dict create dev A outer S middle D]] 1]
    bricks::mosrow nmos 1 0.5 2 $plan [dict create S {0 0.3} D {0.5 0.8}] "" {{A left}}
} -returnCodes error -match glob -result "*up or down*"

test diffpair-mosrow-finger-without-strap-fails {an active finger in no strap group fails} -body {
    load t_strap_none -silent
    set units [list [dict create dev A outer S middle D] [dict create dev B outer S middle D]]
    set plan [bricks::mosrow_plan 0.5 $units 1]
    bricks::mosrow nmos 1 0.5 2 $plan [dict create S {0 0.3} D {0.5 0.8}] "" {{A up}}
} -returnCodes error -match glob -result "*no strap group*"
