# The MiM capacitor array (lib/mimarray*.tcl): its parameters just inside and just past each
# limit, the derived and given group patterns (counts, and every group's centroid at the
# centre), its netlist, and the cell that build_cell draws from tests/cases/sweep_passive.tcl.
# Sourced by tests/all.tcl inside Magic, with its helpers.

# Calls bricks::mimarray_params and returns "ok" or its error.
proc mim_params {args} {
    if {[catch {bricks::mimarray_params {*}$args} err]} { return -code error $err }
    return ok
}

# Each group's count and centroid in a pattern (rows top first): "LETTER COUNT DX DY ..." with
# DX, DY the centroid's offset from the centre in half units (0 0 on the centre).
proc mim_centroids {pattern} {
    set rows [llength $pattern]
    set cols [string length [lindex $pattern 0]]
    set acc [dict create]
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $cols} {incr c} {
            set g [string index [lindex $pattern $r] $c]
            dict incr acc $g,n
            dict incr acc $g,x [expr {2*$c - ($cols - 1)}]
            dict incr acc $g,y [expr {2*$r - ($rows - 1)}]
        }
    }
    set out {}
    foreach g [lsort -unique [split [join $pattern ""] ""]] {
        set n [dict get $acc $g,n]
        lappend out $g $n [expr {[dict get $acc $g,x] / double($n)}] [expr {[dict get $acc $g,y] / double($n)}]
    }
    return $out
}

# ---------------------------------------------------------------------------------------------
# Limits: unit sides 2 to 30 um, room for the wires, whole counts, a ratio that fits.

test mim-limit-unit-2-taken {a 2 x 2 um unit, the kit's smallest, is taken} -body {
    mim_params -w 2 -l 2 -rows 1 -cols 1
} -result ok

test mim-limit-unit-w-1p995-fails {a unit 1.995 um wide fails} -body {
    mim_params -w 1.995 -l 2 -rows 1 -cols 1
} -returnCodes error -match glob -result "*w = 1.995 um is outside the kit's cap_mim_m3_1*"

test mim-limit-unit-l-1p995-fails {a unit 1.995 um long fails} -body {
    mim_params -w 2 -l 1.995 -rows 1 -cols 1
} -returnCodes error -match glob -result "*l = 1.995 um is outside*"

test mim-limit-unit-30-taken {a 30 x 30 um unit, the kit's largest, is taken} -body {
    mim_params -w 30 -l 30 -rows 1 -cols 1
} -result ok

test mim-limit-unit-30p005-fails {a unit 30.005 um long fails} -body {
    mim_params -w 2 -l 30.005 -rows 1 -cols 1
} -returnCodes error -match glob -result "*outside the kit's*"

test mim-limit-unit-garbled-fails {a unit side that is no number fails} -body {
    mim_params -w big -l 2 -rows 1 -cols 1
} -returnCodes error -match glob -result "*must be a number*"

test mim-limit-wires-3-taken {1:1 on a 3.0 um wide unit: 2 wires and 3 shields just fit} -body {
    mim_params -w 3 -l 2 -rows 2 -cols 2 -ratio {1 1}
} -result ok

test mim-limit-wires-2p995-fails {1:1 on a 2.995 um wide unit has no room for its wires} -body {
    mim_params -w 2.995 -l 2 -rows 2 -cols 2 -ratio {1 1}
} -returnCodes error -match glob -result "*no room for the 2 wires*"

test mim-limit-rows-0-fails {0 rows fail} -body {
    mim_params -w 2 -l 2 -rows 0 -cols 2
} -returnCodes error -match glob -result "*rows must be a whole number*"

test mim-limit-cols-garbled-fails {cols that are no whole number fail} -body {
    mim_params -w 2 -l 2 -rows 2 -cols 2.5
} -returnCodes error -match glob -result "*cols must be a whole number*"

test mim-limit-ratio-not-a-multiple-fails {1:2 on 2 x 2 units (4 is no multiple of 3) fails} -body {
    mim_params -w 5 -l 5 -rows 2 -cols 2 -ratio {1 2}
} -returnCodes error -match glob -result "*cannot be split 1:2*"

test mim-limit-ratio-both-odd-fails {1:3 on 2 x 2 units (1 and 3 units) has no common centroid} -body {
    mim_params -w 7 -l 5 -rows 2 -cols 2 -ratio {1 3}
} -returnCodes error -match glob -result "*cannot share a centroid*every count must be even*"

test mim-limit-ratio-two-odd-on-odd-fails {1:1:1 on 3 x 3 units (3, 3, 3) has no common centroid} -body {
    mim_params -w 7 -l 5 -rows 3 -cols 3 -ratio {1 1 1}
} -returnCodes error -match glob -result "*only one group may have an odd count*"

test mim-limit-ratio-zero-fails {a ratio with a 0 fails} -body {
    mim_params -w 5 -l 5 -rows 2 -cols 2 -ratio {0 1}
} -returnCodes error -match glob -result "*whole numbers of 1 or more*"

test mim-limit-ratio-garbled-fails {a ratio that is no list of numbers fails} -body {
    mim_params -w 5 -l 5 -rows 2 -cols 2 -ratio {1 x}
} -returnCodes error -match glob -result "*whole numbers of 1 or more*"

test mim-limit-bad-unit-build-writes-nothing {build_cell with a 1.995 um unit writes nothing} -body {
    build_writes mim_w1p995 "mimarray t_mim_w1p995 -w 1.995 -l 2 -rows 1 -cols 1"
} -result {1 {}}

test mim-limit-bad-pattern-build-writes-nothing {build_cell with a pattern off the counts writes nothing} -body {
    build_writes mim_pat "mimarray t_mim_pat -w 3 -l 3 -rows 2 -cols 2 -ratio {1 1} -pattern {AA AA}"
} -result {1 {}}

# ---------------------------------------------------------------------------------------------
# Patterns: each group holds its share of the units, with its centroid at the centre.

test mim-pattern-derived-counts-and-centroids {derived patterns: counts by the ratio, centroids at the centre} -body {
    set bad {}
    foreach {rows cols ratio want} {
        2 2 {1 1}   {A 2 B 2}
        4 4 {1 1 2} {A 4 B 4 C 8}
        2 5 {1 4}   {A 2 B 8}
        3 3 {1}     {A 9}
        3 3 {1 2}   {A 3 B 6}
        3 3 {2 1}   {A 6 B 3}
        3 2 {1 2}   {A 2 B 4}
        3 2 {2 1}   {A 4 B 2}
        2 3 {1 1 1} {A 2 B 2 C 2}
    } {
        set p [dict get [bricks::mimarray_params -w 30 -l 5 -rows $rows -cols $cols -ratio $ratio] pattern]
        set got {}
        foreach {g n dx dy} [mim_centroids $p] {
            lappend got $g $n
            if {$dx != 0 || $dy != 0} { lappend bad "$rows x $cols $ratio: $g off the centre in {$p}" }
        }
        if {$got ne $want} { lappend bad "$rows x $cols $ratio: counts {$got} in {$p}" }
    }
    set bad
} -result {}

test mim-pattern-derived-odd-group-at-centre {3 x 3 at 1:2: the odd group A holds the centre} -body {
    string index [lindex [dict get [bricks::mimarray_params -w 7 -l 5 -rows 3 -cols 3 -ratio {1 2}] pattern] 1] 1
} -result A

test mim-pattern-given-taken {a given pattern, AB BA and BA AB, is taken as is} -body {
    list [dict get [bricks::mimarray_params -w 3 -l 3 -rows 2 -cols 2 -ratio {1 1} -pattern {AB BA}] pattern] \
        [dict get [bricks::mimarray_params -w 3 -l 3 -rows 2 -cols 2 -ratio {1 1} -pattern {BA AB}] pattern]
} -result {{AB BA} {BA AB}}

test mim-pattern-given-off-centre-fails {a pattern with the right counts but A off the centre fails} -body {
    mim_params -w 3 -l 3 -rows 2 -cols 2 -ratio {1 1} -pattern {AA BB}
} -returnCodes error -match glob -result "*centroid of A off the centre*"

test mim-pattern-given-wrong-counts-fails {a pattern of 3 A and 1 B at 1:1 fails} -body {
    mim_params -w 3 -l 3 -rows 2 -cols 2 -ratio {1 1} -pattern {AA AB}
} -returnCodes error -match glob -result "*holds 3 units of A, not the 2*"

test mim-pattern-given-short-row-fails {a pattern row one unit short fails} -body {
    mim_params -w 3 -l 3 -rows 2 -cols 2 -ratio {1 1} -pattern {AB B}
} -returnCodes error -match glob -result "*row 'B' must be 2 of the letters*"

test mim-pattern-given-row-missing-fails {a pattern one row short fails} -body {
    mim_params -w 3 -l 3 -rows 2 -cols 2 -ratio {1 1} -pattern {AB}
} -returnCodes error -match glob -result "*has 1 rows, not 2*"

test mim-pattern-given-unknown-letter-fails {a pattern with a group letter past the ratio's fails} -body {
    mim_params -w 3 -l 3 -rows 2 -cols 2 -ratio {1 1} -pattern {AC CA}
} -returnCodes error -match glob -result "*must be 2 of the letters A, B*"

# ---------------------------------------------------------------------------------------------
# Netlist and the drawn cell.

test mim-netlist-ports-in-order {ports: each group's top plate, then BOT} -body {
    subckt_ports [bricks::mimarray_netlist m_ports -w 6 -l 6 -rows 4 -cols 4 -ratio {1 1 2}]
} -result {TA TB TC BOT}

test mim-netlist-device-lines {one line a unit, top plate first, in pattern order; dummies shorted} -body {
    set lines [device_lines [bricks::mimarray_netlist m_lines -w 3 -l 4 -rows 2 -cols 2 -ratio {1 1} -pattern {AB BA}]]
    set dummies [lsearch -all -inline $lines {XCD*}]
    list [lsearch -all -inline -not $lines {XCD*}] [llength $dummies] \
        [lsort -unique [lmap d $dummies {lrange $d 1 end}]]
} -result [list [list \
    {XC1 TA BOT sky130_fd_pr__cap_mim_m3_1 w=3 l=4} {XC2 TB BOT sky130_fd_pr__cap_mim_m3_1 w=3 l=4} \
    {XC3 TB BOT sky130_fd_pr__cap_mim_m3_1 w=3 l=4} {XC4 TA BOT sky130_fd_pr__cap_mim_m3_1 w=3 l=4}] \
    12 {{BOT BOT sky130_fd_pr__cap_mim_m3_1 w=3 l=4}}]

test mim-build-ports-of-mag-match-spice {the MiM array's .mag ports follow its .subckt order} -body {
    set out [build_passive]
    set order [subckt_ports [read_file [file join $out small_mim_1to2.spice]]]
    set mag [mag_port_order [file join $out small_mim_1to2.mag]]
    expr {$mag eq $order ? "equal: $mag" : ".mag {$mag}, .subckt {$order}"}
} -result {equal: TA TB BOT}
