# The benches of the passive arrays, res.sp and mim.sp, on the sweep and on stand-ins

# The harness: runs DECK of benches/prims as signoff would at tt, 27 C, 1.8 V, in
# build/tests/passivebench/TAG: {vdd} filled in, the kit's tt models and .temp 27 added after
# the title, and each array of KIND (resarray or mimarray) given its schematic from its netlist
# proc as its cell, unless CELLS is 0. PLANTS, a dict NAME -> {what K}, changes a stand-in:
#   double K   resistor unit K doubled (a second unit in series after it)
#   add G      one more unit of the array's size on group G's top plate
proc passive_run {tag deck kind {plants {}} {cells 1}} {
    set text ""
    dict for {name cell} [sweep_cells] {
        if {!$cells || [dict get $cell kind] ne $kind} continue
        set args [dict get $cell args]
        set net [bricks::${kind}_netlist $name {*}$args]
        if {[dict exists $plants $name]} {
            lassign [dict get $plants $name] what k
            switch -- $what {
                double {
                    if {![regexp -line "^XR$k (\\S+) (\\S+) (B .*)\$" $net line a b rest]} {
                        error "no unit $k in $name"
                    }
                    set net [string map [list $line "XR$k $a PLANT $rest\nXRP PLANT $b $rest"] $net]
                }
                add {
                    set p [bricks::mimarray_params {*}$args]
                    set unit "XCP T$k BOT sky130_fd_pr__cap_mim_m3_1 w=[dict get $p w] l=[dict get $p l]"
                    set net [string map [list ".ends" "$unit\n.ends"] $net]
                }
                default { error "unknown plant $what" }
            }
        }
        append text $net
    }
    set body [string map [list {{vdd}} 1.8] [read_file [file join $::root benches prims $deck]]]
    set title [string first \n $body]
    set dir [file join $::scratch passivebench $tag]
    bricks::write_text [file join $dir run.sp] [string cat [string range $body 0 $title] \
        [kit_tt] \
        $text [string range $body [expr {$title + 1}] end]]
    bg_start passive_$tag $dir [list ngspice -b run.sp]
}

# The readings of a run: NAME VALUE for each `FIGURE = VALUE`, NAME from the line
# `instance NAME` before it, in order, repeats kept.
proc passive_readings {tag figure} {
    lassign [bg_wait passive_$tag] rc out
    set name ""
    set readings {}
    foreach line [split $out \n] {
        if {[regexp {^instance (\S+)\s*$} $line -> name]} continue
        if {[regexp "^$figure =(.*)\$" $line -> v]} { lappend readings $name [string trim $v] }
    }
    return $readings
}

# Checks readings against WANT, a dict NAME -> {value tolerance} for each instance that must be
# read, in the order given; returns what is wrong.
proc passive_check {readings want} {
    set bad {}
    set names [lmap {n v} $readings {set n}]
    if {$names ne [dict keys $want]} { lappend bad "instances {$names}, want {[dict keys $want]}" }
    foreach {n v} $readings {
        if {![string is double -strict $v]} { lappend bad "$n: '$v'"; continue }
        if {![dict exists $want $n]} continue
        lassign [dict get $want $n] value tol
        if {abs($v - $value) > $tol} { lappend bad "$n: $v, want $value within $tol" }
    }
    return $bad
}

# The arrays of a kind, each wanting VALUE within TOL but those in OVER (NAME -> value).
proc passive_want {kind value tol {over {}} {filter {}}} {
    set want [dict create]
    dict for {name cell} [sweep_cells] {
        if {[dict get $cell kind] ne $kind} continue
        if {$filter ne "" && ![{*}$filter $name [dict get $cell args]]} continue
        dict set want $name [list [expr {[dict exists $over $name] ? [dict get $over $name] : $value}] $tol]
    }
    return $want
}

# A MiM array of two or more groups: the only ones that print ratio_err_pct.
proc passive_grouped {name opts} {
    expr {[llength [dict get [bricks::mimarray_params {*}$opts] groups]] > 1}
}

# Every run, started now.
foreach {tag body} {
    res_clean   {passive_run res_clean res.sp resarray}
    res_first   {passive_run res_first res.sp resarray {res_w0p35_l2_u4_taps3 {double 1} res_w2p85_l4_u5 {double 1}}}
    res_last    {passive_run res_last res.sp resarray {res_w0p35_l2_u4_taps3 {double 4} res_w2p85_l4_u5 {double 5}}}
    res_none    {passive_run res_none res.sp resarray {} 0}
    res_chain_first {passive_run res_chain_first res.sp resarray {res_w2p85_l3_u12_chains3_rows2 {double 1} res_w0p35_l9p85_u132_ladder_rows3_ring {double 1}}}
    res_chain_last  {passive_run res_chain_last res.sp resarray {res_w2p85_l3_u12_chains3_rows2 {double 12} res_w0p35_l9p85_u132_ladder_rows3_ring {double 69}}}
    mim_clean   {passive_run mim_clean mim.sp mimarray}
    mim_first   {passive_run mim_first mim.sp mimarray {mim_w3_l3_r2c2_1to1 {add A} mim_w6_l6_r4c4_1to1to2 {add A}}}
    mim_last    {passive_run mim_last mim.sp mimarray {mim_w3_l3_r2c2_1to1 {add B} mim_w6_l6_r4c4_1to1to2 {add C}}}
    mim_none    {passive_run mim_none mim.sp mimarray {} 0}
} {
    if {[catch $body err]} { set bg_failed(passive_$tag) $err }
}

# ---------------------------------------------------------------------------------------------
# res.sp. On the schematic each unit's drop differs only by the kit's substrate voltage
# coefficient (units further from the body at 0 V read a little lower): about 0.012 %.
# A unit doubled at either end of N units: every tap moves, the one next to it most, by
# 100 (N - 1) / (N (N + 1)) %: 15 % for 4 units, 13.33 % for 5.

test passivebench-res-clean {res.sp, clean: every resistor array once, in order, under 0.05 %} -body {
    passive_check [passive_readings res_clean tap_err_pct] [passive_want resarray 0.0 0.05]
} -result {}

test passivebench-res-first-unit-doubled {unit 1 doubled: 4 units read 15 % at T1, 5 units 13.33 % at J1} -body {
    passive_check [passive_readings res_first tap_err_pct] [passive_want resarray 0.0 0.05 \
        {res_w0p35_l2_u4_taps3 15.0 res_w2p85_l4_u5 13.333}]
} -result {}

test passivebench-res-last-unit-doubled {unit N doubled: 4 units read 15 % at T3, 5 units 13.33 % at J4} -body {
    passive_check [passive_readings res_last tap_err_pct] [passive_want resarray 0.0 0.05 \
        {res_w0p35_l2_u4_taps3 15.0 res_w2p85_l4_u5 13.333}]
} -result {}

# Arrays of several chains. In res_w2p85_l3_u12_chains3_rows2 the first two chains are eight
# units from TOP to BOTTOM: unit 1 doubled puts joint k at 1 - (k + 1) / 9 for 1 - k / 8, worst
# at k = 1 by 7/72 = 9.722 %. Unit 12, the last of the third chain of four, doubled puts its
# joint j at 1 - j / 5 for 1 - j / 4, worst at j = 3 by 15 %. In the ladder unit 1 doubled
# puts F at 1/9 of NS for 1/5 (8.889 %), and unit 69, the last of the 64-unit branch, puts its
# joint j at 1 - j / 65 for 1 - j / 64, worst at j = 63 by 63/4160 = 1.514 %.

test passivebench-res-chain-first-unit-doubled {a chain's first unit doubled: 9.722 % in the chains, 8.889 % at F} -body {
    passive_check [passive_readings res_chain_first tap_err_pct] [passive_want resarray 0.0 0.05 \
        {res_w2p85_l3_u12_chains3_rows2 9.722 res_w0p35_l9p85_u132_ladder_rows3_ring 8.889}]
} -result {}

test passivebench-res-chain-last-unit-doubled {a chain's last unit doubled: 15 % in the chains, 1.514 % in the ladder} -body {
    passive_check [passive_readings res_chain_last tap_err_pct] [passive_want resarray 0.0 0.05 \
        {res_w2p85_l3_u12_chains3_rows2 15.0 res_w0p35_l9p85_u132_ladder_rows3_ring 1.514}]
} -result {}

test passivebench-res-no-cells-no-figure {res.sp without its cells: ngspice fails, no tap_err_pct} -body {
    list [expr {[lindex [bg_wait passive_res_none] 0] != 0 || [regexp {(?i)error} [lindex [bg_wait passive_res_none] 1]]}] \
        [passive_readings res_none tap_err_pct]
} -result {1 {}}

# ---------------------------------------------------------------------------------------------
# mim.sp. On the schematic each unit is the kit's 2.0 fF/um2 over (w + 0.15) x (l + 0.15) um at
# tt (its typical sw_cap_mim_ca and sw_cap_mim_dw), and groups divide exactly. One unit added to
# a group of n at 1:1 reads (n + 1) / n - 1; at 1:1:2 (4, 4, 8 units) one on A reads 5 / 4 - 1 and
# one on C reads 9 / 8 - 1.

test passivebench-mim-clean {mim.sp, clean: every grouped MiM array once, in order, 0 %} -body {
    passive_check [passive_readings mim_clean ratio_err_pct] [passive_want mimarray 0.0 1e-6 {} passive_grouped]
} -result {}

test passivebench-mim-clean-capacitance {mim.sp, clean: 1:1 of 3 x 3 um reads 2 x 2.0 x 3.15^2 = 39.69 fF a group} -body {
    set r [passive_readings mim_clean c_ta_ff]
    set v [dict get $r mim_w3_l3_r2c2_1to1]
    expr {abs($v - 39.69) < 0.04 ? "ok" : "c_ta_ff = $v"}
} -result ok

test passivebench-mim-first-group-grown {one unit on A: 1:1 of 2 reads 50 %, 1:1:2 reads 25 %} -body {
    passive_check [passive_readings mim_first ratio_err_pct] [passive_want mimarray 0.0 1e-6 \
        {mim_w3_l3_r2c2_1to1 50.0 mim_w6_l6_r4c4_1to1to2 25.0} passive_grouped]
} -result {}

test passivebench-mim-last-group-grown {one unit on B of 1:1 reads 50 %, on C of 1:1:2 12.5 %} -body {
    passive_check [passive_readings mim_last ratio_err_pct] [passive_want mimarray 0.0 1e-6 \
        {mim_w3_l3_r2c2_1to1 50.0 mim_w6_l6_r4c4_1to1to2 12.5} passive_grouped]
} -result {}

test passivebench-mim-no-cells-no-figure {mim.sp without its cells: ngspice fails, no ratio_err_pct} -body {
    list [expr {[lindex [bg_wait passive_mim_none] 0] != 0 || [regexp {(?i)error} [lindex [bg_wait passive_mim_none] 1]]}] \
        [passive_readings mim_none ratio_err_pct]
} -result {1 {}}
