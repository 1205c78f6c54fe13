# The switch row (lib/switchrow*.tcl)

set swplain {-type nmos -w 1 -l 0.15 -fingers 2 -count 2}
set swstartup {-type nmos -devices {
    {name MSI w 0.42 l 1 fingers 1 drain VDD gate X source VG}
    {name MSS w 1 l 4 fingers 1 drain X gate VG source VSS}}}

proc sw_params {args} {
    if {[catch {bricks::switchrow_params {*}$args} err]} { return -code error $err }
    return ok
}

# A general form of two devices, the second with one key set to VALUE
proc sw_two {key value} {
    set second [dict create name M1 w 1 l 0.15 fingers 2 drain D1 gate G1 source S]
    dict set second $key $value
    list -type nmos -devices [list {name M0 w 1 l 0.15 fingers 2 drain D0 gate G0 source S} $second]
}

# ---------------------------------------------------------------------------------------------
# Netlist

test sw-ports-plain {plain: drains, gates, the source, B} -body {
    subckt_ports [bricks::switchrow_netlist t {*}$swplain]
} -result {D0 D1 G0 G1 S B}

test sw-ports-named {plain with nets named: the ladder's} -body {
    subckt_ports [bricks::switchrow_netlist t -type nmos -w 5 -l 0.15 -fingers 2 -count 3 \
        -drains {B0 B1 B2} -gates {TRIM0 TRIM1 TRIM2} -source VSS]
} -result {B0 B1 B2 TRIM0 TRIM1 TRIM2 VSS B}

test sw-ports-general-each-net-once {general: a net in two roles is one port} -body {
    subckt_ports [bricks::switchrow_netlist t {*}$swstartup]
} -result {VDD X VG VSS B}

test sw-lines-plain {plain: one line a device, m = fingers} -body {
    device_lines [bricks::switchrow_netlist t -type pmos -w 2 -l 0.5 -fingers 4 -count 2]
} -result [lsort {
    {XM0 D0 G0 S B sky130_fd_pr__pfet_01v8 W=2 L=0.5 m=4}
    {XM1 D1 G1 S B sky130_fd_pr__pfet_01v8 W=2 L=0.5 m=4}
}]

test sw-lines-general {general: each device its own size and nets} -body {
    device_lines [bricks::switchrow_netlist t {*}$swstartup]
} -result [lsort {
    {XMSI VDD X VG B sky130_fd_pr__nfet_01v8 W=0.42 L=1 m=1}
    {XMSS X VG VSS B sky130_fd_pr__nfet_01v8 W=1 L=4 m=1}
}]

test sw-lines-seven {seven devices, seven lines} -body {
    llength [device_lines [bricks::switchrow_netlist t -type nmos -w 1 -l 0.15 -fingers 2 -count 7]]
} -result 7

# ---------------------------------------------------------------------------------------------
# Limits: options just inside are taken

foreach {tag options} [list \
    w-0p42       {-type nmos -w 0.42 -l 0.15 -fingers 2 -count 2} \
    w-on-grid    {-type nmos -w 0.425 -l 0.15 -fingers 2 -count 2} \
    l-0p15       {-type pmos -w 1 -l 0.15 -fingers 2 -count 2} \
    fingers-1    {-type nmos -w 1 -l 0.15 -fingers 1 -count 2} \
    count-1      {-type nmos -w 1 -l 0.15 -fingers 2 -count 1} \
    drains-count {-type nmos -w 1 -l 0.15 -fingers 2 -count 2 -drains {A B0}} \
    gates-count  {-type nmos -w 1 -l 0.15 -fingers 2 -count 2 -gates {A C}} \
    gate-on-source {-type nmos -w 1 -l 0.15 -fingers 2 -count 1 -gates S} \
    general-one  {-type nmos -devices {{name A w 0.42 l 0.15 fingers 1 drain D gate G source S}}} \
    general-shared-gate [sw_two gate G0] \
    general-other-source [sw_two source T] \
] {
    test sw-limit-$tag-taken "these options are taken: $options" -body {
        sw_params {*}$options
    } -result ok
}

# Options just past, missing or garbled fail with a clear error, and build_cell writes nothing
foreach {tag options message} [list \
    w-0p415      {-type nmos -w 0.415 -l 0.15 -fingers 2 -count 2} "*W = 0.415 um is under the kit's minimum*" \
    w-off-grid   {-type nmos -w 0.4213 -l 0.15 -fingers 2 -count 2} "*not on the 0.005 um grid*" \
    w-garbled    {-type nmos -w wide -l 0.15 -fingers 2 -count 2} "*W must be a number*" \
    l-0p145      {-type nmos -w 1 -l 0.145 -fingers 2 -count 2} "*L = 0.145 um is under*" \
    type-unknown {-type cmos -w 1 -l 0.15 -fingers 2 -count 2} "*unknown device type 'cmos'*" \
    fingers-0    {-type nmos -w 1 -l 0.15 -fingers 0 -count 2} "*fingers of M0 must be a whole number of 1 or more, got '0'" \
    fingers-half {-type nmos -w 1 -l 0.15 -fingers 1.5 -count 2} "*got '1.5'" \
    count-0      {-type nmos -w 1 -l 0.15 -fingers 2 -count 0} "*-count must be a whole number of 1 or more, got '0'" \
    count-garbled {-type nmos -w 1 -l 0.15 -fingers 2 -count two} "*-count must be*got 'two'" \
    drains-one-more {-type nmos -w 1 -l 0.15 -fingers 2 -count 2 -drains {A C E}} "*-drains must name 2 nets*" \
    drains-one-less {-type nmos -w 1 -l 0.15 -fingers 2 -count 2 -drains {A}} "*-drains must name 2 nets*" \
    gates-one-more {-type nmos -w 1 -l 0.15 -fingers 2 -count 2 -gates {A C E}} "*-gates must name 2 nets*" \
    drains-garbled {-type nmos -w 1 -l 0.15 -fingers 2 -count 2 -drains "A \{C"} "*-drains must name 2 nets*" \
    drain-repeated {-type nmos -w 1 -l 0.15 -fingers 2 -count 2 -drains {A A}} "*-drains names 'A' twice" \
    gate-repeated {-type nmos -w 1 -l 0.15 -fingers 2 -count 2 -gates {G G}} "*-gates names 'G' twice" \
    source-two   {-type nmos -w 1 -l 0.15 -fingers 2 -count 2 -source {S T}} "*-source must name one net*" \
    drain-on-source {-type nmos -w 1 -l 0.15 -fingers 2 -count 2 -drains {S D1}} "*M0 has its drain and source on one net, 'S'" \
    net-b        {-type nmos -w 1 -l 0.15 -fingers 2 -count 1 -gates B} "*gate of M0 may not be 'B', as B is the guard ring" \
    net-b-lower  {-type nmos -w 1 -l 0.15 -fingers 2 -count 1 -source b} "*source of M0 may not be 'b', as B is the guard ring" \
    drain-repeated-case {-type nmos -w 1 -l 0.15 -fingers 2 -count 2 -drains {OUT out}} "*-drains names 'OUT' twice" \
    nets-differ-in-case {-type nmos -w 1 -l 0.15 -fingers 2 -count 1 -drains X -gates x} "*nets 'X' and 'x' differ only in case" \
    net-garbled  {-type nmos -w 1 -l 0.15 -fingers 2 -count 1 -source 2S} "*source of M0, '2S', is no port name" \
    type-missing {-w 1 -l 0.15 -fingers 2 -count 2} "*switchrow needs -type" \
    count-missing {-type nmos -w 1 -l 0.15 -fingers 2} "*switchrow needs -count (or -devices)" \
    option-unknown {-type nmos -w 1 -l 0.15 -fingers 2 -count 2 -width 1} "*unknown switchrow parameter '-width'*" \
    value-missing {-type nmos -w 1 -l 0.15 -fingers 2 -count} "*must come in pairs*" \
    devices-empty {-type nmos -devices {}} "*-devices must list one device or more*" \
    devices-garbled {-type nmos -devices "\{name A"} "*-devices must list one device or more*" \
    devices-and-w {-type nmos -w 1 -devices {{name A w 1 l 1 fingers 1 drain D gate G source S}}} "*takes -devices or -w, not both" \
    device-odd   {-type nmos -devices {{name A w 1 l 1 fingers 1 drain D gate G source}}} "*is not a list of keys and values" \
    device-key-missing {-type nmos -devices {{name A w 1 l 1 fingers 1 drain D source S}}} "*has no gate" \
    device-key-unknown {-type nmos -devices {{name A w 1 l 1 fingers 1 drain D gate G source S body B}}} "*unknown key 'body'*" \
    device-w-0p415 [sw_two w 0.415] "*device M1: W = 0.415 um is under*" \
    device-l-0p145 [sw_two l 0.145] "*device M1: L = 0.145 um is under*" \
    device-fingers-0 [sw_two fingers 0] "*fingers of M1 must be*got '0'" \
    device-name-repeated [sw_two name M0] "*device name 'M0' is given twice" \
    device-name-repeated-case [sw_two name m0] "*device name 'm0' is given twice" \
    device-name-garbled [sw_two name 1M] "*device name '1M' is no SPICE name" \
    device-drain-on-source [sw_two drain S] "*M1 has its drain and source on one net, 'S'" \
    device-gate-b [sw_two gate B] "*gate of M1 may not be 'B'*" \
] {
    test sw-limit-$tag-fails "these options fail: $options" -body {
        sw_params {*}$options
    } -returnCodes error -match glob -result $message

    test sw-limit-$tag-build-writes-nothing "build_cell with these options writes nothing: $options" -body {
        build_writes sw_$tag [concat switchrow t_sw_[string map {- _} $tag] $options]
    } -result {1 {}}
}

# ---------------------------------------------------------------------------------------------
# Cells drawn by build_cell from tests/cases/sweep_switchrow.tcl

proc sw_built {} {
    set out [file join $::scratch switchrow]
    if {![info exists ::sw_built]} {
        set ::sw_built 1
        set sweep [file join $::cases sweep_switchrow.tcl]
        foreach name [dict keys [bricks::read_sweep $sweep]] {
            bricks::build_cell $sweep $name $out
        }
    }
    return $out
}

# The gate rectangles of a .mag: nmos and pmos paint, one rectangle a finger
proc sw_gates {path} {
    set n 0
    set layer ""
    foreach line [split [read_file $path] \n] {
        if {[regexp {^<< (\S+) >>$} $line -> layer]} continue
        if {$layer in {nmos pmos} && [string match "rect *" $line]} { incr n }
    }
    return $n
}

set sw_cells {small_switch_c1_f1 small_switch_c2_f3 small_switch_c7_f2 small_switch_narrow_wide
    small_switch_wide_narrow small_switch_crossed}

test sw-build-ports-of-mag-match-spice {each row's .mag ports follow its .subckt order} -body {
    set out [sw_built]
    set bad {}
    foreach name $sw_cells {
        set order [subckt_ports [read_file [file join $out $name.spice]]]
        set mag [mag_port_order [file join $out $name.mag]]
        if {$mag ne $order} { lappend bad "$name: .mag ports {$mag}, .subckt {$order}" }
    }
    set bad
} -result {}

test sw-build-one-gate-a-finger {one gate a finger: 1, 6, 14, 3, 3 and 4} -body {
    set out [sw_built]
    lmap name $sw_cells { sw_gates [file join $out $name.mag] }
} -result {1 6 14 3 3 4}

test sw-build-one-device-one-finger {one device of one finger: ports D0 G0 S B} -body {
    subckt_ports [read_file [file join [sw_built] small_switch_c1_f1.spice]]
} -result {D0 G0 S B}

# Magic's DRC reasons for the cell at PATH
proc sw_drc {path} {
    load $path -silent
    drc_reasons
}

test sw-drc-clean {every drawn row passes Magic's DRC} -body {
    set out [sw_built]
    set bad {}
    foreach name $sw_cells {
        set reasons [sw_drc [file join $out $name.mag]]
        if {[llength $reasons]} { lappend bad "$name: $reasons" }
    }
    set bad
} -result {}

test sw-drc-sees-a-fault {a riser moved onto its island's end strip is a DRC error} -body {
    load t_sw_drc_fault -silent
    bricks::switchrow -type nmos -w 1 -l 0.15 -fingers 2 -count 2
    # metal1 from the second device's riser to 0.025 um short of the first island's end strip
    bricks::rect m1 1.16 1.0 1.30 1.3
    save [file join $::scratch switchrow t_sw_drc_fault.mag]
    expr {[llength [sw_drc [file join $::scratch switchrow t_sw_drc_fault.mag]]] > 0}
} -result 1

# ---------------------------------------------------------------------------------------------
# The ring check

namespace eval ringcheck {}
foreach f [glob -directory [file join $root checks ringcheck] *.tcl] { source $f }

test sw-ringcheck-passes {the ring check passes an NMOS and a PMOS row} -body {
    set out [sw_built]
    lmap name {small_switch_c7_f2 small_switch_crossed} {
        set f [ringcheck::check [file join $out $name.mag]]
        expr {[llength $f] ? $f : "pass"}
    }
} -result {pass pass}

test sw-guarded {a switch row joins make ringcheck} -body {
    bricks::guarded switchrow {*}$swplain
} -result 1

# ---------------------------------------------------------------------------------------------
# The reference's two rows against design/bmr/sizes.tcl

# How the sweep's ladder switches and start-up differ from the sizes file at PATH
proc sw_reference_diffs {path} {
    set sizes [interp create -safe]
    try {
        $sizes eval [read_file $path]
        set s [dict create]
        foreach v {trim_bits sw_w sw_l sw_fingers su_w su_l su_sense_w su_sense_l} {
            dict set s $v [$sizes eval [list set $v]]
        }
    } finally {
        interp delete $sizes
    }
    set cells [sweep_cells]
    set diffs {}

    set ladder [bricks::switchrow_params {*}[dict get $cells switch_n_w5_l0p15_f2_c7_ladder args]]
    set devices [dict get $ladder devices]
    if {[llength $devices] != [dict get $s trim_bits]} {
        lappend diffs "ladder: [llength $devices] switches, trim_bits [dict get $s trim_bits]"
    }
    set k 0
    foreach d $devices {
        foreach {key size} {w sw_w l sw_l fingers sw_fingers} {
            if {[dict get $d $key] != [dict get $s $size]} {
                lappend diffs "ladder switch $k: $key [dict get $d $key], $size [dict get $s $size]"
            }
        }
        set nets [list [dict get $d drain] [dict get $d gate] [dict get $d source]]
        if {$nets ne [list B$k TRIM$k VSS]} { lappend diffs "ladder switch $k: nets $nets" }
        incr k
    }

    set startup [bricks::switchrow_params {*}[dict get $cells switch_n_startup args]]
    set want [list \
        [list MSI [dict get $s su_w] [dict get $s su_l] 1 VDD X VG] \
        [list MSS [dict get $s su_sense_w] [dict get $s su_sense_l] 1 X VG VSS]]
    set have [lmap d [dict get $startup devices] {
        lmap key {name w l fingers drain gate source} { dict get $d $key }
    }]
    foreach h $have w $want {
        if {[llength $h] != [llength $w]} { lappend diffs "start-up: {$h} for {$w}"; continue }
        foreach a $h b $w {
            if {!([string is double -strict $a] ? $a == $b : $a eq $b)} {
                lappend diffs "start-up: {$h} for {$w}"
                break
            }
        }
    }
    return $diffs
}

test sw-reference-match-sizes {the ladder switches and the start-up are as sizes.tcl says} -body {
    sw_reference_diffs [file join $root design bmr sizes.tcl]
} -result {}

test sw-reference-other-width-differs {sizes.tcl with sw_w 4 differs on every switch} -body {
    set text [read_file [file join $root design bmr sizes.tcl]]
    if {[regsub -line {^set sw_w\s.*$} $text {set sw_w 4.0} text] != 1} { error "no sw_w line" }
    set path [file join $scratch switchrow sizes_sw_w4.tcl]
    bricks::write_text $path $text
    llength [lsearch -all [sw_reference_diffs $path] "ladder switch *: w 5.0, sw_w 4.0"]
} -result 7

test sw-reference-other-sense-length-differs {sizes.tcl with su_sense_l 2 differs on MSS} -body {
    set text [read_file [file join $root design bmr sizes.tcl]]
    if {[regsub -line {^set su_sense_l\s.*$} $text {set su_sense_l 2.0} text] != 1} {
        error "no su_sense_l line"
    }
    set path [file join $scratch switchrow sizes_su_sense_l2.tcl]
    bricks::write_text $path $text
    sw_reference_diffs $path
} -match glob -result {{start-up: {MSS 1.0 4.0 1 X VG VSS} for {MSS 1.0 2.0 1 X VG VSS}}}

test sw-reference-missing-sizes-fails {a missing sizes file fails} -body {
    sw_reference_diffs [file join $cases no_such_sizes.tcl]
} -returnCodes error -match glob -result {*no_such_sizes.tcl*}
