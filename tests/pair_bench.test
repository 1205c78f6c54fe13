# The differential pair's benches and bias generator, on the sweep and on stand-ins

# Every run starts at the top, side by side (each ngspice one thread), and each test waits for
# the runs it reads.

# The harness: runs DECK of benches/prims as signoff would at tt, 27 C, 1.8 V, in
# build/tests/pairbench/TAG: $ROOT and {vdd} filled in, the kit's tt models and .temp 27 added
# after the title ($PDK_ROOT is left for ngspice to read from the environment), and each pair of
# the sweep given its schematic from bricks::diffpair_netlist as its cell. PLANTS, a dict
# NAME -> {PORT MV}, puts a MV millivolt source in series with the gate port PORT (GA or GB)
# inside that cell, the cell's inner gate MV above the port.
proc pairbench_run {tag deck {plants {}}} {
    if {![info exists ::env(PDK_ROOT)]} { error "PDK_ROOT is not set" }
    set cells ""
    dict for {name cell} [sweep_cells] {
        if {[dict get $cell kind] ne "diffpair"} continue
        set net [bricks::diffpair_netlist $name {*}[dict get $cell args]]
        if {[dict exists $plants $name]} {
            lassign [dict get $plants $name] port mv
            set dev [dict get {GA XA GB XB} $port]
            if {![regsub -line "^($dev \\S+) $port " $net "\\1 ${port}_in " net]} {
                error "no gate $port on $dev in $name"
            }
            set net [string map [list .ends "Vplant ${port}_in $port ${mv}m\n.ends"] $net]
        }
        append cells $net
    }
    set text [string map [list {$ROOT} $::root {{vdd}} 1.8] \
        [read_file [file join $::root benches prims $deck]]]
    set title [string first \n $text]
    set dir [file join $::scratch pairbench $tag]
    bricks::write_text [file join $dir run.sp] [string cat [string range $text 0 $title] \
        [kit_tt] \
        $cells [string range $text [expr {$title + 1}] end]]
    bg_start $tag $dir [list ngspice -b run.sp]
}

# The readings of a bench's output: NAME VALUE for each `vos_mv = VALUE`, NAME from the line
# `instance NAME` before it ("" before any), in order, repeats kept.
proc pairbench_readings {out} {
    set name ""
    set readings {}
    foreach line [split $out \n] {
        if {[regexp {^instance (\S+)\s*$} $line -> name]} continue
        if {[regexp {^vos_mv =(.*)$} $line -> v]} { lappend readings $name [string trim $v] }
    }
    return $readings
}

# Checks the readings of a pair.sp run: each pair of the sweep once, in order, as a number; those
# named in PLANTED 0.30 mV within 5 uV, the others clean, under 1e-6 mV (a clean schematic reads
# 1e-10 to 2e-9 mV, the solver's rounding). Returns what is wrong.
proc pairbench_check {readings planted} {
    set bad {}
    set pairs [dict keys [dict filter [sweep_cells] script {k c} {expr {[dict get $c kind] eq "diffpair"}}]]
    set names [lmap {n v} $readings {set n}]
    if {$names ne $pairs} { lappend bad "instances {$names}, sweep {$pairs}" }
    foreach {n v} $readings {
        if {![string is double -strict $v]} { lappend bad "$n: '$v'"; continue }
        if {$n in $planted} {
            if {abs($v - 0.30) > 0.005} { lappend bad "$n: $v mV, planted 0.30" }
        } elseif {abs($v) > 1e-6} {
            lappend bad "$n: $v mV, clean"
        }
    }
    return $bad
}

set pairbench_gen [file join $root benches prims pair_bias.tcl]
set pairbench_inc [file join $root benches prims pair_bias.inc]
set pairbench_dir [file join $scratch pairbench]

# The second simulation of the bias: each pair's device (W, L, m = fingers), diode-connected and
# driven by itail / 2 of pair_bias.inc from a current source (the generator swept a voltage
# instead), prints |vgs| and |vgs| - |vth| at tt, 27 C.
proc pairbench_overdrive_deck {} {
    set deck "* second simulation of the pair bias\n"
    append deck [kit_tt]
    append deck ".include $::pairbench_inc\nVdd vdd 0 1.8\n"
    set control ".control\nop\n"
    set k 0
    dict for {name cell} [sweep_cells] {
        if {[dict get $cell kind] ne "diffpair"} continue
        set p [bricks::diffpair_params {*}[dict get $cell args]]
        set geo "W=[dict get $p w] L=[dict get $p l] m=[dict get $p fingers]"
        set model [dict get $p model]
        if {[dict get $p type] eq "nmos"} {
            append deck "X$k d$k d$k 0 0 $model $geo\nI$k vdd d$k {itail_$name / 2}\n"
            append control "let vgs = v(d$k)\n"
        } else {
            append deck "X$k d$k d$k vdd vdd $model $geo\nI$k d$k 0 {itail_$name / 2}\n"
            append control "let vgs = 1.8 - v(d$k)\n"
        }
        append control "let ov = vgs - abs(@m.x$k.m$model\[vth\])\necho ov $name \$&vgs \$&ov\n"
        incr k
    }
    return "$deck$control.endc\n.end\n"
}

# Every run, started now. A run that cannot start fails the tests that read it.
bricks::write_text [file join $pairbench_dir gen_far sweep.tcl] \
    "# one pair, for a bias run whose overdrive is out of reach\ndiffpair far_n -type nmos -w 1 -l 1 -fingers 2\n"
set pairbench_plant_ga {pair_n_w4_l0p5_f8 {GA 0.30} pair_p_w2_l0p5_f4 {GA 0.30}}
set pairbench_plant_gb {pair_n_w4_l0p5_f8 {GB 0.30} pair_p_w2_l0p5_f4 {GB 0.30}}
foreach {tag body} {
    gen_far {bg_start gen_far [file join $pairbench_dir gen_far] [list tclsh $pairbench_gen \
        [file join $pairbench_dir gen_far sweep.tcl] [file join $pairbench_dir gen_far far.inc] 1.5]}
    gen_now {bg_start gen_now [file join $pairbench_dir gen_now] [list tclsh $pairbench_gen \
        [file join $root design prims sweep.tcl] [file join $pairbench_dir gen_now pair_bias.inc]]}
    overdrive {
        bricks::write_text [file join $pairbench_dir overdrive run.sp] [pairbench_overdrive_deck]
        bg_start overdrive [file join $pairbench_dir overdrive] [list ngspice -b run.sp]
    }
    clean {pairbench_run clean pair.sp}
    plant_ga {pairbench_run plant_ga pair.sp $pairbench_plant_ga}
    plant_gb {pairbench_run plant_gb pair.sp $pairbench_plant_gb}
    plant_far {pairbench_run plant_far pair.sp {pair_n_w1_l1_f6 {GA 100}}}
    mc_ga {pairbench_run mc_ga pair_mc.sp {pair_n_w4_l0p5_f8 {GA 0.30}}}
    mc_gb {pairbench_run mc_gb pair_mc.sp {pair_n_w4_l0p5_f8 {GB 0.30}}}
} {
    if {[catch $body err]} { set bg_failed($tag) $err }
}

# ---------------------------------------------------------------------------------------------
# The bias generator pair_bias.tcl: bad inputs fail and write nothing.

# Runs the generator at once in build/tests/pairbench/TAG; returns {exit-code output-exists}.
proc pairbench_bias {tag sweep args} {
    set out [file join $::pairbench_dir $tag out.inc]
    file delete -force $out
    bg_start $tag [file join $::pairbench_dir $tag] [list tclsh $::pairbench_gen $sweep $out {*}$args]
    list [lindex [bg_wait $tag] 0] [file exists $out]
}

test pairbench-bias-missing-sweep-fails {pair_bias.tcl with a missing sweep fails and writes nothing} -body {
    pairbench_bias gen_missing [file join $cases no_such_sweep.tcl]
} -result {1 0}

test pairbench-bias-garbled-sweep-fails {pair_bias.tcl with a garbled sweep fails and writes nothing} -body {
    pairbench_bias gen_garbled [file join $cases sweep_garbled.tcl]
} -result {1 0}

test pairbench-bias-no-pair-fails {pair_bias.tcl with a sweep of mirrors only fails and writes nothing} -body {
    pairbench_bias gen_no_pair [file join $cases sweep_small.tcl]
} -result {1 0}

test pairbench-bias-unreachable-overdrive-fails {an overdrive past the gate sweep (1.5 V) fails, writes nothing} -body {
    list [lindex [bg_wait gen_far] 0] [file exists [file join $pairbench_dir gen_far far.inc]]
} -result {1 0}

# ---------------------------------------------------------------------------------------------
# What pair_bias.inc holds.

# The .param values of pair_bias.inc: a dict KIND -> NAME -> value (KIND itail, vcm or rload).
proc pairbench_params {} {
    set params [dict create]
    foreach line [spice_lines $::pairbench_inc] {
        if {[regexp -nocase {^\.param\s+(itail|vcm|rload)_(\S+)\s*=\s*(\S+)\s*$} $line -> kind name v]} {
            dict set params $kind $name $v
        }
    }
    return $params
}

test pairbench-bias-has-each-pair {pair_bias.inc: itail_, vcm_ and rload_ for each pair of the sweep, none else} -body {
    set pairs {}
    dict for {name cell} [sweep_cells] {
        if {[dict get $cell kind] eq "diffpair"} { lappend pairs $name }
    }
    set params [pairbench_params]
    set bad {}
    foreach kind {itail vcm rload} {
        set names [expr {[dict exists $params $kind] ? [dict keys [dict get $params $kind]] : {}}]
        if {[lsort $names] ne [lsort $pairs]} { lappend bad "${kind}_ for {[lsort $names]}, pairs {[lsort $pairs]}" }
    }
    set bad
} -result {}

test pairbench-bias-is-generated-now {pair_bias.inc is what pair_bias.tcl writes from the sweep now} -body {
    lassign [bg_wait gen_now] rc out
    if {$rc} { error "pair_bias.tcl failed:\n$out" }
    expr {[read_file [file join $pairbench_dir gen_now pair_bias.inc]] eq [read_file $pairbench_inc]}
} -result 1

# A hand calculation: each load drops rload x itail / 2 = 0.6 V at balance (a factor of 2 in
# either gives 0.3 or 1.2 V).
test pairbench-bias-load-drops-0p6 {rload x itail / 2 is 0.6 V within 0.1% for each pair} -body {
    set params [pairbench_params]
    set bad {}
    dict for {name r} [dict get $params rload] {
        set drop [expr {$r * [dict get $params itail $name] / 2}]
        if {abs($drop - 0.6) > 0.0006} { lappend bad "$name: $drop V" }
    }
    set bad
} -result {}

# The second simulation: |vgs| - |vth| within 5 mV of 0.15 V (a current off by a factor of 2
# moves it by about 80 mV), and vcm |vgs| + 0.25 V for NMOS, 1.8 - 0.25 - |vgs| for PMOS,
# within 2 mV (a swapped sign moves the PMOS common mode by about 0.5 V).
test pairbench-bias-current-gives-the-overdrive {itail / 2 gives 0.15 V overdrive, vcm the 0.25 V tail} -body {
    lassign [bg_wait overdrive] rc out
    set params [pairbench_params]
    set bad {}
    set seen {}
    foreach line [split $out \n] {
        if {![regexp {^ov (\S+) (\S+) (\S+)$} $line -> name vgs ov]} continue
        lappend seen $name
        if {abs($ov - 0.15) > 0.005} { lappend bad "$name: overdrive $ov V" }
        set type [dict get [bricks::diffpair_params {*}[dict get [sweep_cells] $name args]] type]
        set vcm [dict get $params vcm $name]
        set tail [expr {$type eq "nmos" ? $vcm - $vgs : 1.8 - $vcm - $vgs}]
        if {abs($tail - 0.25) > 0.002} { lappend bad "$name: vcm $vcm V puts the tail $tail V from its rail" }
    }
    if {[lsort $seen] ne [lsort [dict keys [dict get $params itail]]]} {
        lappend bad "overdrive of {$seen} in:\n$out"
    }
    set bad
} -result {}

# ---------------------------------------------------------------------------------------------
# The benches' lists of cells.

# The X lines of a bench: a list of {cell nodes} for each, cell the last word.
proc pairbench_instances {deck} {
    set out {}
    foreach line [spice_lines [file join $::root benches prims $deck]] {
        if {[regexp -nocase {^X} $line]} { lappend out [list [lindex $line end] [lrange $line 1 end-1]] }
    }
    return $out
}

test pairbench-bench-lists-each-pair-once {pair.sp has one X line, of 6 nodes, for each pair of the sweep, none else} -body {
    set count [dict create]
    set bad {}
    foreach x [pairbench_instances pair.sp] {
        lassign $x name nodes
        dict incr count $name
        if {[llength $nodes] != 6} { lappend bad "$name: [llength $nodes] nodes for DA DB GA GB T B" }
    }
    dict for {name cell} [sweep_cells] {
        if {[dict get $cell kind] ne "diffpair"} continue
        set n [expr {[dict exists $count $name] ? [dict get $count $name] : 0}]
        if {$n != 1} { lappend bad "$name: $n" }
    }
    dict for {name n} $count {
        if {![dict exists [sweep_cells] $name] || [dict get [sweep_cells] $name kind] ne "diffpair"} {
            lappend bad "$name: no pair of the sweep"
        }
    }
    set bad
} -result {}

test pairbench-mc-holds-the-ota-pair {pair_mc.sp has one X line: pair_n_w4_l0p5_f8, 6 nodes} -body {
    lmap x [pairbench_instances pair_mc.sp] { list [lindex $x 0] [llength [lindex $x 1]] }
} -result {{pair_n_w4_l0p5_f8 6}}

# ---------------------------------------------------------------------------------------------
# The measurement on stand-in schematics: clean, planted on each gate, planted out of the sweep.

test pairbench-clean-reads-zero {pair.sp, clean stand-ins: each pair once, under 1 nV, no error} -body {
    lassign [bg_wait clean] rc out
    set bad [pairbench_check [pairbench_readings $out] {}]
    if {[regexp -nocase -line {^.*error.*$} $out line]} { lappend bad $line }
    set bad
} -result {}

test pairbench-planted-ga-reads-0p30 {+0.30 mV in series with GA (an NMOS and a PMOS pair) reads 0.30 mV} -body {
    lassign [bg_wait plant_ga] rc out
    pairbench_check [pairbench_readings $out] [dict keys $pairbench_plant_ga]
} -result {}

test pairbench-planted-gb-reads-0p30 {+0.30 mV in series with GB (the other order) reads 0.30 mV} -body {
    lassign [bg_wait plant_gb] rc out
    pairbench_check [pairbench_readings $out] [dict keys $pairbench_plant_gb]
} -result {}

test pairbench-out-of-sweep-errors {100 mV on GA: an ngspice error, no reading for that pair, the others read} -body {
    lassign [bg_wait plant_far] rc out
    set names [lmap {n v} [pairbench_readings $out] {set n}]
    list [regexp -line {^Error} $out] [expr {"pair_n_w1_l1_f6" in $names}] [llength $names]
} -result {1 0 7}

test pairbench-mc-signed {pair_mc.sp: +0.30 mV on GA reads -0.30, on GB +0.30 (within 5 uV)} -body {
    set bad {}
    foreach {tag want} {mc_ga -0.30 mc_gb 0.30} {
        lassign [bg_wait $tag] rc out
        set r [pairbench_readings $out]
        if {[llength $r] != 2 || ![string is double -strict [lindex $r 1]]} {
            lappend bad "$tag: readings {$r}"
        } elseif {abs([lindex $r 1] - $want) > 0.005} {
            lappend bad "$tag: [lindex $r 1] mV, want $want"
        }
    }
    set bad
} -result {}
