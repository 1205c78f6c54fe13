# The hand analysis of the reference (analysis/, docs/analysis.md)
source [file join $::root analysis analysis.tcl]

proc an_sizes {} { analysis::read_sizes [file join $::root design bmr sizes.tcl] }
proc an_kit {} { analysis::read_kit_params [file join $::root analysis kit_params.txt] }
proc an_corners {} { analysis::read_corners [file join $::root signoff bmr.limits.toml] }
proc an_table {} { analysis::corner_table [an_sizes] [an_kit] [an_corners] }
# The design's sizes file with one line changed, EXP replaced by SUB once: a bad input by one edit
proc sizes_variant {name exp sub} {
    set text [read_file [file join $::root design bmr sizes.tcl]]
    if {[regsub -line $exp $text $sub text] != 1} { error "sizes_variant: '$exp' not found once" }
    set path [file join $::scratch analysis $name.tcl]
    file mkdir [file dirname $path]
    bricks::write_text $path $text
    return $path
}
# The design's ladder from a dict, whatever sizes.tcl holds: 51.2 LSB fixed, 7 bits
proc test_ladder {} { analysis::ladder {r_fixed_series 1 r_fixed_parallel 4 trim_bits 7} }
# 1 when A lies within REL (a fraction) of B
proc near {a b rel} { expr {abs($a - $b) <= $rel * abs($b)} }

# ---------------------------------------------------------------------------------------------
# The equations.

test analysis-loop-gain-k4 {equation (11) gives 0.667 at K = 4} -body {
    format %.3f [analysis::loop_gain 4]
} -result 0.667

test analysis-k1-no-current {K = 1: equation (4) gives I = 0 and equation (11) a loop gain of 1} -body {
    list [analysis::beta_current 1 50e3 100e-6] [analysis::loop_gain 1]
} -result {0.0 1.0}

test analysis-k1-no-trim {K = 1: no R gives a Vref above VTHN} -body {
    analysis::trim_r 1 100e-6 0.5 0.75
} -returnCodes error -match glob -result {*no R gives Vref*}

test analysis-zero-tc-paper {the paper's 2-micron slopes give Vov0 = 0.8 V (equation 8) and R = 1/(0.8 beta1) at K = 4 (equation 9)} -body {
    # -3000 ppm/C of 0.8 V, +2000 ppm/C for R, -1.5/T at 300 K for KP.
    set z [analysis::zero_tc_r 4 100e-6 -2.4e-3 2000e-6 [expr {-1.5 / 300}]]
    list [format %.4f [dict get $z vov]] [format %.1f [dict get $z r]]
} -result {0.8000 12500.0}

test analysis-zero-tc-none {slopes that no positive Vov cancels have no zero-TC R} -body {
    analysis::zero_tc_r 4 100e-6 -2.4e-3 6000e-6 -1e-3
} -returnCodes error -match glob -result {*no zero-TC R*}

test analysis-equations-agree {equations (4) and (5) at the R that trim_r gives: Vref is the target and I = beta1 Vov^2 / 2} -body {
    set r [analysis::trim_r 4 100e-6 0.5 0.75]
    list [format %.6f [analysis::beta_vref 4 $r 100e-6 0.5]] \
        [format %.6e [analysis::beta_current 4 $r 100e-6]] [format %.6e [expr {100e-6 * 0.25**2 / 2}]]
} -result {0.750000 3.125000e-06 3.125000e-06}

test analysis-fit-square-law {two points of a known square law give back its VT and beta} -body {
    set vt 0.5; set b 100e-6
    set fit [analysis::fit_square_law 1e-6 [analysis::square_law_vgs 1e-6 $vt $b] \
                 4e-6 [analysis::square_law_vgs 4e-6 $vt $b]]
    list [format %.6f [dict get $fit vth]] [format %.6e [dict get $fit beta]]
} -result {0.500000 1.000000e-04}

test analysis-fit-inverted {points whose current falls as VGS rises are refused} -body {
    analysis::fit_square_law 1e-6 0.7 2e-6 0.6
} -returnCodes error -match glob -result {*do not rise together*}

test analysis-temp-slope {the slope of the parabola y = T^2 through three points is 2T} -body {
    set pts {{-40 1600} {27 729} {125 15625}}
    list [format %.9f [analysis::temp_slope $pts 27]] [format %.9f [analysis::temp_slope $pts -40]]
} -result {54.000000000 -80.000000000}

test analysis-ladder-describes {the dict of the design's ladder: branches of 64 down to 1 unit, 51.2 LSB fixed, 128 codes} -body {
    set l [test_ladder]
    list [dict get $l branches] [dict get $l lsb_units] [dict get $l fixed_lsb] [dict get $l codes]
} -result {{64 32 16 8 4 2 1} 64 51.2 128}

# From the network: the fixed part is 1 + 1/4 units, and branch k adds 2^k / 64 of a unit's
# conductance.
test analysis-ladder-hand {ladder_r against the network's series and parallel sums: code 0 is 64/51.2 units, code 1 adds the 64-unit branch, the top code is 64/178.2} -body {
    set l [test_ladder]
    set hand [list [expr {1.0 + 1.0 / 4}] [expr {1.0 / (1.0 / 1.25 + 1.0 / 64)}] \
        [expr {1.0 / (1.0 / 1.25 + 1.0 / 64 + 1.0 / 32 + 1.0 / 16 + 1.0 / 8 + 1.0 / 4 + 1.0 / 2 + 1)}]]
    set bad {}
    foreach code {0 1 127} h $hand law [list [expr {64 / 51.2}] [expr {64 / 52.2}] [expr {64 / 178.2}]] {
        set r [analysis::ladder_r $l 1.0 $code]
        if {![near $r $h 1e-12] || ![near $r $law 1e-12]} { lappend bad "code $code: $r, from the network $h" }
    }
    list [format %.6f [analysis::ladder_r $l 1.0 0]] [format %.6f [analysis::ladder_r $l 1.0 127]] $bad
} -result {1.250000 0.359147 {}}

test analysis-ladder-ends {R falls as the code rises; codes just past each end are refused} -body {
    set l [test_ladder]
    list [expr {[analysis::ladder_r $l 1.0 63] > [analysis::ladder_r $l 1.0 64]}] \
        [catch {analysis::ladder_r $l 1.0 -1}] [catch {analysis::ladder_r $l 1.0 128}] \
        [catch {analysis::ladder_r $l 1.0 0.5}]
} -result {1 1 1 1}

test analysis-ladder-refuses {a ladder without bits or with no parallel unit is refused} -body {
    list [catch {analysis::ladder {r_fixed_series 1 r_fixed_parallel 4 trim_bits 0}}] \
        [catch {analysis::ladder {r_fixed_series 1 r_fixed_parallel 0 trim_bits 7}}]
} -result {1 1}

# A 50 kOhm unit and beta1 of 100 uA/V^2 at K = 4: Vref - VTHN = (51.2 + code) x 3.125 mV.
test analysis-trim-range-edge {targets at the end codes' Vref are in range; 1 uV past either end is not, and its code is the end code} -body {
    set l [test_ladder]
    set low [analysis::beta_vref 4 [analysis::ladder_r $l 50e3 0] 100e-6 0.5]
    set top [analysis::beta_vref 4 [analysis::ladder_r $l 50e3 127] 100e-6 0.5]
    set out {}
    foreach target [list $low [expr {$low - 1e-6}] $top [expr {$top + 1e-6}]] {
        set p [analysis::trim_plan 4 100e-6 0.5 50e3 $l $target]
        lappend out [dict get $p in_range] [dict get $p code]
    }
    set out
} -result {1 0 0 0 1 127 0 127}

test analysis-trim-equal-steps {by equation (5) Vref is linear in the ladder's conductance: every step is 3.125 mV, the lowest code of equal steps is kept, and the trim is code 29 (exact 28.8)} -body {
    set p [analysis::trim_plan 4 100e-6 0.5 50e3 [test_ladder] 0.75]
    list [dict get $p code] [format %.4f [dict get $p err_mv]] [format %.6f [dict get $p step_mv]] \
        [format %.6f [dict get $p step_least_mv]] [format %.6f [dict get $p lsb_mv]] [dict get $p step_code]
} -result {29 0.6250 3.125000 3.125000 3.125000 0}

test analysis-code-steps-orders {the largest and least steps are found whichever comes first, rising or falling} -body {
    set out {}
    foreach v {{0.700 0.705 0.708} {0.700 0.703 0.708} {0.708 0.703 0.700}} {
        set s [analysis::code_steps $v]
        lappend out [dict get $s code] [format %.1f [expr {[dict get $s largest] * 1e3}]] \
            [format %.1f [expr {[dict get $s least] * 1e3}]]
    }
    lappend out [catch {analysis::code_steps {0.7}}]
} -result {0 5.0 3.0 1 5.0 3.0 0 5.0 3.0 1}

# With eta 0.25 the step is 3.125 / 1.25 = 2.5 mV, and 0.75 V needs 100 LSB: code 48.8.
test analysis-body-effect-is-larger-r {with eta, the conductance that a target needs is (1 + eta) times the paper's} -body {
    set l [test_ladder]
    set p0 [analysis::trim_plan 4 100e-6 0.5 50e3 $l 0.75 0]
    set p1 [analysis::trim_plan 4 100e-6 0.5 50e3 $l 0.75 0.25]
    list [dict get $p0 code] [dict get $p1 code] [format %.4f [dict get $p1 step_mv]]
} -result {29 49 2.5000}

# ---------------------------------------------------------------------------------------------
# The worked example of docs/analysis.md at tt_27, held to the script within 1 %.

test analysis-hand-calc-tt27 {the script's tt_27 figures against the worked example of docs/analysis.md} -body {
    set r [dict get [an_table] tt_27]
    set bad {}
    foreach {key hand} {r_mid 40244 i_mid 1.9875e-6 vref_mid 0.74012 r_trim 38315
                        r_trim_paper 47005 code_exact 69.80 vref 0.75034 err_mv 0.342
                        i 2.200e-6 itotal 6.60e-6 lsb_mv 1.7036 step_mv 1.7036 step_least_mv 1.7036} {
        if {![near [dict get $r $key] $hand 0.01]} { lappend bad "$key [dict get $r $key] not $hand" }
    }
    list [dict get $r code] $bad
} -result {70 {}}

# ---------------------------------------------------------------------------------------------
# The kit's figures.

test analysis-r-corner-ss-rh {R at ss_rh_27 is not R at tt_27: the resistor corner's files are loaded (design review R16)} -body {
    set k [an_kit]
    set r [expr {[dict get $k ss_rh_27 r_unit] / [dict get $k tt_27 r_unit]}]
    list [expr {$r > 1.10}] [expr {[dict get $k ss_rl_27 r_unit] < [dict get $k tt_27 r_unit]}]
} -result {1 1}

test analysis-kit-header-corner-files {the header of ss_rh loads the ss transistors and the high resistor files; an unknown process is refused} -body {
    set h [analysis::kit_header {name ss_rh_27 process ss temp 27 res high cap high}]
    list [regexp {parameters_fet_ss\.spice} $h] [regexp {parameters_res_high\.spice} $h] \
        [regexp {res_high__cap_high\.spice} $h] [regexp {res_typical} $h] \
        [catch {analysis::kit_header {name x process nokit temp 27 res nom cap nom}}]
} -result {1 1 1 0 1}

# The second simulation: M1 at a third current (the planned branch current, between the two
# fit points), at two corners; the square law from kit_params.txt must give its VGS within
# 3 mV. Half the fitted beta1 would move the prediction by about 90 mV at tt_27.
proc m1_vgs_run {corner tag} {
    set sizes [an_sizes]
    set i0 [expr {[dict get $sizes ibranch_ua] * 1e-6}]
    set c [lsearch -inline -index 1 [lmap c [an_corners] {list x [dict get $c name] $c}] $corner]
    set deck "second simulation of M1 at the branch current\n"
    append deck [analysis::kit_header [lindex $c 2]]
    append deck "I1 0 g $i0\n"
    for {set f 1} {$f <= [dict get $sizes m1_fingers]} {incr f} {
        append deck "XM$f g g 0 0 sky130_fd_pr__nfet_01v8 W=[dict get $sizes m1_w]\
            L=[dict get $sizes m1_l] m=1\n"
    }
    append deck ".control\nset num_threads=1\nop\nlet vgs = v(g)\nprint vgs\necho ANALYSIS_DONE\n.endc\n.end\n"
    set v [analysis::run_ngspice [file join $::scratch analysis $tag] $deck]
    set k [dict get [an_kit] $corner]
    list [dict get $v vgs] [analysis::square_law_vgs $i0 [dict get $k vthn] [dict get $k beta1]] \
        [analysis::square_law_vgs $i0 [dict get $k vthn] [expr {[dict get $k beta1] / 2}]]
}
test analysis-fit-second-sim {an op of M1 at a third current agrees with the fitted square law within 3 mV at tt_27 and ff_rh_125, and half the beta1 would not} -body {
    set out {}
    foreach corner {tt_27 ff_rh_125} {
        lassign [m1_vgs_run $corner $corner] sim fit half
        lappend out [expr {abs($sim - $fit) < 3e-3}] [expr {abs($sim - $half) > 30e-3}]
    }
    set out
} -result {1 1 1 1}

test analysis-kit-params-current {analysis/kit_params.txt is what analysis/kit_params.tcl writes now} -body {
    set out [file join $::scratch analysis kit_params.txt]
    file mkdir [file dirname $out]
    exec tclsh [file join $::root analysis kit_params.tcl] $out
    string equal [string trim [read_file $out]] \
        [string trim [read_file [file join $::root analysis kit_params.txt]]]
} -result 1

test analysis-doc-current {the tables of docs/analysis.md are what analysis/bmr.tcl writes now} -body {
    set copy [file join $::scratch analysis analysis.md]
    file mkdir [file dirname $copy]
    file copy -force [file join $::root docs analysis.md] $copy
    exec tclsh [file join $::root analysis bmr.tcl] $copy
    string equal [read_file $copy] [read_file [file join $::root docs analysis.md]]
} -result 1

test analysis-current-budget {every corner's trimmed total current lies in the specification's 1 to 20 uA band, ss at -40 C included} -body {
    set t [an_table]
    lassign [analysis::extreme $t itotal greatest] hi vhi
    lassign [analysis::extreme $t itotal least] lo vlo
    list [expr {$vhi < 20e-6}] [expr {$vlo > 1e-6}] [string match ss_*_m40 $lo]
} -result {1 1 1}

# ---------------------------------------------------------------------------------------------
# Inputs that must be refused.

test analysis-sizes-design {the design's sizes read, counts as integers} -body {
    set s [an_sizes]
    list [dict get $s K] [dict get $s m1_fingers] [dict get $s r_fixed_series] \
        [dict get $s r_fixed_parallel] [dict get $s trim_bits]
} -result {4.0 2 1 4 7}

test analysis-sizes-missing {a missing sizes file fails} -body {
    analysis::read_sizes [file join $::cases no_such_sizes.tcl]
} -returnCodes error -match glob -result {*missing or unreadable*}

test analysis-sizes-garbled {a garbled sizes file fails} -body {
    analysis::read_sizes [file join $::cases sizes_garbled.tcl]
} -returnCodes error -match glob -result {*cannot be read*}

test analysis-sizes-word {a size that is a word fails} -body {
    analysis::read_sizes [sizes_variant word {^set K .*$} {set K four}]
} -returnCodes error -match glob -result {*K * must be a finite number*}

test analysis-sizes-no-k {a sizes file without K fails} -body {
    analysis::read_sizes [sizes_variant no_k {^set K .*$} {}]
} -returnCodes error -match glob -result {*does not set K}

test analysis-sizes-old-ladder {a sizes file with the series ladder's r_fixed_units in place of r_fixed_series fails} -body {
    analysis::read_sizes [sizes_variant old_ladder {^set r_fixed_series .*$} {set r_fixed_units 29}]
} -returnCodes error -match glob -result {*does not set r_fixed_series}

test analysis-sizes-no-parallel {a sizes file without r_fixed_parallel fails} -body {
    analysis::read_sizes [sizes_variant no_parallel {^set r_fixed_parallel .*$} {}]
} -returnCodes error -match glob -result {*does not set r_fixed_parallel}

test analysis-sizes-exec {a sizes file that runs a command fails} -body {
    analysis::read_sizes [sizes_variant exec {^set K .*$} {set K [exec echo 4]}]
} -returnCodes error -match glob -result {*cannot be read*}

test analysis-sizes-zero-series {no unit in series with the fixed part fails} -body {
    analysis::read_sizes [sizes_variant zero_series {^set r_fixed_series .*$} {set r_fixed_series 0}]
} -returnCodes error -match glob -result {*r_fixed_series*must be positive, got 0.0}

test analysis-sizes-negative-parallel {a negative count of parallel units fails} -body {
    analysis::read_sizes [sizes_variant negative_parallel {^set r_fixed_parallel .*$} {set r_fixed_parallel -4}]
} -returnCodes error -match glob -result {*r_fixed_parallel*must be positive*}

test analysis-sizes-whole-parallel {4.0 parallel units read as 4; 4.5 fails} -body {
    set whole [analysis::read_sizes [sizes_variant whole_parallel {^set r_fixed_parallel .*$} {set r_fixed_parallel 4.0}]]
    list [dict get $whole r_fixed_parallel] [catch {analysis::read_sizes \
        [sizes_variant half_parallel {^set r_fixed_parallel .*$} {set r_fixed_parallel 4.5}]} err] \
        [string match {*r_fixed_parallel*whole number, got 4.5} $err]
} -result {4 1 1}

test analysis-sizes-half-bit {a fraction of a bit fails} -body {
    analysis::read_sizes [sizes_variant half_bit {^set trim_bits .*$} {set trim_bits 6.5}]
} -returnCodes error -match glob -result {*trim_bits*whole number*}

test analysis-kit-missing {a missing kit_params file fails} -body {
    analysis::read_kit_params [file join $::cases no_such_kit_params.txt]
} -returnCodes error -match glob -result {*missing or unreadable*}

test analysis-kit-garbled {a kit_params file with a garbled value fails} -body {
    analysis::read_kit_params [file join $::cases kit_params_garbled.txt]
} -returnCodes error -match glob -result {*vthn*must be a finite number*}

test analysis-kit-no-generator {a kit_params file that does not name its generator fails} -body {
    analysis::read_kit_params [file join $::cases kit_params_no_generator.txt]
} -returnCodes error -match glob -result {*does not say that analysis/kit_params.tcl generated it}

test analysis-kit-no-eta {a kit_params file without the eta column fails} -body {
    analysis::read_kit_params [file join $::cases kit_params_no_eta.txt]
} -returnCodes error -match glob -result {*header must be*}

test analysis-kit-no-corner {a kit_params file without a locked corner fails the table} -body {
    analysis::corner_table [an_sizes] \
        [analysis::read_kit_params [file join $::cases kit_params_no_corner.txt]] [an_corners]
} -returnCodes error -match glob -result {*lack corner ss_rh_125}

test analysis-corners-garbled {a limits file whose corner holds a line that is not key = value fails} -body {
    analysis::read_corners [file join $::cases corners_garbled.toml]
} -returnCodes error -match glob -result {*corners_garbled.toml:5: cannot read 'temp 27'*}

test analysis-corners-lock {the lock gives fifteen corners, ss_rh_27 with the high resistors} -body {
    set c [an_corners]
    set s [lsearch -inline -index 1 [lmap x $c {list x [dict get $x name] $x}] ss_rh_27]
    list [llength $c] [dict get [lindex $s 2] res] [dict get [lindex $s 2] vtarget]
} -result {15 high 0.75}

test analysis-ngspice-fails {a deck that ngspice cannot run gives no figures} -body {
    analysis::run_ngspice [file join $::scratch analysis broken] \
        "broken deck\nX1 a b no_such_model\n.control\nop\necho ANALYSIS_DONE\n.endc\n.end\n"
} -returnCodes error -match glob -result {*ngspice*}

# ---------------------------------------------------------------------------------------------
# Picks of a worst corner, unequal values in both orders.

test analysis-extreme-orders {the greatest and the least are found whichever comes first} -body {
    set ab [dict create a {x 1.0} b {x 2.0}]
    set ba [dict create b {x 2.0} a {x 1.0}]
    list [lindex [analysis::extreme $ab x greatest] 0] [lindex [analysis::extreme $ba x greatest] 0] \
        [lindex [analysis::extreme $ab x least] 0] [lindex [analysis::extreme $ba x least] 0]
} -result {b b a a}

test analysis-extreme-refuses {an empty table, a row without the figure and an unknown sense are refused} -body {
    list [catch {analysis::extreme {} x greatest}] \
        [catch {analysis::extreme {a {y 1}} x greatest}] \
        [catch {analysis::extreme {a {x 1}} x most}]
} -result {1 1 1}

test analysis-worst-step-corner {the largest and least of the corners' largest steps are picked where the table shows them, and a doubled or halved step elsewhere moves each pick} -body {
    set t [an_table]
    lassign [analysis::extreme $t step_mv greatest] worst v
    lassign [analysis::extreme $t step_mv least] least w
    dict set t tt_27 step_mv [expr {2 * $v}]
    dict set t tt_m40 step_mv [expr {$w / 2}]
    list $worst $least [lindex [analysis::extreme $t step_mv greatest] 0] \
        [lindex [analysis::extreme $t step_mv least] 0]
} -result {ss_rl_125 ff_rh_m40 tt_27 tt_m40}
