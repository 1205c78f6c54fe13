# The reference bmr as text, no simulation: its schematic design/bmr/bmr.spice held to the sizes
# of design/bmr/sizes.tcl, and every bench benches/bmr/*.sp held to the design review: each TRIM
# bit a VCVS from the VDD node and no command that re-parses the kit's models (R3; second
# review, case 1), nodesets only on ports and on the nets of the node check's list (R17).
# Sourced by tests/all.tcl inside Magic, with its helper read_file and root, scratch and cases.
source [file join $::root analysis analysis.tcl]

# ---------------------------------------------------------------------------------------------
# SPICE text. SPICE is case-blind, so every reader works in lower case.

# The lines of a SPICE text in lower case, a continuation line (+) joined to the line before it,
# comment (*) and blank lines dropped.
proc bmr_lines {text} {
    set out {}
    foreach line [split [string tolower $text] \n] {
        set line [string trim $line]
        if {$line eq "" || [string match {\**} $line]} continue
        if {[string match +* $line]} {
            if {[llength $out] == 0} { error "a continuation line with no line before it: $line" }
            lset out end "[lindex $out end] [string range $line 1 end]"
            continue
        }
        lappend out $line
    }
    return $out
}

# The words of a line; split on white space only, so that braces and quotes stay plain text.
proc bmr_words {line} { regexp -all -inline {\S+} $line }

# The KEY=VALUE words of a line as a dict.
proc bmr_params {line} {
    set p [dict create]
    foreach w [bmr_words $line] {
        if {[regexp {^([^=]+)=(.*)$} $w -> k v]} { dict set p $k $v }
    }
    return $p
}

# The nodes of an element line: the first two for R C L V I B D E G F H (a controlled source's
# output pair), three for Q J, four for M, and for X every word between name and subcircuit.
proc bmr_nodes {line} {
    set words [lsearch -all -inline -not [bmr_words $line] *=*]
    switch -- [string index [lindex $words 0] 0] {
        r - c - l - v - i - b - d - e - g - f - h { return [lrange $words 1 2] }
        q - j { return [lrange $words 1 3] }
        m { return [lrange $words 1 4] }
        x { return [lrange $words 1 end-1] }
        default { return [lrange $words 1 end] }
    }
}

# 1 when the word V is a plain number equal to the number WANT (W=1 equals 1.0).
proc bmr_same {v want} {
    expr {[string is double -strict $v] && abs($v - $want) <= 1e-9 * max(1.0, abs($want))}
}

# ---------------------------------------------------------------------------------------------
# The schematic.

# The subcircuits of a netlist text: a dict NAME -> {ports {...} lines {...}}. Text outside
# them other than dot lines, a nested or unclosed .subckt, or a name given twice is an error.
proc bmr_subckts {text} {
    set ports [dict create]
    set body [dict create]
    set name ""
    foreach line [bmr_lines $text] {
        set words [bmr_words $line]
        switch -- [lindex $words 0] {
            .subckt {
                if {$name ne ""} { error "a .subckt inside .subckt $name: $line" }
                set name [lindex $words 1]
                if {[dict exists $ports $name]} { error "subcircuit $name given twice" }
                dict set ports $name [lrange $words 2 end]
                dict set body $name {}
            }
            .ends {
                if {$name eq ""} { error "an .ends with no .subckt: $line" }
                set name ""
            }
            default {
                if {$name ne ""} {
                    dict lappend body $name $line
                } elseif {![string match .* $line]} {
                    error "a line outside every .subckt: $line"
                }
            }
        }
    }
    if {$name ne ""} { error "no .ends for .subckt $name" }
    set out [dict create]
    dict for {n p} $ports { dict set out $n [dict create ports $p lines [dict get $body $n]] }
    return $out
}

# Every kit device under subcircuit NAME of SUBS, its X instances of other subcircuits expanded:
# a list of dicts {top INST path PATH model MODEL params {w .. l .. m ..}}, INST the line of
# NAME it comes from. X lines only: the kit's devices are subcircuits too.
proc bmr_devices {subs name {top ""} {path ""} {depth 0}} {
    if {$depth > 10} { error "subcircuits nested deeper than 10 at $path" }
    set out {}
    foreach line [dict get $subs $name lines] {
        set words [lsearch -all -inline -not [bmr_words $line] *=*]
        set inst [lindex $words 0]
        if {![string match x* $inst] || [llength $words] < 3} {
            error "subcircuit $name: not an X instance: $line"
        }
        set model [lindex $words end]
        set t [expr {$top eq "" ? $inst : $top}]
        if {[dict exists $subs $model]} {
            lappend out {*}[bmr_devices $subs $model $t $path$inst. [expr {$depth + 1}]]
        } elseif {[string match sky130_fd_pr__* $model]} {
            lappend out [dict create top $t path $path$inst model $model params [bmr_params $line]]
        } else {
            error "subcircuit $name: $inst is of $model, neither a subcircuit here nor a kit device"
        }
    }
    return $out
}

# The differences of one group of devices LABEL from the sizes: COUNT devices, each of MODEL
# (the kit's name without sky130_fd_pr__), W and L as given, m = 1.
proc bmr_group_diffs {label devs count model w l} {
    set out {}
    if {$count == round($count)} { set count [expr {int(round($count))}] }
    if {[llength $devs] != $count} {
        lappend out "$label: [llength $devs] devices, the sizes say $count"
    }
    foreach d $devs {
        set path [dict get $d path]
        if {[dict get $d model] ne "sky130_fd_pr__$model"} {
            lappend out "$label: $path is [dict get $d model], not $model"
        }
        set p [dict get $d params]
        foreach {k want} [list w $w l $l m 1] {
            set v [expr {[dict exists $p $k] ? [dict get $p $k] : "(none)"}]
            if {![bmr_same $v $want]} {
                lappend out "$label: $path has [string toupper $k]=$v, the sizes say $want"
            }
        }
    }
    return $out
}

# Which part of bmr the line INST (an instance of .subckt bmr) belongs to: m1, m2, ..., r<k> for
# the ladder's segment k, s<k> for its switch; "" for none.
proc bmr_part {inst} {
    foreach {exp part} {
        {^xm1_\d+$} m1  {^xm2_\d+$} m2  {^xm3_\d+$} m3  {^xm4_\d+$} m4  {^xm6_\d+$} m6
        {^xm1c_\d+$} m1c  {^xm2c_\d+$} m2c
        {^xm3c_\d+$} m3c  {^xm4c_\d+$} m4c  {^xm6c_\d+$} m6c  {^xmsi$} msi
        {^xmss$} mss  {^xcs$} cs
        {^xrbn\d+$} rbn  {^xrb\d+$} rb  {^xrf\d+$} rf  {^xrq\d+$} rq  {^xc\d+$} c
        {^xr(\d+)$} r  {^xs(\d+)$} s
    } {
        if {[regexp $exp $inst -> k]} { return $part$k }
    }
    return ""
}

# The differences between the schematic SPICE and the sizes file SIZES, one line each; an empty
# list when they agree. A missing or garbled file, or a size the file does not set, is an error.
proc bmr_size_diffs {spice sizes} {
    set s [analysis::read_sizes $sizes]
    foreach name {K m1_w m1_l m1_fingers mnc_w mnc_l mnc_fingers mp_w mp_l mp_fingers mpc_w mpc_l
                  mpc_fingers bias_r_w bias_r_l rb_units rbn_units filt_r_units r_w r_l
                  r_fixed_series r_fixed_parallel trim_bits sw_w sw_l sw_fingers su_w su_l
                  su_sense_w su_sense_l su_c_w su_c_l filt_c_w filt_c_l filt_c_units} {
        if {![dict exists $s $name]} { error "sizes file '$sizes' does not set $name" }
        set $name [dict get $s $name]
    }
    set subs [bmr_subckts [read_file $spice]]
    if {![dict exists $subs bmr]} { error "no .subckt bmr in '$spice'" }
    set out {}

    # Ports: the four fixed ones, then one TRIM a bit, in that order (the benches rely on it).
    set want {vdd vss vref ibias}
    for {set k 0} {$k < $trim_bits} {incr k} { lappend want trim$k }
    set ports [dict get $subs bmr ports]
    if {$ports ne $want} { lappend out "ports: {$ports}, the sizes say {$want}" }

    # What the sizes say of each part: label, count, model, W, L.
    set expect [dict create \
        m1  [list M1 $m1_fingers nfet_01v8 $m1_w $m1_l] \
        m2  [list M2 [expr {$K * $m1_fingers}] nfet_01v8 $m1_w $m1_l] \
        m1c [list M1C $mnc_fingers nfet_01v8 $mnc_w $mnc_l] \
        m2c [list M2C $mnc_fingers nfet_01v8 $mnc_w $mnc_l] \
        m3  [list M3 $mp_fingers pfet_01v8 $mp_w $mp_l] \
        m4  [list M4 $mp_fingers pfet_01v8 $mp_w $mp_l] \
        m6  [list M6 $mp_fingers pfet_01v8 $mp_w $mp_l] \
        m3c [list M3C $mpc_fingers pfet_01v8 $mpc_w $mpc_l] \
        m4c [list M4C $mpc_fingers pfet_01v8 $mpc_w $mpc_l] \
        m6c [list M6C $mpc_fingers pfet_01v8 $mpc_w $mpc_l] \
        msi [list MSI 1 nfet_01v8 $su_w $su_l] \
        mss [list MSS 1 nfet_01v8 $su_sense_w $su_sense_l] \
        cs  [list CS 1 cap_mim_m3_1 $su_c_w $su_c_l] \
        rb  [list RB $rb_units res_xhigh_po $bias_r_w $bias_r_l] \
        rbn [list RBN $rbn_units res_xhigh_po $bias_r_w $bias_r_l] \
        rf  [list "R fixed" [expr {$r_fixed_series + $r_fixed_parallel}] res_xhigh_po $r_w $r_l] \
        rq  [list "filter R" $filt_r_units res_xhigh_po $bias_r_w $bias_r_l] \
        c   [list "filter C" $filt_c_units cap_mim_m3_1 $filt_c_w $filt_c_l]]
    for {set k 0} {$k < $trim_bits} {incr k} {
        dict set expect r$k [list "R branch $k" [expr {2 ** ($trim_bits - 1 - $k)}] \
            res_xhigh_po $r_w $r_l]
        dict set expect s$k [list "switch $k" $sw_fingers nfet_01v8 $sw_w $sw_l]
    }

    set groups [dict create]
    foreach d [bmr_devices $subs bmr] {
        set part [bmr_part [dict get $d top]]
        if {![dict exists $expect $part]} {
            lappend out "[dict get $d path]: a device of no part that the sizes have"
            continue
        }
        dict lappend groups $part $d
    }
    dict for {part e} $expect {
        set devs [expr {[dict exists $groups $part] ? [dict get $groups $part] : {}}]
        lappend out {*}[bmr_group_diffs {*}[linsert $e 1 $devs]]
    }

    # Each branch runs from ns to its switch, which takes it to VSS under its own TRIM bit.
    set nodes [dict create]
    foreach line [dict get $subs bmr lines] {
        dict set nodes [lindex [bmr_words $line] 0] [bmr_nodes $line]
    }
    for {set k 0} {$k < $trim_bits} {incr k} {
        if {![dict exists $nodes xs$k] || ![dict exists $nodes xr$k]} continue
        lassign [dict get $nodes xs$k] drain gate source
        lassign [dict get $nodes xr$k] top bottom
        if {$gate ne "trim$k"} { lappend out "switch $k: xs$k has its gate on $gate, not trim$k" }
        if {$top ne "ns" || $drain ne $bottom || $source ne "vss"} {
            lappend out "branch $k: xr$k {$top $bottom} and xs$k {$drain $source} do not run from ns to vss"
        }
    }
    return $out
}

# ---------------------------------------------------------------------------------------------
# The benches.

# The text of a deck, each `.include $ROOT/PATH` replaced by that file's text (at any depth up
# to 5). A missing file is an error.
proc bmr_deck_text {path {depth 0}} {
    if {$depth > 5} { error "includes nested deeper than 5 at '$path'" }
    set out ""
    foreach line [split [read_file $path] \n] {
        if {[regexp -nocase {^\s*\.include\s+\$ROOT/(\S+)\s*$} $line -> rel]} {
            append out [bmr_deck_text [file join $::root $rel] [expr {$depth + 1}]] \n
        } else {
            append out $line \n
        }
    }
    return $out
}

# A deck's lines split into {netlist control}: the lines outside .control blocks and inside.
proc bmr_deck_parts {lines} {
    set net {}
    set ctl {}
    set in 0
    foreach line $lines {
        set w [lindex [bmr_words $line] 0]
        if {$w eq ".control"} {
            if {$in} { error "a .control inside .control" }
            set in 1
        } elseif {$w eq ".endc"} {
            if {!$in} { error "an .endc with no .control" }
            set in 0
        } elseif {$in} {
            lappend ctl $line
        } else {
            lappend net $line
        }
    }
    if {$in} { error "a .control with no .endc" }
    return [list $net $ctl]
}

# The faults of a deck's TRIM drive, one line each; an empty list when it has none. The one
# instance of bmr has a node for each port of the schematic's .subckt bmr; its TRIM<k> is on node
# trim<k>, and the only other element on that node is `ETRIM<k> trim<k> 0 VDD 0 GAIN`, VDD the
# node of its VDD port and GAIN 0 or 1: trim_search.inc steps etrim<k> with alter. Its .control
# runs no alterparam or reset: they re-parse the kit's models.
proc bmr_trim_faults {deck} {
    lassign [bmr_deck_parts [bmr_lines [bmr_deck_text $deck]]] net ctl
    set ports [dict get [bmr_subckts [read_file [file join $::root design bmr bmr.spice]]] \
        bmr ports]
    set duts [lsearch -all -regexp $net {^x.*\sbmr$}]
    if {[llength $duts] != 1} { return [list "[llength $duts] instances of bmr, not one"] }
    set dut [lindex $net $duts]
    set nodes [bmr_nodes $dut]
    if {[llength $nodes] != [llength $ports]} {
        return [list "$dut: [llength $nodes] nodes for the ports {$ports}"]
    }
    set vdd [lindex $nodes [lsearch -exact $ports vdd]]
    set out {}
    foreach port $ports node $nodes {
        if {![regexp {^trim(\d+)$} $port -> k]} continue
        if {$node ne "trim$k"} { lappend out "port $port of the bmr instance on $node, not trim$k" }
        set drivers {}
        foreach line $net {
            if {$line eq $dut || [string match .* $line]} continue
            if {$node in [bmr_nodes $line]} { lappend drivers $line }
        }
        if {[llength $drivers] != 1} {
            lappend out "$node: [llength $drivers] elements on it besides bmr: [join $drivers {; }]"
            continue
        }
        set w [bmr_words [lindex $drivers 0]]
        if {[llength $w] != 6 || [lrange $w 0 4] ne [list etrim$k $node 0 $vdd 0]
                || !([bmr_same [lindex $w 5] 0] || [bmr_same [lindex $w 5] 1])} {
            lappend out "$node: driven by \"[lindex $drivers 0]\", not etrim$k $node 0 $vdd 0 GAIN"
        }
    }
    foreach line $ctl {
        if {[regexp {(^|;)\s*(alterparam|reset)\M} $line -> - cmd]} {
            lappend out ".control runs $cmd: \"$line\""
        }
    }
    return $out
}

# The names of .subckt bmr's own nets: its ports and every node of its lines.
proc bmr_nets_of_schematic {} {
    set bmr [dict get [bmr_subckts [read_file [file join $::root design bmr bmr.spice]]] bmr]
    set nets [dict get $bmr ports]
    foreach line [dict get $bmr lines] { lappend nets {*}[bmr_nodes $line] }
    return [lsort -unique $nets]
}

# The faults of a deck's nodesets and node list, one line each; an empty list when it has none.
# Every name of a .nodeset is a node of the deck's own lines or xdut.NET named in its list
# `set bmr_nets = ( ... )`; that list names nodes of the deck or nets of .subckt bmr; and a deck
# whose .control runs an op (its own or an included one) sets the list before the first op,
# since the node check reads it there.
proc bmr_nodeset_faults {deck} {
    lassign [bmr_deck_parts [bmr_lines [bmr_deck_text $deck]]] net ctl
    set top {}
    foreach line $net {
        if {![string match .* $line]} { lappend top {*}[bmr_nodes $line] }
    }
    set out {}
    set list {}
    set listed 0
    set first_op ""
    foreach line $ctl {
        if {[regexp {^op(\s|$)} $line] && $first_op eq ""} { set first_op $line }
        if {![regexp {^set\s+bmr_nets\M} $line]} continue
        if {![regexp {^set\s+bmr_nets\s*=\s*\(([^()]*)\)$} $line -> names]
                || [llength [bmr_words $names]] == 0} {
            lappend out "bmr_nets garbled or empty: \"$line\""
            continue
        }
        if {$first_op eq ""} { set listed 1 }
        lappend list {*}[bmr_words $names]
    }
    if {$first_op ne "" && !$listed} { lappend out "runs an op with no bmr_nets set before it" }
    set vss_listed 0
    foreach line $ctl {
        if {$line eq $first_op} break
        if {![regexp {^set\s+bmr_vss_nets\M} $line]} continue
        if {![regexp {^set\s+bmr_vss_nets\s*=\s*\(([^()]*)\)$} $line -> names]} {
            lappend out "bmr_vss_nets garbled: \"$line\""
            continue
        }
        set vss_listed 1
        lappend vss {*}[bmr_words $names]
    }
    if {$first_op ne "" && !$vss_listed} { lappend out "runs an op with no bmr_vss_nets set before it" }
    set inside [bmr_nets_of_schematic]
    foreach name [expr {[info exists vss] ? $vss : {}}] {
        if {!([regexp {^xdut\.(.+)$} $name -> n] && $n in $inside)} {
            lappend out "bmr_vss_nets names $name, no net of bmr"
        }
    }
    foreach name $list {
        if {[regexp {^xdut\.(.+)$} $name -> n] && $n in $inside} continue
        if {$name ni $top} {
            lappend out "bmr_nets names $name, a node of neither the deck nor bmr"
        }
    }
    foreach line $net {
        if {![regexp {^\.nodeset\s(.*)$} $line -> terms]} continue
        set term {v\(\s*([^()\s,=]+)\s*\)\s*=\s*[^\s=()]+}
        if {[string trim [regsub -all $term $terms ""]] ne ""} {
            lappend out ".nodeset garbled: \"$line\""
        }
        foreach {all name} [regexp -all -inline $term $terms] {
            if {[string match *.* $name] ? ($name ni $list || ![string match xdut.* $name])
                    : ($name ni $top)} {
                lappend out \
                    ".nodeset names $name, neither a node of the deck nor xdut.NET of bmr_nets"
            }
        }
    }
    return $out
}

# Every bench of the reference; none is an error.
proc bmr_decks {} {
    set decks [lsort [glob -nocomplain -directory [file join $::root benches bmr] *.sp]]
    if {[llength $decks] == 0} { error "no benches/bmr/*.sp" }
    return $decks
}

# Runs CHECK on each deck; returns "DECK: FAULT" lines, an empty list when none has a fault.
proc bmr_decks_faults {check} {
    set out {}
    foreach deck [bmr_decks] {
        foreach f [$check $deck] { lappend out "[file tail $deck]: $f" }
    }
    return $out
}

# ---------------------------------------------------------------------------------------------
# Planted copies.

# The one line of the file PATH that matches EXP (a regexp of a whole line); none or several
# is an error, so that a plant never goes unseen.
proc bmr_line {path exp} {
    set lines [regexp -all -inline -line -- $exp [read_file $path]]
    if {[llength $lines] != 1} { error "[llength $lines] lines of '$path' match {$exp}, not one" }
    return [lindex $lines 0]
}

# A copy of the file SRC as NAME in $::scratch/bmr, each pair of EDITS (a text of the file, what
# replaces it) applied; each text must occur exactly once. Returns the copy's path.
# The faults of a deck that runs a `uic` transient: each node that its .nodeset names must stand
# in its .ic at 0 V, since a `uic` run starts from the nodeset's values (docs/bmr.md, start-up),
# and each .ic term must be v(NAME)=0. A deck with no `uic` transient has none.
proc bmr_ic_faults {deck} {
    lassign [bmr_deck_parts [bmr_lines [bmr_deck_text $deck]]] net ctl
    set uic 0
    foreach line $ctl {
        if {[regexp {^tran\s.*\muic\M} $line]} { set uic 1 }
    }
    if {!$uic} { return {} }
    set term {v\(\s*([^()\s,=]+)\s*\)\s*=\s*([^\s=()]+)}
    set nodeset {}
    set ic {}
    set out {}
    foreach line $net {
        if {[regexp {^\.nodeset\s(.*)$} $line -> terms]} {
            foreach {all name value} [regexp -all -inline $term $terms] { lappend nodeset $name }
        }
        if {[regexp {^\.ic\s(.*)$} $line -> terms]} {
            if {[string trim [regsub -all $term $terms ""]] ne ""} {
                lappend out ".ic garbled: \"$line\""
            }
            foreach {all name value} [regexp -all -inline $term $terms] {
                if {![string is double -strict $value] || $value != 0} {
                    lappend out ".ic holds $name at $value, not 0"
                }
                lappend ic $name
            }
        }
    }
    foreach name $nodeset {
        if {$name ni $ic} { lappend out "$name has a nodeset and no .ic at 0 V" }
    }
    return $out
}

proc bmr_plant {src name edits} {
    set text [read_file $src]
    foreach {old new} $edits {
        set n [regexp -all -- "***=$old" $text]
        if {$n != 1} { error "\"$old\" occurs $n times in '$src', not once" }
        set text [string map [list $old $new] $text]
    }
    set path [file join $::scratch bmr $name]
    bricks::write_text $path $text
    return $path
}

set bmr_spice [file join $::root design bmr bmr.spice]
set bmr_sizes [file join $::root design bmr sizes.tcl]
set bmr_op [file join $::root benches bmr op.sp]
# op.sp with its includes written out: the planted copies below edit the lines that dut.inc
# gives every deck, as they stand in a deck.
set bmr_op_flat [file join $::scratch bmr op_flat.sp]
bricks::write_text $bmr_op_flat [bmr_deck_text $bmr_op]

# ---------------------------------------------------------------------------------------------
# 1. The schematic against the sizes.

test bmr-sizes-match-schematic {every count, W and L of bmr.spice equals sizes.tcl} -body {
    bmr_size_diffs $bmr_spice $bmr_sizes
} -result {}

test bmr-sizes-m2-line-removed-differs {one M2 line fewer differs in M2's count} -body {
    set line [lindex [regexp -all -inline -line {^XM2_\d+\s.*$} [read_file $bmr_spice]] end]
    set spice [bmr_plant $bmr_spice m2_short.spice [list $line\n ""]]
    join [bmr_size_diffs $spice $bmr_sizes] \n
} -match glob -result {M2: * devices, the sizes say *}

test bmr-sizes-unit-other-l-differs {bmr.spice with a fixed unit of another L differs} -body {
    set s [analysis::read_sizes $bmr_sizes]
    set line [bmr_line $bmr_spice {^XRF2\s.*$}]
    set unit "sky130_fd_pr__res_xhigh_po W=[dict get $s r_w] L=[expr {1.5 * [dict get $s r_l]}] m=1"
    if {![regsub {bmr_unit\s*$} $line $unit new]} { error "XRF2 is no bmr_unit: $line" }
    set spice [bmr_plant $bmr_spice unit_long.spice [list $line $new]]
    join [bmr_size_diffs $spice $bmr_sizes] \n
} -match glob -result {R fixed: xrf2 has L=*, the sizes say *}

test bmr-sizes-branch-half-differs {branch 0 half as long differs in its count} -body {
    set line [bmr_line $bmr_spice {^XR0\s.*$}]
    if {![regsub {bmr_chain64\s*$} $line bmr_chain32 new]} { error "XR0 is no bmr_chain64: $line" }
    set spice [bmr_plant $bmr_spice branch_short.spice [list $line $new]]
    join [bmr_size_diffs $spice $bmr_sizes] \n
} -match glob -result {R branch 0: 32 devices, the sizes say 64}

test bmr-sizes-switch-on-other-bit-differs {switch 2 gated by TRIM3 differs} -body {
    set line [bmr_line $bmr_spice {^XS2 b2\s.*$}]
    set spice [bmr_plant $bmr_spice switch_bit.spice [list $line [string map {TRIM2 TRIM3} $line]]]
    join [bmr_size_diffs $spice $bmr_sizes] \n
} -result {switch 2: xs2 has its gate on trim3, not trim2}

test bmr-sizes-switch-at-top-differs {switch 0 between ns and its branch differs} -body {
    set r [bmr_line $bmr_spice {^XR0\s.*$}]
    set sw [bmr_line $bmr_spice {^XS0 b0\s.*$}]
    set spice [bmr_plant $bmr_spice switch_top.spice [list $r "XR0 t0 VSS VSS bmr_chain64" \
        $sw "XS0 ns TRIM0 t0 VSS bmr_switch"]]
    join [bmr_size_diffs $spice $bmr_sizes] \n
} -match glob -result {branch 0: xr0 {t0 vss} and xs0 {ns t0} do not run from ns to vss}

test bmr-sizes-seventh-trim-port-differs {bmr.spice with a TRIM port past trim_bits differs} -body {
    set bits [dict get [analysis::read_sizes $bmr_sizes] trim_bits]
    set line [bmr_line $bmr_spice {^\.subckt bmr\s.*$}]
    set spice [bmr_plant $bmr_spice trim_extra.spice [list $line "$line TRIM$bits"]]
    join [bmr_size_diffs $spice $bmr_sizes] \n
} -match glob -result {ports: {* trim7}, the sizes say {* trim6}}

test bmr-sizes-k-changed-differs {sizes.tcl with K one more differs in M2's count} -body {
    set k [dict get [analysis::read_sizes $bmr_sizes] K]
    set line [bmr_line $bmr_sizes {^set K\s.*$}]
    set sizes [bmr_plant $bmr_sizes k_more.tcl [list $line "set K [expr {$k + 1}]"]]
    join [bmr_size_diffs $bmr_spice $sizes] \n
} -match glob -result {M2: * devices, the sizes say *}

test bmr-sizes-missing-file-fails {a missing sizes file makes the comparison fail} -body {
    bmr_size_diffs $bmr_spice [file join $::cases no_such_sizes.tcl]
} -returnCodes error -match glob -result {*no_such_sizes.tcl*}

test bmr-sizes-garbled-file-fails {a garbled sizes file makes the comparison fail} -body {
    bmr_size_diffs $bmr_spice [file join $::cases sizes_garbled.tcl]
} -returnCodes error -match glob -result {*sizes_garbled.tcl*}

test bmr-schematic-missing-fails {a missing schematic makes the comparison fail} -body {
    bmr_size_diffs [file join $::cases no_such_bmr.spice] $bmr_sizes
} -returnCodes error -match glob -result {*no_such_bmr.spice*}

test bmr-schematic-unknown-subckt-fails {an instance of a missing subcircuit fails} -body {
    set line [bmr_line $bmr_spice {^XRF2\s.*$}]
    if {![regsub {bmr_unit\s*$} $line bmr_nounit new]} { error "XRF2 is no bmr_unit: $line" }
    set spice [bmr_plant $bmr_spice unit_unknown.spice [list $line $new]]
    bmr_size_diffs $spice $bmr_sizes
} -returnCodes error -match glob -result {*bmr_nounit*}

# ---------------------------------------------------------------------------------------------
# 2. Every deck drives each TRIM bit from the VDD node (design review R3; second review, case 1).

test bmr-decks-trim-driven-from-vdd {each deck's TRIM<k> is ETRIM<k> from vdd} -body {
    bmr_decks_faults bmr_trim_faults
} -result {}

# op.sp with one edit; returns its TRIM faults as lines.
proc bmr_trim_planted {name old new} {
    join [bmr_trim_faults [bmr_plant $::bmr_op_flat $name [list $old $new]]] \n
}

test bmr-trim-v-source-fails {a trim node driven by a V source (Vt0 trim0 0 1.8) fails} -body {
    bmr_trim_planted trim_vsource.sp "ETRIM0 trim0 0 vdd 0 0" "Vt0 trim0 0 1.8"
} -match glob -result {trim0: driven by "vt0 trim0 0 1.8"*}

test bmr-trim-e-from-other-node-fails {a trim node driven by an E source from vref fails} -body {
    bmr_trim_planted trim_from_vref.sp "ETRIM0 trim0 0 vdd 0 0" "ETRIM0 trim0 0 vref 0 0"
} -match glob -result {trim0: driven by "etrim0 trim0 0 vref 0 0"*}

test bmr-trim-undriven-fails {a trim node that nothing drives fails} -body {
    bmr_trim_planted trim_undriven.sp "ETRIM0 trim0 0 vdd 0 0\n" ""
} -match glob -result {trim0: 0 elements on it*}

test bmr-trim-two-drivers-fails {a trim node with a V source beside its ETRIM fails} -body {
    bmr_trim_planted trim_two.sp "ETRIM0 trim0 0 vdd 0 0" "ETRIM0 trim0 0 vdd 0 0\nVt0 trim0 0 1.8"
} -match glob -result {trim0: 2 elements on it*}

test bmr-trim-half-gain-fails {an ETRIM of gain 0.5, neither low nor high, fails} -body {
    bmr_trim_planted trim_half.sp "ETRIM5 trim5 0 vdd 0 0" "ETRIM5 trim5 0 vdd 0 0.5"
} -match glob -result {trim5: driven by "etrim5 trim5 0 vdd 0 0.5"*}

test bmr-trim-no-dut-fails {a deck with no instance of bmr fails} -body {
    bmr_trim_planted trim_no_dut.sp [bmr_line $::bmr_op_flat {^Xdut\s.*$}] ""
} -result {0 instances of bmr, not one}

test bmr-trim-alterparam-fails {alterparam in a deck's .control fails} -body {
    bmr_trim_planted trim_alterparam.sp "set num_threads=1\n" \
        "set num_threads=1\nalterparam vdd=1.7\n"
} -result {.control runs alterparam: "alterparam vdd=1.7"}

test bmr-trim-reset-fails {reset in a deck's .control fails} -body {
    bmr_trim_planted trim_reset.sp "set num_threads=1\n" "set num_threads=1\nreset\n"
} -result {.control runs reset: "reset"}

test bmr-trim-missing-deck-fails {a missing deck fails} -body {
    bmr_trim_faults [file join $::cases bmr_no_such_deck.sp]
} -returnCodes error -match glob -result {*bmr_no_such_deck.sp*}

# ---------------------------------------------------------------------------------------------
# 3. Nodesets name ports or the node check's nets only (design review R17).

test bmr-decks-nodesets-and-nets {each deck: nodesets on ports or bmr_nets, set before an op} -body {
    bmr_decks_faults bmr_nodeset_faults
} -result {}

# op.sp with EDITS; returns its nodeset faults as lines.
proc bmr_nodeset_planted {name edits} {
    join [bmr_nodeset_faults [bmr_plant $::bmr_op_flat $name $edits]] \n
}

test bmr-nodeset-internal-net-fails {v(xdut.p3)=1.5, p3 not in bmr_nets, fails} -body {
    bmr_nodeset_planted nodeset_p3.sp \
        {".nodeset v(xdut.vg)=0.75" ".nodeset v(xdut.vg)=0.75 v(xdut.p3)=1.5"}
} -result {.nodeset names xdut.p3, neither a node of the deck nor xdut.NET of bmr_nets}

test bmr-nodeset-continuation-internal-net-fails {v(xdut.p3)=1.5 on a + line fails} -body {
    set line [bmr_line $::bmr_op_flat {^\.nodeset\s.*$}]
    bmr_nodeset_planted nodeset_p3_plus.sp [list $line "$line\n+ v(xdut.p3)=1.5"]
} -result {.nodeset names xdut.p3, neither a node of the deck nor xdut.NET of bmr_nets}

test bmr-nodeset-listed-net-passes {xdut.p3 listed in bmr_nets, and vtgt, pass} -body {
    set line [bmr_line $::bmr_op_flat {^set bmr_nets\s.*$}]
    set list [string map {" )" " xdut.p3 )"} $line]
    bmr_nodeset_planted nodeset_p3_listed.sp [list $line $list \
        ".nodeset v(xdut.vg)=0.75" ".nodeset v(xdut.vg)=0.75 v(xdut.p3)=1.5 v(vtgt)=0.7"]
} -result {}

test bmr-nodeset-unknown-port-fails {v(vx), a node of no line of the deck, fails} -body {
    bmr_nodeset_planted nodeset_vx.sp {".nodeset v(xdut.vg)=0.75" ".nodeset v(xdut.vg)=0.75 v(vx)=0.3"}
} -result {.nodeset names vx, neither a node of the deck nor xdut.NET of bmr_nets}

test bmr-nodeset-garbled-fails {a .nodeset term that is not v(NAME)=VALUE fails} -body {
    bmr_nodeset_planted nodeset_garbled.sp \
        {".nodeset v(xdut.vg)=0.75" ".nodeset v(xdut.vg)=0.75 v(xdut.vg"}
} -match glob -result {.nodeset garbled: *}

test bmr-nets-missing-fails {a deck that runs an op without setting bmr_nets fails} -body {
    bmr_nodeset_planted nets_missing.sp [list "[bmr_line $::bmr_op_flat {^set bmr_nets\s.*$}]\n" ""]
} -match glob -result {runs an op with no bmr_nets set before it*}

test bmr-nets-unknown-net-fails {bmr_nets naming xdut.nosuch, no net of bmr, fails} -body {
    set line [bmr_line $::bmr_op_flat {^set bmr_nets\s.*$}]
    bmr_nodeset_planted nets_nosuch.sp [list $line [string map {" )" " xdut.nosuch )"} $line]]
} -result {bmr_nets names xdut.nosuch, a node of neither the deck nor bmr}

# The nets of bmr that a planted short of the ladder merges with VSS: every node of the fixed
# part, the branches and their switches but VSS and the TRIM ports.
proc bmr_ladder_nets {} {
    set bmr [dict get [bmr_subckts [read_file [file join $::root design bmr bmr.spice]]] bmr]
    set out {}
    foreach line [dict get $bmr lines] {
        if {![regexp {^x(rf|r|s)\d+\s} $line]} continue
        foreach n [bmr_nodes $line] {
            if {$n ne "vss" && ![string match trim* $n]} { lappend out $n }
        }
    }
    if {[llength $out] == 0} { error "no ladder lines in .subckt bmr" }
    return [lsort -unique $out]
}

# The names of xdut's ladder nets in a deck's bmr_nets, bmr_vss_nets and nodesets (design review
# R21), one line each.
proc bmr_ladder_faults {deck} {
    lassign [bmr_deck_parts [bmr_lines [bmr_deck_text $deck]]] net ctl
    set ladder [bmr_ladder_nets]
    set out {}
    foreach line [concat $net $ctl] {
        if {![regexp {^(\.nodeset|set\s+bmr_nets|set\s+bmr_vss_nets)\M} $line -> what]} continue
        foreach {all n} [regexp -all -inline {xdut\.([^\s()=,]+)} $line] {
            if {$n in $ladder} { lappend out "[lindex $what end] names xdut.$n, a net of the ladder" }
        }
    }
    return $out
}

test bmr-ladder-nets-found {the ladder's nets are ns, the fixed part's joint and the branches'} -body {
    set nets [bmr_ladder_nets]
    list [expr {"ns" in $nets}] [expr {"f" in $nets}] [expr {"b0" in $nets}] [expr {"vg" in $nets}]
} -result {1 1 1 0}

test bmr-decks-name-no-ladder-net {no deck probes or guides a net of the ladder (R21)} -body {
    bmr_decks_faults bmr_ladder_faults
} -result {}

test bmr-ladder-net-in-nets-fails {xdut.ns in bmr_nets fails} -body {
    set line [bmr_line $::bmr_op_flat {^set bmr_nets\s.*$}]
    join [bmr_ladder_faults [bmr_plant $::bmr_op_flat nets_ns.sp [list $line [string map {" )" " xdut.ns )"} $line]]]] \n
} -result {bmr_nets names xdut.ns, a net of the ladder}

test bmr-ladder-net-in-nodeset-fails {a nodeset on xdut.b3 fails} -body {
    set line [bmr_line $::bmr_op_flat {^\.nodeset\s.*$}]
    join [bmr_ladder_faults [bmr_plant $::bmr_op_flat nodeset_b3.sp [list $line "$line v(xdut.b3)=0.05"]]] \n
} -result {.nodeset names xdut.b3, a net of the ladder}

test bmr-vss-nets-hold-x {dut.inc holds the start-up's x in bmr_vss_nets} -body {
    set line [bmr_line [file join $::root benches bmr dut.inc] {^set bmr_vss_nets\s.*$}]
    expr {"xdut.x" in [bmr_words $line]}
} -result 1

test bmr-equal-nets-hold-vref {dut.inc holds VREF equal to vg, the filter's two ends} -body {
    bmr_line [file join $::root benches bmr dut.inc] {^set bmr_equal_nets\s.*$}
} -result {set bmr_equal_nets = ( vref xdut.vg )}

test bmr-vss-nets-unknown-fails {bmr_vss_nets naming xdut.nosuch fails} -body {
    set line [bmr_line $::bmr_op_flat {^set bmr_vss_nets\s.*$}]
    bmr_nodeset_planted vss_nosuch.sp [list $line [string map {" )" " xdut.nosuch )"} $line]]
} -result {bmr_vss_nets names xdut.nosuch, no net of bmr}

test bmr-vss-nets-missing-fails {a deck that runs an op without bmr_vss_nets fails} -body {
    bmr_nodeset_planted vss_missing.sp [list "[bmr_line $::bmr_op_flat {^set bmr_vss_nets\s.*$}]\n" ""]
} -match glob -result {runs an op with no bmr_vss_nets set before it*}

# ---------------------------------------------------------------------------------------------
# A start-up from the zero-current state: the .ic of a `uic` deck holds every nodeset node at 0 V.

set bmr_startup_flat [file join $::scratch bmr startup_flat.sp]
bricks::write_text $bmr_startup_flat [bmr_deck_text [file join $::root benches bmr startup.sp]]

test bmr-decks-uic-start-at-zero {each deck with a uic transient holds every nodeset node at 0 V} -body {
    set out {}
    foreach deck [bmr_decks] {
        foreach f [bmr_ic_faults $deck] { lappend out "[file tail $deck]: $f" }
    }
    join $out \n
} -result {}

test bmr-startup-ic-node-missing-fails {startup.sp with v(xdut.d2) dropped from its .ic fails} -body {
    join [bmr_ic_faults [bmr_plant $::bmr_startup_flat ic_no_d2.sp {" v(xdut.d2)=0\n" "\n"}]] \n
} -result {xdut.d2 has a nodeset and no .ic at 0 V}

test bmr-startup-ic-not-zero-fails {startup.sp with v(xdut.nc) at 0.1 V in its .ic fails} -body {
    join [bmr_ic_faults [bmr_plant $::bmr_startup_flat ic_pg.sp {".ic v(xdut.vg)=0 v(xdut.nc)=0" ".ic v(xdut.vg)=0 v(xdut.nc)=0.1"}]] \n
} -result {.ic holds xdut.nc at 0.1, not 0}

test bmr-startup-ic-garbled-fails {startup.sp with a .ic term that is not v(NAME)=VALUE fails} -body {
    join [bmr_ic_faults [bmr_plant $::bmr_startup_flat ic_garbled.sp {" v(xdut.d2)=0\n" " xdut.d2=0\n"}]] \n
} -match glob -result {.ic garbled: *}
