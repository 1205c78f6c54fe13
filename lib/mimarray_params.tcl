# Reads and checks the parameters of a MiM capacitor array, before anything is drawn or
# written. Returns a dict of the checked values, the group pattern and the ports.
#   -w W -l L      the side lengths of every cap_mim_m3_1 unit, within the kit's model (2 to
#                  30 um); W must also hold the wires of every group across the unit
#   -rows R -cols C  the units of the groups, R x C, inside a ring of dummy units
#   -ratio {a b ..}  the groups' unit counts in proportion, A first (default one group); R x C
#                  must be a whole multiple of their sum
#   -pattern {ROW ..}  optional: the rows, top first, one letter a unit; it must hold each
#                  group's count and give every group its centroid at the array's centre.
#                  Without it, bricks::mimarray_pattern derives one.
# Ports: T<letter> for each group's top plate (TA, TB ...), then BOT, the common bottom plate.
proc bricks::mimarray_params {args} {
    set p [read_options mimarray {-w -l -rows -cols -ratio -pattern} \
        {-ratio 1 -pattern {}} {-w -l -rows -cols} $args]
    foreach side {w l} {
        set v [number [dict get $p -$side] "MiM unit $side"]
        ongrid $v 1 "MiM unit $side"
        if {$v < [rule mim.wmin] - 1e-9 || $v > [rule mim.wmax] + 1e-9} {
            error "bricks: MiM unit $side = $v um is outside the kit's cap_mim_m3_1\
                ([rule mim.wmin] to [rule mim.wmax] um)"
        }
        set $side $v
    }
    foreach dim {rows cols} {
        set v [dict get $p -$dim]
        if {![string is integer -strict $v] || $v < 1} {
            error "bricks: MiM array $dim must be a whole number of 1 or more, got '$v'"
        }
        set $dim $v
    }
    set ratio [dict get $p -ratio]
    if {[catch {llength $ratio} ng] || $ng < 1 || $ng > 8} {
        error "bricks: MiM ratio '$ratio' must list 1 to 8 whole numbers"
    }
    set sum 0
    foreach k $ratio {
        if {![string is integer -strict $k] || $k < 1} {
            error "bricks: MiM ratio '$ratio' must list whole numbers of 1 or more"
        }
        incr sum $k
    }
    set n [expr {$rows * $cols}]
    if {$n % $sum} {
        error "bricks: $rows x $cols MiM units cannot be split [join $ratio :]\
            ($n is not a multiple of $sum)"
    }
    set counts [lmap k $ratio {expr {$k * $n / $sum}}]
    set letters [lrange {A B C D E F G H} 0 [expr {$ng - 1}]]
    set pattern [dict get $p -pattern]
    if {[llength $pattern] == 0} {
        set pattern [mimarray_pattern $rows $cols $counts]
    } else {
        if {[llength $pattern] != $rows} {
            error "bricks: MiM pattern '$pattern' has [llength $pattern] rows, not $rows"
        }
        foreach row $pattern {
            if {[string length $row] != $cols || ![regexp "^\[[join $letters {}]\]+\$" $row]} {
                error "bricks: MiM pattern row '$row' must be $cols of the letters [join $letters {, }]"
            }
        }
        # Each group's count, and its centroid (in half units from the centre) at zero.
        foreach g $letters k $counts {
            set m 0; set sx 0; set sy 0
            for {set r 0} {$r < $rows} {incr r} {
                for {set c 0} {$c < $cols} {incr c} {
                    if {[string index [lindex $pattern $r] $c] ne $g} continue
                    incr m
                    incr sx [expr {2*$c - ($cols - 1)}]
                    incr sy [expr {2*$r - ($rows - 1)}]
                }
            }
            if {$m != $k} {
                error "bricks: MiM pattern '$pattern' holds $m units of $g, not the $k that\
                    [join $ratio :] of $n asks for"
            }
            if {$sx != 0 || $sy != 0} {
                error "bricks: MiM pattern '$pattern' puts the centroid of $g off the centre"
            }
        }
    }
    # Room across a unit for the metal4 lines of bricks::mimarray: a shield, then each wire
    # (as many a group as its share of the ratio) and a shield, met4.2 apart, inside the
    # mimcc strips' capm.4 margins.
    set va [expr {[rule via3.1] + 2*[rule via3.4]}]
    set pitch [expr {max($va + 2*([rule met4.3] - [rule via3.4]), [rule met4.1]) + [rule met4.2]}]
    set need [expr {2*([rule capm.4] - [rule via3.4]) + $va + 2*$sum*$pitch}]
    if {$w < $need - 1e-9} {
        error "bricks: a MiM unit [format %g $w] um wide has no room for the $sum wires of\
            [join $ratio :] between shields ([format %.3f $need] um or more)"
    }
    set ports [concat [lmap g $letters {string cat T $g}] BOT]
    return [dict create w $w l $l rows $rows cols $cols ratio $ratio counts $counts \
        groups $letters pattern $pattern ports $ports]
}
