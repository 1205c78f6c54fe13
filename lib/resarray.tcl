# Unit-resistor array of res_xhigh_po folded into rows (docs/prims.md, the resistor array)
proc bricks::resarray {args} {
    set p [resarray_params {*}$args]
    units internal
    set w [dict get $p w]
    set n [dict get $p units]
    set taps [dict get $p taps]
    set dummy [dict get $p dummy]
    set ports [dict get $p ports]
    set rows [dict get $p rows]
    set per [dict get $p per_row]
    set open [dict get $p open]
    set body [expr {[dict get $p l] - [rule xres.lext]}]
    set head [expr {[rule licon.1c] + 2*[rule li.5]}]
    set pitch [expr {$w + [rule poly.2]}]
    set htop [expr {2*$head + $body}]
    set c [rule licon.1]
    set e [rule m1.5]
    # A metal1 pad at each head's outer end: an mcon row across the head, m1.5 round it.
    set pad [expr {$c + 2*$e}]
    set nc [expr {max(1, int(($w - 2*$e + [rule ct.2]) / ($c + [rule ct.2])))}]
    set row [expr {$nc*$c + ($nc-1)*[rule ct.2]}]
    # Risers are as wide as a via1's metal1 pad.
    set rw [expr {[rule via.1a] + 2*[rule via.4a]}]
    variable rail_width
    variable rail_pitch
    set railw $rail_width
    set railp $rail_pitch
    set gap 0.30

    # Place of unit k: its row, its column, and whether it enters at its top
    set place [dict create]
    for {set k 1} {$k <= $n} {incr k} {
        set r [expr {($k - 1) / $per}]
        set i [expr {($k - 1) % $per + 1}]
        set col [expr {$r % 2 ? $per + 1 - $i : $i}]
        dict set place $k [list $r $col [expr {$i % 2 == 0}]]
    }
    set starts [list 1 {*}[lmap k $open {expr {$k + 1}}]]
    set ends [list {*}$open $n]

    # Reach points, {net channel side x}: the bottom of row r reaches down into channel r,
    # its top up into channel r + 1.
    set reach {}
    set bars {}
    set links {}
    set chain 0
    for {set k 1} {$k <= $n} {incr k} {
        lassign [dict get $place $k] r col entertop
        set x [expr {$col * $pitch + $w/2.0}]
        if {$k in $starts} {
            set lo [lindex [dict get $p chains] $chain 1]
            lappend reach [expr {$entertop ? [list $lo [expr {$r + 1}] up $x] : [list $lo $r down $x]}]
        }
        if {$k in $ends} {
            set hi [lindex [dict get $p chains] $chain 2]
            lappend reach [expr {$entertop ? [list $hi $r down $x] : [list $hi [expr {$r + 1}] up $x]}]
            incr chain
            continue
        }
        # Joint k, to unit k + 1: a bar in the row, or a link up to the next row.
        lassign [dict get $place [expr {$k + 1}]] r2 col2
        if {$r2 == $r} {
            set left [expr {min($col, $col2)}]
            lappend bars [list $k $r $left [expr {!$entertop}]]
            set jx [expr {($left + 1) * $pitch - [rule poly.2]/2.0}]
            set side [expr {$entertop ? [list $r down] : [list [expr {$r + 1}] up]}]
        } else {
            lappend links [list $k $r $x]
            set jx $x
            set side [list [expr {$r + 1}] up]
        }
        if {$k in $taps} { lappend reach [list T$k {*}$side $jx] }
    }

    # Rails of each channel, in order of first reach: those reached from below nearest the
    # row below, then those reached from above.
    set channels [dict create]
    for {set ch 0} {$ch <= $rows} {incr ch} { dict set channels $ch {up {} down {}} }
    foreach point $reach {
        lassign $point net ch side
        set list [dict get $channels $ch $side]
        if {$net ni $list} { dict set channels $ch $side [lappend list $net] }
    }
    # The dummies of a row reach their net's rail beside the row, or a new one below it.
    set dummyrail {}
    if {$dummy ne "B"} {
        for {set r 0} {$r < $rows} {incr r} {
            if {$dummy in [dict get $channels $r down]} {
                set side [list $r down]
            } elseif {$dummy in [dict get $channels [expr {$r + 1}] up]} {
                set side [list [expr {$r + 1}] up]
            } else {
                set list [dict get $channels $r down]
                dict set channels $r down [lappend list $dummy]
                set side [list $r down]
            }
            lappend dummyrail $side
        }
    }

    # Rows and rails, bottom up: channel 0 stacked down from the array, the rest up.
    set rails [dict create]
    set y [expr {-$gap}]
    foreach net [dict get $channels 0 down] {
        dict set rails "$net 0 down" [list [expr {$y - $railw}] $y]
        set y [expr {$y - $railp}]
    }
    set ybot [expr {$y + $railp - $railw}]
    set rowy [list 0.0]
    set y $htop
    for {set ch 1} {$ch <= $rows} {incr ch} {
        set y [expr {$y + $gap}]
        set last ""
        foreach side {up down} {
            foreach net [dict get $channels $ch $side] {
                dict set rails "$net $ch $side" [list $y [expr {$y + $railw}]]
                set last [expr {$y + $railw}]
                set y [expr {$y + $railp}]
            }
        }
        if {$last ne ""} { set y $last }
        if {$ch < $rows} {
            set y [expr {$y + $gap}]
            lappend rowy $y
            set y [expr {$y + $htop}]
        }
    }
    set ytop [expr {[llength [dict get $channels $rows up]] ? $y : [lindex $rowy end] + $htop + $gap}]

    # The units: columns 0 and per + 1 are the end dummies, and a short last row is filled
    # with dummies beyond its last unit.
    set fill {}
    set lastrow [expr {$rows - 1}]
    set inlast [expr {$n - $lastrow * $per}]
    for {set i [expr {$inlast + 1}]} {$i <= $per} {incr i} {
        lappend fill [expr {$lastrow % 2 ? $per + 1 - $i : $i}]
    }
    for {set r 0} {$r < $rows} {incr r} {
        set y0 [lindex $rowy $r]
        for {set k 0} {$k <= $per + 1} {incr k} {
            set x0 [expr {$k * $pitch}]
            set x1 [expr {$x0 + $w}]
            rect xpc $x0 $y0 $x1 [expr {$y0 + $head}]
            rect xres $x0 [expr {$y0 + $head}] $x1 [expr {$y0 + $head + $body}]
            rect xpc $x0 [expr {$y0 + $head + $body}] $x1 [expr {$y0 + $htop}]
            foreach {y1 y2 ym} [list 0 $head 0 [expr {$htop - $head}] $htop [expr {$htop - $pad}]] {
                rect li $x0 [expr {$y0 + $y1}] $x1 [expr {$y0 + $y2}]
                set cx [expr {$x0 + ($w - $row)/2.0}]
                for {set i 0} {$i < $nc} {incr i} {
                    set mx [expr {$cx + $i*($c + [rule ct.2])}]
                    rect mcon $mx [expr {$y0 + $ym + $e}] [expr {$mx + $c}] [expr {$y0 + $ym + $e + $c}]
                }
                rect m1 $x0 [expr {$y0 + $ym}] $x1 [expr {$y0 + $ym + $pad}]
            }
        }
    }
    # Bars, labelled J<k> unless a tap, as the netlist names the joint
    foreach bar $bars {
        lassign $bar k r left top
        set x0 [expr {$left * $pitch}]
        set x1 [expr {($left + 1) * $pitch + $w}]
        set yb [expr {[lindex $rowy $r] + ($top ? $htop - $pad : 0.0)}]
        rect m1 $x0 $yb $x1 [expr {$yb + $pad}]
        if {$k ni $taps} { netlabel J$k m1 [list $x0 $yb $x1 [expr {$yb + $pad}]] }
    }
    foreach link $links {
        lassign $link k r x
        set box [list [expr {$x - $rw/2.0}] [expr {[lindex $rowy $r] + $htop - $pad}] \
            [expr {$x + $rw/2.0}] [expr {[lindex $rowy [expr {$r + 1}]] + $pad}]]
        rect m1 {*}$box
        if {$k ni $taps} { netlabel J$k m1 $box }
    }

    # Metal2 rails across the array, and a riser with a via1 from each reach point
    set xl [expr {-$gap}]
    set xr [expr {($per + 1) * $pitch + $w + $gap}]
    dict for {key r} $rails {
        rect m2 $xl [lindex $r 0] $xr [lindex $r 1]
    }
    foreach point $reach {
        lassign $point net ch side x
        lassign [dict get $rails "$net $ch $side"] ry0 ry1
        set yc [expr {($ry0 + $ry1) / 2.0}]
        if {$side eq "up"} {
            set yp [expr {[lindex $rowy [expr {$ch - 1}]] + $htop - $pad}]
        } else {
            set yp [expr {[lindex $rowy $ch] + $pad}]
        }
        rect m1 [expr {$x - $rw/2.0}] $yp [expr {$x + $rw/2.0}] $yc
        via1 $x $yc
    }
    # A net of several rails: each rail run on to a metal3 strap of its own at the right,
    # with a via2 on each.
    set half3 [expr {[rule via2.1a] / 2.0 + [rule met3.4]}]
    set reach2 [expr {[rule via2.1a] / 2.0 + [rule via2.4a]}]
    set xall $xr
    set xs [expr {$xr + $gap + $half3}]
    foreach net [lsort -unique [lmap key [dict keys $rails] {lindex $key 0}]] {
        set own [dict filter $rails key "$net *"]
        if {[dict size $own] < 2} continue
        set ys {}
        dict for {key r} $own {
            set yc [expr {([lindex $r 0] + [lindex $r 1]) / 2.0}]
            rect m2 $xr [lindex $r 0] [expr {$xs + $reach2}] [lindex $r 1]
            via2 $xs $yc
            lappend ys $yc
        }
        rect m3 [expr {$xs - $half3}] [expr {[tcl::mathfunc::min {*}$ys] - $half3}] \
            [expr {$xs + $half3}] [expr {[tcl::mathfunc::max {*}$ys] + $half3}]
        set xall [expr {$xs + $reach2}]
        set xs [expr {$xs + 2*$half3 + [rule met3.2]}]
    }

    # The substrate tie, port B: the ring's inner edge (or the strip) clear of the rails and
    # heads by the widest of difftap.3, li.3 and m1.2, and of the resistors by poly.9.
    set clear [expr {max([rule difftap.3], [rule li.3], [rule m1.2])}]
    set bi [lsearch -exact $ports B]
    if {[dict get $p ring]} {
        set inner [list [expr {$xl - $clear}] [expr {$ybot - $clear}] \
            [expr {$xall + $clear}] [expr {$ytop + $clear}]]
        set tie [guardring ptap $inner B [expr {$bi + 1}]]
        dict set tie bbox [dict get $tie outer]
        set tiey [expr {[lindex $inner 1] - ($c + 2*[rule licon.5c])/2.0}]
    } else {
        set tie [tapstrip $xl $xall [expr {$ybot - $clear}] B [expr {$bi + 1}]]
        set tiey [expr {[lindex [dict get $tie outer] 1] + ($c + 2*[rule licon.5c])/2.0}]
    }
    # The dummies: a strap over each from head to head, run on to the rail of their net (or
    # in the first row to the tie, for B). The fill of a short last row is barred to its end
    # dummy at both heads.
    for {set r 0} {$r < $rows} {incr r} {
        set y0 [lindex $rowy $r]
        set cols [list 0 [expr {$per + 1}]]
        if {$r == $lastrow} { lappend cols {*}$fill }
        foreach k $cols {
            set x [expr {$k * $pitch + $w/2.0}]
            if {$dummy ne "B"} {
                lassign [lindex $dummyrail $r] ch side
                lassign [dict get $rails "$dummy $ch $side"] ry0 ry1
                set yend [expr {$k in $fill ? $y0 : ($ry0 + $ry1) / 2.0}]
                if {$k ni $fill} { via1 $x $yend }
            } elseif {$r == 0 && $k ni $fill} {
                set yend $tiey
            } else {
                set yend $y0
            }
            rect m1 [expr {$x - $rw/2.0}] [expr {min($yend, $y0)}] \
                [expr {$x + $rw/2.0}] [expr {max($yend, $y0 + $htop)}]
        }
    }
    if {[llength $fill]} {
        set y0 [lindex $rowy $lastrow]
        set from [tcl::mathfunc::min {*}$fill]
        set to [tcl::mathfunc::max {*}$fill]
        if {$lastrow % 2} { set from 0 } else { set to [expr {$per + 1}] }
        foreach yb [list $y0 [expr {$y0 + $htop - $pad}]] {
            rect m1 [expr {$from * $pitch}] $yb [expr {$to * $pitch + $w}] [expr {$yb + $pad}]
        }
    }
    # Folded on B: the end dummies' straps run on through the channels to the tie, as a
    # spine down each side. A spine wider than 3 um would take met1.3b's wider spacing.
    if {$dummy eq "B" && $rows > 1} {
        if {[dict get $p ring]} {
            lassign [dict get $tie inner] - sy0 - sy1
        } else {
            set sy0 [lindex [dict get $tie outer] 3]
            set sy1 [expr {[lindex $rowy end] + $htop}]
        }
        foreach k [list 0 [expr {$per + 1}]] {
            set x [expr {$k * $pitch + $w/2.0}]
            rect m1 [expr {$x - $rw/2.0}] $sy0 [expr {$x + $rw/2.0}] $sy1
        }
    }

    set railof [dict create]
    foreach key [dict keys $rails] {
        set net [lindex $key 0]
        if {![dict exists $railof $net]} { dict set railof $net $key }
    }
    set portboxes [rail_ports $ports $rails $xl $xr $tie $railof]
    set pattern {}
    for {set r [expr {$rows - 1}]} {$r >= 0} {incr r -1} {
        set line D
        for {set k 1} {$k <= $per} {incr k} {
            append line [expr {$r == $lastrow && $k in $fill ? "D" : "R"}]
        }
        lappend pattern ${line}D
    }
    set pattern [join $pattern /]
    if {[llength $taps]} { append pattern " taps [join $taps ,]" }
    if {[llength $open]} { append pattern " chains [join [lmap ch [dict get $p chains] {lindex $ch 0}] +]" }
    return [dict create bbox [dict get $tie bbox] ports $portboxes pattern $pattern params $p]
}
