# The mirror's several outputs, cascode row of its own size and split sources

# Each device's fingers in a unit pattern, and "common" when every device has its centroid at
# the row's middle, else the devices that have not.
proc mirror_centroids {units} {
    set fingers [unit_fingers $units]
    set n [llength $fingers]
    set count [dict create]
    set sum [dict create]
    set i 0
    foreach x $fingers {
        dict incr count $x
        dict incr sum $x [expr {2*$i - ($n - 1)}]
        incr i
    }
    set off {}
    foreach d [lsort [dict keys $count]] {
        if {[dict get $sum $d] != 0} { lappend off $d }
    }
    set out {}
    foreach d [lsort [dict keys $count]] { lappend out $d [dict get $count $d] }
    lappend out [expr {[llength $off] ? "off: $off" : "common"}]
    return $out
}

# The differences between the sweep's lines for the reference's mirrors and a sizes file.
proc mirror_size_diffs {sweep sizes} {
    if {[info commands analysis::read_sizes] eq ""} {
        source [file join $::root analysis analysis.tcl]
    }
    set s [analysis::read_sizes $sizes]
    set cells [bricks::read_sweep $sweep]
    set want [dict create \
        mirror_p_casc_1to1to1_w4_l1_f4_casc_w8_l0p5 [dict create type pmos \
            w [dict get $s mp_w] l [dict get $s mp_l] \
            fingers [lrepeat 3 [dict get $s mp_fingers]] cascode 1 split 0 \
            cascode_w [dict get $s mpc_w] cascode_l [dict get $s mpc_l] \
            cascode_fingers [lrepeat 3 [dict get $s mpc_fingers]]] \
        mirror_n_casc_split_1to4_w1_l4_f2_casc_1to1_w4_l1_f8 [dict create type nmos \
            w [dict get $s m1_w] l [dict get $s m1_l] \
            fingers [list [dict get $s m1_fingers] [expr {[dict get $s K] * [dict get $s m1_fingers]}]] \
            cascode 1 split 1 cascode_w [dict get $s mnc_w] cascode_l [dict get $s mnc_l] \
            cascode_fingers [lrepeat 2 [dict get $s mnc_fingers]]]]
    set out {}
    dict for {name w} $want {
        if {![dict exists $cells $name]} { lappend out "$name: not in the sweep"; continue }
        set p [bricks::mirror_params {*}[dict get $cells $name args]]
        dict for {key value} $w {
            set got [dict get $p $key]
            set same [expr {[llength $got] == [llength $value]}]
            foreach a $got b $value {
                if {$same && $a != $b} { set same 0 }
            }
            if {!$same} { lappend out "$name: $key {$got}, the sizes say {$value}" }
        }
    }
    return $out
}

# ---------------------------------------------------------------------------------------------
# Netlists

test mirror-netlist-outputs-ports {three devices: ports IN OUT1 OUT2 S B} -body {
    subckt_ports [bricks::mirror_netlist m3 -type nmos -w 1 -l 1 -ratio {1 2 4} -fingers 2]
} -result {IN OUT1 OUT2 S B}

test mirror-netlist-outputs-device-lines {three devices: each drain on its output, m from its ratio} -body {
    device_lines [bricks::mirror_netlist m3 -type nmos -w 1 -l 1 -ratio {1 2 4} -fingers 2]
} -result [lsort [list \
    "XA IN IN S B $nfet W=1 L=1 m=2" \
    "XB OUT1 IN S B $nfet W=1 L=1 m=4" \
    "XC OUT2 IN S B $nfet W=1 L=1 m=8"]]

test mirror-netlist-four-ports {four devices: ports IN OUT1 OUT2 OUT3 S B} -body {
    subckt_ports [bricks::mirror_netlist m4 -type pmos -w 1 -l 1 -ratio {1 1 1 1} -fingers 4]
} -result {IN OUT1 OUT2 OUT3 S B}

test mirror-netlist-first-entry-not-one {ratio {2 1}: A has -fingers, B half as many} -body {
    device_lines [bricks::mirror_netlist m21 -type nmos -w 1 -l 1 -ratio {2 1} -fingers 4]
} -result [lsort [list \
    "XA IN IN S B $nfet W=1 L=1 m=4" \
    "XB OUT IN S B $nfet W=1 L=1 m=2"]]

test mirror-netlist-one-entry-is-one-to-n {ratio {4}, the single number 4: A 2 fingers, B 8} -body {
    device_lines [bricks::mirror_netlist m14 -type nmos -w 1 -l 1 -ratio {4} -fingers 2]
} -result [lsort [list \
    "XA IN IN S B $nfet W=1 L=1 m=2" \
    "XB OUT IN S B $nfet W=1 L=1 m=8"]]

test mirror-netlist-cascode-sizes-ports {the reference's PMOS mirror: ports IN OUT1 OUT2 VC S B} -body {
    subckt_ports [bricks::mirror_netlist mp -type pmos -w 4 -l 1 -ratio {1 1 1} -fingers 4 \
        -cascode 1 -cascode_w 8 -cascode_l 0.5]
} -result {IN OUT1 OUT2 VC S B}

test mirror-netlist-cascode-sizes-device-lines {cascodes of their own W and L above each main device} -body {
    device_lines [bricks::mirror_netlist mp -type pmos -w 4 -l 1 -ratio {1 1 1} -fingers 4 \
        -cascode 1 -cascode_w 8 -cascode_l 0.5]
} -result [lsort [list \
    "XA XA IN S B $pfet W=4 L=1 m=4" \
    "XB XB IN S B $pfet W=4 L=1 m=4" \
    "XC XC IN S B $pfet W=4 L=1 m=4" \
    "XCA IN VC XA B $pfet W=8 L=0.5 m=4" \
    "XCB OUT1 VC XB B $pfet W=8 L=0.5 m=4" \
    "XCC OUT2 VC XC B $pfet W=8 L=0.5 m=4"]]

test mirror-netlist-core-ports {the reference's NMOS core: ports IN OUT VC SA SB B} -body {
    subckt_ports [bricks::mirror_netlist mc -type nmos -w 1 -l 4 -ratio 4 -fingers 2 -split 1 \
        -cascode 1 -cascode_w 4 -cascode_l 1 -cascode_fingers 8 -cascode_ratio {1 1}]
} -result {IN OUT VC SA SB B}

test mirror-netlist-core-device-lines {the NMOS core: mains 1:4 on SA and SB, cascodes 1:1 of 8 fingers} -body {
    device_lines [bricks::mirror_netlist mc -type nmos -w 1 -l 4 -ratio 4 -fingers 2 -split 1 \
        -cascode 1 -cascode_w 4 -cascode_l 1 -cascode_fingers 8 -cascode_ratio {1 1}]
} -result [lsort [list \
    "XA XA IN SA B $nfet W=1 L=4 m=2" \
    "XB XB IN SB B $nfet W=1 L=4 m=8" \
    "XCA IN VC XA B $nfet W=4 L=1 m=8" \
    "XCB OUT VC XB B $nfet W=4 L=1 m=8"]]

test mirror-netlist-split-three-ports {split sources of three devices: SA SB SC} -body {
    subckt_ports [bricks::mirror_netlist ms -type pmos -w 2 -l 0.5 -ratio {1 1 1} -fingers 4 -split 1]
} -result {IN OUT1 OUT2 SA SB SC B}

test mirror-netlist-split-three-device-lines {split: each device's source on its own port} -body {
    device_lines [bricks::mirror_netlist ms -type pmos -w 2 -l 0.5 -ratio {1 1 1} -fingers 4 -split 1]
} -result [lsort [list \
    "XA IN IN SA B $pfet W=2 L=0.5 m=4" \
    "XB OUT1 IN SB B $pfet W=2 L=0.5 m=4" \
    "XC OUT2 IN SC B $pfet W=2 L=0.5 m=4"]]

# ---------------------------------------------------------------------------------------------
# Patterns

test mirror-pattern-two-three-four-devices {derived: each device's fingers, one centroid} -body {
    set out {}
    foreach {ratio f} {{1 4} 2  {1 1 1} 4  {1 2 4} 2  {1 1 2} 4  {1 1 1 1} 4  {1 2 2 4} 2} {
        set p [bricks::mirror_params -type nmos -w 1 -l 1 -ratio $ratio -fingers $f]
        lappend out [mirror_centroids [dict get $p units]]
    }
    set out
} -result {{A 2 B 8 common} {A 4 B 4 C 4 common} {A 2 B 4 C 8 common}\
    {A 4 B 4 C 8 common} {A 4 B 4 C 4 D 4 common} {A 2 B 4 C 4 D 8 common}}

test mirror-pattern-cascode-two-three-four-devices {the cascode row's own pattern: fingers, one centroid} -body {
    set out {}
    foreach {ratio cratio cf} {{1 4} {1 1} 8  {1 1 1} {1 2 4} 2  {1 1 1 1} {2 1 1 2} 8} {
        set p [bricks::mirror_params -type nmos -w 1 -l 1 -ratio $ratio -fingers 4 -cascode 1 \
            -cascode_ratio $cratio -cascode_fingers $cf]
        lappend out [mirror_centroids [dict get $p cascode_units]]
    }
    set out
} -result {{A 8 B 8 common} {A 2 B 4 C 8 common} {A 8 B 4 C 4 D 8 common}}

test mirror-pattern-odd-count-in-middle {1:2:4 with 2 fingers of A: A's one unit takes the middle} -body {
    dict get [bricks::mirror_params -type nmos -w 1 -l 1 -ratio {1 2 4} -fingers 2] units
} -result {C B C A C B C}

test mirror-pattern-one-one-four {1:1:4 with 4 fingers of A: one unit of A and of B in each half} -body {
    dict get [bricks::mirror_params -type nmos -w 1 -l 1 -ratio {1 1 4} -fingers 4] units
} -result {C C B C A C C A C B C C}

# The patterns of the sweep's first twelve mirrors as drawn before several outputs came.
test mirror-pattern-present-instances-kept {the twelve two-device instances keep their patterns} -body {
    set want {
        mirror_n_1to4_w0p42_l0p15_f2 DBBBBAABBBBD
        mirror_n_1to1_w1_l0p5_f4 DBBAAAABBD
        mirror_n_1to2_w2_l1_f4 DBBAABBBBAABBD
        mirror_n_1to1_w2_l0p5_f16 DBBAABBAABBAABBAAAABBAABBAABBAABBD
        mirror_n_1to2_w8_l4_f2 DBBAABBD
        mirror_p_1to2_w0p42_l0p15_f2 DBBAABBD
        mirror_p_1to4_w4_l2_f2 DBBBBAABBBBD
        mirror_p_1to1_w8_l4_f4 DBBAAAABBD
        mirror_p_1to1_w1_l0p5_f8 DBBAABBAAAABBAABBD
        mirror_n_casc_1to1_w2_l0p5_f4 DBBAAAABBD
        mirror_p_casc_1to1_w2_l1_f4 DBBAAAABBD
        mirror_n_split_1to4_w1_l4_f2 DBBBBAABBBBD
    }
    set cells [sweep_cells]
    set bad {}
    dict for {name pattern} $want {
        set p [bricks::mirror_params {*}[dict get $cells $name args]]
        set got D[join [unit_fingers [dict get $p units]] ""]D
        if {$got ne $pattern} { lappend bad "$name: $got, was $pattern" }
        if {[dict get $p cascode] && [dict get $p cascode_units] ne [dict get $p units]} {
            lappend bad "$name: cascode row [dict get $p cascode_units]"
        }
    }
    set bad
} -result {}

test mirror-pattern-odd-odd-odd-fails {1:1:1 with 2 fingers of A: three odd counts, no centroid} -body {
    bricks::mirror_params -type nmos -w 1 -l 1 -ratio {1 1 1} -fingers 2
} -returnCodes error -match glob -result "*no common centroid*odd count*"

test mirror-pattern-cascode-odd-odd-fails {a cascode row of 1:1 with 2 fingers has no centroid} -body {
    bricks::mirror_params -type nmos -w 1 -l 1 -ratio {1 1} -fingers 4 -cascode 1 -cascode_fingers 2
} -returnCodes error -match glob -result "*no common centroid*"

test mirror-pattern-given-three-devices-taken {given: CCBBAAAABBCC at 1:1:1 is taken as is} -body {
    dict get [bricks::mirror_params -type nmos -w 1 -l 1 -ratio {1 1 1} -fingers 4 \
        -pattern BBCCAAAACCBB] units
} -result {B C A A C B}

test mirror-pattern-given-c-too-many-fails {given: a pair of C too many at 1:1:1 fails} -body {
    bricks::mirror_params -type nmos -w 1 -l 1 -ratio {1 1 1} -fingers 4 -pattern BBCCAAAACCBBCC
} -returnCodes error -match glob -result "*6 C fingers, not the 4*"

test mirror-pattern-given-c-in-two-devices-fails {given: a C in a two-device mirror fails} -body {
    bricks::mirror_params -type nmos -w 1 -l 1 -ratio 1 -fingers 4 -pattern BBAACCBB
} -returnCodes error -match glob -result "*only the letters A, B*"

# ---------------------------------------------------------------------------------------------
# Limits of the new options, each failing one through build_cell too

set three {-type nmos -w 0.42 -l 0.15 -ratio {1 1 1} -fingers 4}
set cascoded {-type nmos -w 0.42 -l 0.15 -ratio {1 1 1} -fingers 4 -cascode 1}

test mirror-limit-ratio-list-draws {ratio {1 1 1} draws} -body {
    draws t_ratio111 {*}$three
} -result drawn

test mirror-limit-ratio-zero-entry-fails {ratio {1 0 1} fails} -body {
    mirror_error t_ratio101 {*}$three -ratio {1 0 1}
} -returnCodes error -match glob -result "*ratio*'0'*"

test mirror-limit-ratio-zero-entry-build-writes-nothing {build_cell with ratio {1 0 1} writes nothing} -body {
    build_writes ratio101 "mirror t_ratio101 $three -ratio {1 0 1}"
} -result {1 {}}

test mirror-limit-ratio-word-fails {ratio {1 one 1} fails} -body {
    mirror_error t_ratio_word {*}$three -ratio {1 one 1}
} -returnCodes error -match glob -result "*ratio*'one'*"

test mirror-limit-ratio-word-build-writes-nothing {build_cell with ratio {1 one 1} writes nothing} -body {
    build_writes ratio_word "mirror t_ratio_word $three -ratio {1 one 1}"
} -result {1 {}}

test mirror-limit-ratio-fraction-fails {ratio {1 1.5} fails} -body {
    mirror_error t_ratio_fraction {*}$three -ratio {1 1.5}
} -returnCodes error -match glob -result "*ratio*'1.5'*"

test mirror-limit-ratio-empty-fails {an empty ratio fails} -body {
    mirror_error t_ratio_empty {*}$three -ratio {}
} -returnCodes error -match glob -result "*ratio*"

test mirror-limit-ratio-empty-build-writes-nothing {build_cell with an empty ratio writes nothing} -body {
    build_writes ratio_empty "mirror t_ratio_empty $three -ratio {}"
} -result {1 {}}

test mirror-limit-ratio-eight-devices-draws {eight devices (A to H) draw} -body {
    draws t_ratio8 {*}$three -ratio {1 1 1 1 1 1 1 1}
} -result drawn

test mirror-limit-ratio-nine-devices-fails {nine devices fail} -body {
    mirror_error t_ratio9 {*}$three -ratio {1 1 1 1 1 1 1 1 1}
} -returnCodes error -match glob -result "*2 to 8*"

test mirror-limit-ratio-nine-devices-build-writes-nothing {build_cell with nine devices writes nothing} -body {
    build_writes ratio9 "mirror t_ratio9 $three -ratio {1 1 1 1 1 1 1 1 1}"
} -result {1 {}}

test mirror-limit-ratio-whole-even-draws {ratio {2 1} with 4 fingers of A (B has 2) draws} -body {
    draws t_ratio21_f4 {*}$three -ratio {2 1} -fingers 4
} -result drawn

test mirror-limit-ratio-odd-fingers-fails {ratio {2 1} with 2 fingers of A (B would have 1) fails} -body {
    mirror_error t_ratio21_f2 {*}$three -ratio {2 1} -fingers 2
} -returnCodes error -match glob -result "*gives B 1.0 fingers*"

test mirror-limit-ratio-odd-fingers-build-writes-nothing {build_cell with B of 1 finger writes nothing} -body {
    build_writes ratio21_f2 "mirror t_ratio21_f2 $three -ratio {2 1} -fingers 2"
} -result {1 {}}

test mirror-limit-ratio-fraction-fingers-fails {ratio {4 1 2} with 2 fingers of A (B 0.5) fails} -body {
    mirror_error t_ratio412 {*}$three -ratio {4 1 2} -fingers 2
} -returnCodes error -match glob -result "*gives B 0.5 fingers*"

test mirror-limit-odd-odd-odd-build-writes-nothing {build_cell with 1:1:1 of 2 fingers writes nothing} -body {
    build_writes odd3 "mirror t_odd3 $three -fingers 2"
} -result {1 {}}

test mirror-limit-given-pattern-build-writes-nothing {build_cell with a C too many writes nothing} -body {
    build_writes pattern_c "mirror t_pattern_c $three -pattern BBCCAAAACCBBCC"
} -result {1 {}}

test mirror-limit-cascode-w-0p42-draws {cascode W = 0.42 um draws} -body {
    draws t_cw0p42 {*}$cascoded -cascode_w 0.42
} -result drawn

test mirror-limit-cascode-w-0p415-fails {cascode W = 0.415 um, under the kit's minimum, fails} -body {
    mirror_error t_cw0p415 {*}$cascoded -cascode_w 0.415
} -returnCodes error -match glob -result "*minimum*"

test mirror-limit-cascode-w-0p415-build-writes-nothing {build_cell with cascode W = 0.415 writes nothing} -body {
    build_writes cw0p415 "mirror t_cw0p415 $cascoded -cascode_w 0.415"
} -result {1 {}}

test mirror-limit-cascode-w-on-grid-draws {cascode W = 0.425 um, on the grid, draws} -body {
    draws t_cw0p425 {*}$cascoded -cascode_w 0.425
} -result drawn

test mirror-limit-cascode-w-off-grid-fails {cascode W = 0.4213 um, off the grid, fails} -body {
    mirror_error t_cw0p4213 {*}$cascoded -cascode_w 0.4213
} -returnCodes error -match glob -result "*grid*"

test mirror-limit-cascode-w-off-grid-build-writes-nothing {build_cell with cascode W = 0.4213 writes nothing} -body {
    build_writes cw0p4213 "mirror t_cw0p4213 $cascoded -cascode_w 0.4213"
} -result {1 {}}

test mirror-limit-cascode-w-word-fails {cascode W = wide fails} -body {
    mirror_error t_cw_word {*}$cascoded -cascode_w wide
} -returnCodes error -match glob -result "*'wide'*"

test mirror-limit-cascode-w-word-build-writes-nothing {build_cell with cascode W = wide writes nothing} -body {
    build_writes cw_word "mirror t_cw_word $cascoded -cascode_w wide"
} -result {1 {}}

test mirror-limit-cascode-l-0p15-draws {cascode L = 0.15 um draws} -body {
    draws t_cl0p15 {*}$cascoded -l 1 -cascode_l 0.15
} -result drawn

test mirror-limit-cascode-l-0p145-fails {cascode L = 0.145 um, under poly.1a, fails} -body {
    mirror_error t_cl0p145 {*}$cascoded -cascode_l 0.145
} -returnCodes error -match glob -result "*minimum*"

test mirror-limit-cascode-l-0p145-build-writes-nothing {build_cell with cascode L = 0.145 writes nothing} -body {
    build_writes cl0p145 "mirror t_cl0p145 $cascoded -cascode_l 0.145"
} -result {1 {}}

test mirror-limit-cascode-l-on-grid-draws {cascode L = 0.155 um, on the grid, draws} -body {
    draws t_cl0p155 {*}$cascoded -cascode_l 0.155
} -result drawn

test mirror-limit-cascode-l-off-grid-fails {cascode L = 0.1513 um, off the grid, fails} -body {
    mirror_error t_cl0p1513 {*}$cascoded -cascode_l 0.1513
} -returnCodes error -match glob -result "*grid*"

test mirror-limit-cascode-l-off-grid-build-writes-nothing {build_cell with cascode L = 0.1513 writes nothing} -body {
    build_writes cl0p1513 "mirror t_cl0p1513 $cascoded -cascode_l 0.1513"
} -result {1 {}}

test mirror-limit-cascode-fingers-2-draws {2 cascode fingers of A, of a 1:2:4 cascode row, draw} -body {
    draws t_cf2 {*}$cascoded -cascode_fingers 2 -cascode_ratio {1 2 4}
} -result drawn

test mirror-limit-cascode-fingers-odd-fails {3 cascode fingers fail} -body {
    mirror_error t_cf3 {*}$cascoded -cascode_fingers 3
} -returnCodes error -match glob -result "*cascode fingers*'3'*"

test mirror-limit-cascode-fingers-odd-build-writes-nothing {build_cell with 3 cascode fingers writes nothing} -body {
    build_writes cf3 "mirror t_cf3 $cascoded -cascode_fingers 3"
} -result {1 {}}

test mirror-limit-cascode-fingers-0-fails {0 cascode fingers fail} -body {
    mirror_error t_cf0 {*}$cascoded -cascode_fingers 0
} -returnCodes error -match glob -result "*cascode fingers*'0'*"

test mirror-limit-cascode-fingers-0-build-writes-nothing {build_cell with 0 cascode fingers writes nothing} -body {
    build_writes cf0 "mirror t_cf0 $cascoded -cascode_fingers 0"
} -result {1 {}}

test mirror-limit-cascode-ratio-draws {cascode ratio {1 1 2} under a 1:1:1 row draws} -body {
    draws t_cr112 {*}$cascoded -cascode_ratio {1 1 2}
} -result drawn

test mirror-limit-cascode-ratio-zero-entry-fails {cascode ratio {1 0 1} fails} -body {
    mirror_error t_cr101 {*}$cascoded -cascode_ratio {1 0 1}
} -returnCodes error -match glob -result "*cascode ratio*'0'*"

test mirror-limit-cascode-ratio-zero-entry-build-writes-nothing {build_cell with cascode ratio {1 0 1} writes nothing} -body {
    build_writes cr101 "mirror t_cr101 $cascoded -cascode_ratio {1 0 1}"
} -result {1 {}}

test mirror-limit-cascode-ratio-word-fails {cascode ratio {1 one 1} fails} -body {
    mirror_error t_cr_word {*}$cascoded -cascode_ratio {1 one 1}
} -returnCodes error -match glob -result "*cascode ratio*'one'*"

test mirror-limit-cascode-ratio-word-build-writes-nothing {build_cell with cascode ratio {1 one 1} writes nothing} -body {
    build_writes cr_word "mirror t_cr_word $cascoded -cascode_ratio {1 one 1}"
} -result {1 {}}

test mirror-limit-cascode-ratio-short-fails {cascode ratio of two devices under three fails} -body {
    mirror_error t_cr11 {*}$cascoded -cascode_ratio {1 1}
} -returnCodes error -match glob -result "*cascode ratio*2 devices, the main row 3*"

test mirror-limit-cascode-ratio-short-build-writes-nothing {build_cell with two cascodes under three writes nothing} -body {
    build_writes cr11 "mirror t_cr11 $cascoded -cascode_ratio {1 1}"
} -result {1 {}}

test mirror-limit-cascode-option-without-cascode-fails {-cascode_w without -cascode 1 fails and names it} -body {
    mirror_error t_cw_alone {*}$three -cascode_w 1
} -returnCodes error -match glob -result "*-cascode_w given without -cascode 1*"

test mirror-limit-cascode-option-without-cascode-build-writes-nothing {build_cell with -cascode_l alone writes nothing} -body {
    build_writes cl_alone "mirror t_cl_alone $three -cascode_l 1"
} -result {1 {}}

test mirror-limit-split-three-draws {split sources of three devices draw} -body {
    draws t_split3 {*}$three -split 1
} -result drawn

test mirror-limit-all-options-draw {every option at once (cascode of its own size, split, 1:2:4) draws} -body {
    draws t_all_new {*}$cascoded -ratio {1 2 4} -fingers 2 -split 1 -cascode_w 1 -cascode_l 0.5 \
        -cascode_fingers 4 -cascode_ratio {1 1 1}
} -result drawn

# ---------------------------------------------------------------------------------------------
# The sweep's reference mirrors, the bench's largest error, the bias generator's least margin

test mirror-sweep-reference-sizes {the reference's two mirrors of the sweep equal design/bmr/sizes.tcl} -body {
    mirror_size_diffs [file join $::root design prims sweep.tcl] [file join $::root design bmr sizes.tcl]
} -result {}

test mirror-sweep-reference-sizes-changed-differs {sizes with mpc_w 7 and mnc_fingers 6 differ} -body {
    set text [read_file [file join $::root design bmr sizes.tcl]]
    set text [regsub -line {^set mpc_w .*$} $text "set mpc_w 7.0"]
    set text [regsub -line {^set mnc_fingers .*$} $text "set mnc_fingers 6"]
    set path [file join $::scratch mirror sizes_changed.tcl]
    file mkdir [file dirname $path]
    bricks::write_text $path $text
    join [mirror_size_diffs [file join $::root design prims sweep.tcl] $path] \n
} -result "mirror_p_casc_1to1to1_w4_l1_f4_casc_w8_l0p5: cascode_w {8.0}, the sizes say {7.0}
mirror_n_casc_split_1to4_w1_l4_f2_casc_1to1_w4_l1_f8: cascode_fingers {8 8}, the sizes say {6.0 6.0}"

# mirror.sp's lines for the 1:2:4 PMOS instance, on ideal currents through its meters: one
# output 1 % off and the other 0.2 %, in both orders.
proc mirror_bench_largest {o1 o2} {
    set lines [split [read_file [file join $::root benches prims mirror.sp]] \n]
    set first [lsearch -glob $lines "let err = abs(i(Vp5o1)*"]
    set last [lsearch -start $first -glob $lines "echo ratio_err_pct*"]
    if {$first < 0 || $last < 0} { error "no lines for Vp5 in mirror.sp" }
    set deck "* stand-in of mirror.sp's largest error\n"
    append deck "Vp5i a 0 0\nIa 0 a 1u\nVp5o1 b 0 0\nIb 0 b $o1\nVp5o2 c 0 0\nIc 0 c $o2\n"
    append deck ".control\nset num_threads=1\nop\n[join [lrange $lines $first $last] \n]\n.endc\n.end\n"
    lassign [deck_run mirror largest_[incr ::mirror_largest_runs] $deck] rc log
    if {![regexp -line {^ratio_err_pct = (\S+)} $log -> v]} { error "no ratio_err_pct in:\n$log" }
    format %.3f $v
}

test mirror-bench-largest-second-worse {mirror.sp: 0.2 % then 1 % off gives 1 %} -body {
    mirror_bench_largest 2.004u 4.04u
} -result 1.000

test mirror-bench-largest-first-worse {mirror.sp: 1 % then 0.2 % off gives 1 %} -body {
    mirror_bench_largest 2.02u 4.008u
} -result 1.000

test mirror-headroom-least-either-order {the least margin is kept whichever device comes first} -body {
    source [file join $::root benches prims mirror_headroom.tcl]
    list [headroom_least {} "margin m A 0.10\nmargin m CB 0.05" tt_27] \
        [headroom_least {} "margin m CB 0.05\nmargin m A 0.10" tt_27]
} -result {{m {0.05 CB tt_27}} {m {0.05 CB tt_27}}}

test mirror-headroom-least-either-corner {the least margin is kept whichever corner comes first} -body {
    set low [headroom_least {} "margin m A 0.03" ss_m40]
    set high [headroom_least {} "margin m A 0.08" ff_125]
    list [headroom_least $low "margin m A 0.08" ff_125] [headroom_least $high "margin m A 0.03" ss_m40]
} -result {{m {0.03 A ss_m40}} {m {0.03 A ss_m40}}}

test mirror-headroom-no-margin-fails {a corner's log without a margin fails} -body {
    headroom_least {} "some other output" tt_27
} -returnCodes error -match glob -result "*no margin at tt_27*"

test mirror-headroom-garbled-margin-fails {a garbled margin fails} -body {
    headroom_least {} "margin m A nan0x" tt_27
} -returnCodes error -match glob -result "*garbled margin*"

test mirror-bias-cascode-writes-gate-and-margin {a cascode of its own size: vc_ and a positive least margin} -body {
    set inc [file join $::scratch bias_cascode.inc]
    lassign [run_bias [file join $::cases sweep_cascode.tcl] $inc] rc exists
    if {$rc || !$exists} { error "generator failed on sweep_cascode" }
    set text [read_file $inc]
    list [regexp -line {^\.param vc_small_n_casc_1to2_f2 = [0-9.]+$} $text] \
        [regexp -line {^\* small_n_casc_1to2_f2: least \|vds\| - \|vdsat\| ([0-9]+) mV} $text -> mv] \
        [expr {$mv > 0}]
} -result {1 1 1}

test mirror-bias-out-of-saturation-fails {an overdrive of 0.5 V leaves 0.35 V too little: fails, writes nothing} -body {
    run_bias [file join $::cases sweep_cascode.tcl] [file join $::scratch bias_saturation.inc] 0.5
} -result {1 0}
