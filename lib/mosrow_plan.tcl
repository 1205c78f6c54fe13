# Plans a row of fingers with shared diffusion along x, without drawing (docs/prims.md, the row)
proc bricks::mosrow_plan {l units dummies {breaks {}} {x0 0.0}} {
    if {[llength $units] == 0} { error "bricks: a row needs at least one unit" }
    set l [number $l "L"]
    set c [rule licon.1]
    set g [rule licon.11]
    # Strips: shared, at an end, and shared by two units. The last carries two fingers of
    # different units, so it gets a contact column for each, and no finger's source sees more
    # contact resistance than another's.
    set sw [expr {2*$g + $c}]
    set ew [expr {$g + $c + [rule licon.5c]}]
    set dw [expr {2*$g + 2*$c + [rule ct.2]}]
    set fingers {}
    set strips {}
    set islands {}
    set x $x0
    set island_x1 $x

    # A strip whose contact lies `g` off the gate on its left or right or in its middle.
    set addstrip {apply {{strips x1 x2 net kind side tie} {
        set c [bricks::rule licon.1]; set g [bricks::rule licon.11]
        switch -- $side {
            left   { set cx2 [expr {$x2 - $g}]; set cx1 [expr {$cx2 - $c}] }
            right  { set cx1 [expr {$x1 + $g}]; set cx2 [expr {$cx1 + $c}] }
            middle { set cx1 [expr {($x1 + $x2 - $c) / 2.0}]; set cx2 [expr {$cx1 + $c}] }
            both   { set cx1 [expr {$x1 + $g}]; set cx2 [expr {$x2 - $g}] }
        }
        if {$side eq "both"} {
            set cols [list [list $cx1 [expr {$cx1 + $c}]] [list [expr {$cx2 - $c}] $cx2]]
        } else {
            set cols [list [list $cx1 $cx2]]
        }
        lappend strips [dict create x1 $x1 x2 $x2 cx1 $cx1 cx2 $cx2 cols $cols \
            xc [expr {($cx1 + $cx2) / 2.0}] net $net kind $kind tie $tie]
        return $strips
    }}}

    # Each unit as {devs {L R} left NET middle NET right NET}.
    set norm {}
    set k 0
    foreach u $units {
        if {[dict exists $u devs]} {
            set devs [dict get $u devs]
        } elseif {[dict exists $u dev]} {
            set devs [list [dict get $u dev] [dict get $u dev]]
        } else {
            error "bricks: row unit $k has no dev"
        }
        if {[llength $devs] != 2} { error "bricks: row unit $k: devs must name two fingers" }
        foreach side {left right} {
            if {[dict exists $u $side]} {
                set $side [dict get $u $side]
            } elseif {[dict exists $u outer]} {
                set $side [dict get $u outer]
            } else {
                error "bricks: row unit $k has no outer"
            }
        }
        set count [expr {[dict exists $u fingers] ? [dict get $u fingers] : 2}]
        if {$count == 1} {
            lappend norm [dict create devs [lrange $devs 0 0] left $left right $right]
            incr k
            continue
        }
        if {$count != 2} { error "bricks: row unit $k: fingers must be 1 or 2, got '$count'" }
        if {![dict exists $u middle]} { error "bricks: row unit $k has no middle" }
        lappend norm [dict create devs $devs left $left middle [dict get $u middle] right $right]
        incr k
    }
    set units $norm
    set first [lindex $units 0]
    set n [llength $units]
    if {$dummies} {
        set net [dict get $first left]
        set strips [{*}$addstrip $strips $x [expr {$x+$ew}] $net end left 1]
        set x [expr {$x + $ew}]
        lappend fingers [dict create x1 $x x2 [expr {$x+$l}] dev dummy dummy 1 net $net \
            outer 0 inner 1]
        set x [expr {$x + $l}]
        set strips [{*}$addstrip $strips $x [expr {$x+$sw}] $net shared middle 1]
        set x [expr {$x + $sw}]
    } else {
        set strips [{*}$addstrip $strips $x [expr {$x+$ew}] [dict get $first left] end left 0]
        set x [expr {$x + $ew}]
    }
    for {set k 0} {$k < $n} {incr k} {
        set u [lindex $units $k]
        lassign [dict get $u devs] devl devr
        lappend fingers [dict create x1 $x x2 [expr {$x+$l}] dev $devl dummy 0 unit $k]
        set x [expr {$x + $l}]
        if {[llength [dict get $u devs]] == 2} {
            set strips [{*}$addstrip $strips $x [expr {$x+$sw}] [dict get $u middle] shared middle 0]
            set x [expr {$x + $sw}]
            lappend fingers [dict create x1 $x x2 [expr {$x+$l}] dev $devr dummy 0 unit $k]
            set x [expr {$x + $l}]
        }
        if {$k == $n - 1} {
            set net [dict get $u right]
            if {$dummies} {
                set strips [{*}$addstrip $strips $x [expr {$x+$sw}] $net shared middle 1]
                set x [expr {$x + $sw}]
                set nin [expr {[llength $strips] - 1}]
                lappend fingers [dict create x1 $x x2 [expr {$x+$l}] dev dummy dummy 1 \
                    net $net outer [expr {$nin + 1}] inner $nin]
                set x [expr {$x + $l}]
                set strips [{*}$addstrip $strips $x [expr {$x+$ew}] $net end right 1]
            } else {
                set strips [{*}$addstrip $strips $x [expr {$x+$ew}] $net end right 0]
            }
            set x [expr {$x + $ew}]
            lappend islands [list $island_x1 $x]
        } else {
            set next [lindex $units [expr {$k + 1}]]
            set here_net [dict get $u right]
            set next_net [dict get $next left]
            if {$here_net eq $next_net && [lsearch -exact $breaks $k] < 0} {
                set strips [{*}$addstrip $strips $x [expr {$x+$dw}] $here_net double both 0]
                set x [expr {$x + $dw}]
            } else {
                set strips [{*}$addstrip $strips $x [expr {$x+$ew}] $here_net end right 0]
                set x [expr {$x + $ew}]
                lappend islands [list $island_x1 $x]
                set x [expr {$x + [rule difftap.3]}]
                set island_x1 $x
                set strips [{*}$addstrip $strips $x [expr {$x+$ew}] $next_net end left 0]
                set x [expr {$x + $ew}]
            }
        }
    }
    return [dict create fingers $fingers strips $strips islands $islands \
        xmin $x0 xmax $x l $l]
}
