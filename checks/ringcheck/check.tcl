# Judges one cell, from its .mag file: returns the list of its faults, empty when it passes.
#  - Every tap region (P-tap: psubdiff and its contacts; N-tap: nsubdiff and its contacts),
#    found by its geometry alone, must be a closed ring: its diffusion must enclose an area.
#    li and metal over a gap do not close it. A cell with no tap region has no ring and fails.
#  - Every nfet_01v8 (nmos, scnmos) must lie inside a closed P-tap ring; every pfet_01v8 (pmos,
#    scpmos) inside a closed N-tap ring, and within one N-well that also holds that ring's tap.
#    Any other transistor type is not judged here and fails.
#  - No sky130_fd_sc_hd use may overlap a ring or what it encloses. A use is judged by its
#    bounding box, which is enough: a digital cell has no business inside or over a guard ring,
#    and its box holds all its shapes. Its own taps and devices are not flattened, so they are
#    never taken for rings or for devices to guard.
proc ringcheck::check {path} {
    set flat [ringcheck::flatten $path]
    set rects [dict get $flat rects]
    set get {apply {{rects layers} {
        set out {}
        foreach l $layers { if {[dict exists $rects $l]} { lappend out {*}[dict get $rects $l] } }
        return $out
    }}}
    set other {npd npass scpmoshvt ppu nnmos mvnmos mvpmos mvnnmos mvnmosesd mvpmosesd
        pmoslvt pmosmvt pmoshvt nmoslvt}
    set faults {}
    foreach l $other {
        if {[dict exists $rects $l]} {
            set b [lindex [dict get $rects $l] 0]
            lappend faults "transistor type $l is not judged by the ring check: $l [ringcheck::um $b]"
        }
    }
    # Rings: each tap region with its grid; open ones are faults.
    set rings {}
    foreach {kind layers} {P-tap {psubdiff psubdiffcont} N-tap {nsubdiff nsubdiffcont}} {
        foreach region [ringcheck::regions [{*}$get $rects $layers]] {
            set grid [ringcheck::grid $region]
            set closed [expr {2 in [dict get $grid state]}]
            lappend rings [dict create kind $kind boxes $region grid $grid closed $closed]
            if {!$closed} {
                lappend faults "open ring: $kind diffusion [ringcheck::um [ringcheck::bbox $region]] encloses nothing"
            }
        }
    }
    if {[llength $rings] == 0} {
        lappend faults "no guard ring: no P-tap or N-tap diffusion in the cell"
    }
    set wells [lmap w [ringcheck::regions [{*}$get $rects nwell]] {
        dict create boxes $w grid [ringcheck::grid $w]
    }]
    foreach {dev layers want} {nfet_01v8 {nmos scnmos} P-tap pfet_01v8 {pmos scpmos} N-tap} {
        set bad {}
        foreach box [{*}$get $rects $layers] {
            set ok 0
            foreach r $rings {
                if {[dict get $r kind] ne $want || ![dict get $r closed]} continue
                if {[lsort -unique [ringcheck::cells_of [dict get $r grid] $box]] ne "2"} continue
                if {$want eq "P-tap"} { set ok 1; break }
                # The N-well that holds the device must hold the ring's tap too.
                foreach w $wells {
                    if {[lsort -unique [ringcheck::cells_of [dict get $w grid] $box]] ne "1"} continue
                    set tap [lindex [dict get $r boxes] 0]
                    if {[lsort -unique [ringcheck::cells_of [dict get $w grid] $tap]] eq "1"} { set ok 1; break }
                }
                if {$ok} break
            }
            if {!$ok} { lappend bad $box }
        }
        if {[llength $bad]} {
            set well [expr {$want eq "N-tap" ? " whose N-well holds it" : ""}]
            lappend faults "$dev not inside a closed $want ring$well: [llength $bad] gate\
                [expr {[llength $bad] > 1 ? "shapes, the first" : "shape"}] [ringcheck::um [lindex $bad 0]]"
        }
    }
    foreach sc [dict get $flat sc] {
        lassign $sc cell inst box
        foreach r $rings {
            set states [ringcheck::cells_of [dict get $r grid] $box]
            if {1 in $states || 2 in $states} {
                lappend faults "$cell use $inst [ringcheck::um $box] overlaps the [dict get $r kind]\
                    ring [ringcheck::um [ringcheck::bbox [dict get $r boxes]]] or its inside"
            }
        }
    }
    return $faults
}
