# The ladder test cell (lib/ladder*.tcl)

set lad_array {-w 0.35 -l 2 -units 4 -ring 1 -chains {{1 NS F} {1 F VSS} {2 NS B0}}}
set lad_switches {-type nmos -w 1 -l 0.15 -fingers 2 -count 1 -drains {B0} -gates {TRIM0} -source VSS}
set lad_small [list -ports {NS VSS TRIM0} -body VSS -array $lad_array -switches $lad_switches]

proc lad_error {args} {
    if {[catch {bricks::ladder_params {*}$args} err]} { return $err }
    return "no error"
}

# A sweep line's options as a dict, option -> value
proc lad_sweep_args {name} {
    dict get [sweep_cells] $name args
}

# ---------------------------------------------------------------------------------------------
# Netlist

test ladder-netlist-subckts {the array's, the switch row's and the cell's subcircuits, in that order} -body {
    regexp -all -inline -line {^\.subckt \S+} [bricks::ladder_netlist lt {*}$lad_small]
} -result {{.subckt lt_array} {.subckt lt_switches} {.subckt lt}}

test ladder-netlist-ports {the cell's ports are -ports in order} -body {
    set text [bricks::ladder_netlist lt {*}$lad_small]
    regexp -line {^\.subckt lt (.*)$} $text -> ports
    set ports
} -result {NS VSS TRIM0}

test ladder-netlist-rings-on-body {both sub-cells' B on the body net, shared nets by name} -body {
    set text [bricks::ladder_netlist lt {*}$lad_small]
    regexp -all -inline -line {^X(array|switches) .*$} $text
} -result {{Xarray NS F VSS B0 VSS lt_array} array {Xswitches B0 TRIM0 VSS VSS lt_switches} switches}

# ---------------------------------------------------------------------------------------------
# Options

test ladder-small-taken {a small ladder's options are taken} -body {
    lad_error {*}$lad_small
} -result {no error}

test ladder-no-shared-net-fails {an array and a switch row that share no net fail} -body {
    lad_error -ports {NS VSS TRIM0} -body VSS -array $lad_array \
        -switches {-type nmos -w 1 -l 0.15 -fingers 2 -count 1 -drains {Q0} -gates {TRIM0} -source S}
} -result {bricks: ladder: the array (NS F VSS B0) and the switch row (Q0 TRIM0 S) share no net}

test ladder-port-of-neither-fails {a port that is no net of either fails} -body {
    lad_error -ports {NS VSS TRIM0 TRIM1} -body VSS -array $lad_array -switches $lad_switches
} -result {bricks: ladder port 'TRIM1' is no net of the array or the switch row}

test ladder-port-twice-fails {a port given twice fails} -body {
    lad_error -ports {NS VSS NS TRIM0} -body VSS -array $lad_array -switches $lad_switches
} -result {bricks: ladder port 'NS' is given twice}

test ladder-body-not-shared-fails {a body net that only the array has fails} -body {
    lad_error -ports {NS VSS TRIM0} -body NS -array $lad_array -switches $lad_switches
} -match glob -result {bricks: ladder -body 'NS' must be a port and a net of both*}

test ladder-body-not-port-fails {a body net that is no port fails} -body {
    lad_error -ports {NS TRIM0} -body VSS -array $lad_array -switches $lad_switches
} -match glob -result {bricks: ladder -body 'VSS' must be a port and a net of both*}

test ladder-empty-ports-fails {no ports fails} -body {
    lad_error -ports {} -body VSS -array $lad_array -switches $lad_switches
} -result {bricks: ladder -ports must list one net or more, got ''}

test ladder-garbled-ports-fails {a port list that is no list fails} -body {
    lad_error -ports "NS \{VSS" -body VSS -array $lad_array -switches $lad_switches
} -match glob -result {bricks: ladder -ports must list one net or more*}

test ladder-missing-switches-fails {a ladder without -switches fails} -body {
    lad_error -ports {NS VSS TRIM0} -body VSS -array $lad_array
} -result {bricks: ladder needs -switches}

test ladder-pmos-switches-fail {PMOS switches, whose N-tap ring cannot share the array's body net, fail} -body {
    lad_error -ports {NS VSS TRIM0} -body VSS -array $lad_array \
        -switches {-type pmos -w 1 -l 0.15 -fingers 2 -count 1 -drains {B0} -gates {TRIM0} -source VSS}
} -match glob -result {bricks: ladder: the switches must be nmos*not pmos}

test ladder-array-without-ring-fails {an array with a tap strip in place of a ring fails} -body {
    lad_error -ports {NS VSS TRIM0} -body VSS -switches $lad_switches \
        -array {-w 0.35 -l 2 -units 4 -ring 0 -chains {{1 NS F} {1 F VSS} {2 NS B0}}}
} -result {bricks: ladder: the array needs -ring 1, as its ring is tied to the body net}

test ladder-nets-differing-in-case-fail {an array net B0 beside a switch net b0 fails} -body {
    lad_error -ports {NS VSS TRIM0} -body VSS -array $lad_array \
        -switches {-type nmos -w 1 -l 0.15 -fingers 2 -count 1 -drains {b0} -gates {TRIM0} -source VSS}
} -result {bricks: ladder: array net 'B0' and switch net 'b0' differ only in case}

test ladder-bad-array-fails {the array's own checks hold inside a ladder} -body {
    lad_error -ports {NS VSS TRIM0} -body VSS -switches $lad_switches \
        -array {-w 0.36 -l 2 -units 4 -chains {{1 NS F} {1 F VSS} {2 NS B0}}}
} -match glob -result {bricks: res_xhigh_po width 0.36 um is not one the kit models*}

test ladder-bad-switches-fails {the switch row's own checks hold inside a ladder} -body {
    lad_error -ports {NS VSS TRIM0} -body VSS -array $lad_array \
        -switches {-type nmos -w 0.415 -l 0.15 -fingers 2 -count 1 -drains {B0} -gates {TRIM0} -source VSS}
} -match glob -result {*0.415*}

test ladder-unknown-option-fails {an unknown option fails} -body {
    lad_error {*}$lad_small -rows 2
} -match glob -result {bricks: unknown ladder parameter '-rows'*}

test ladder-bad-build-writes-nothing {build_cell of a ladder whose port is no net writes nothing} -body {
    build_writes ladder-bad-port [list ladder lt_bad -ports {NS VSS TRIM1} -body VSS \
        -array $lad_array -switches $lad_switches]
} -result {1 {}}

# ---------------------------------------------------------------------------------------------
# Drawn

test ladder-build-writes-sub-cells {build_cell writes the cell, its two sub-cells and its netlist} -body {
    set dir [file join $::scratch ladder_small]
    file delete -force $dir
    file mkdir $dir
    set sweep [file join $dir sweep.tcl]
    bricks::write_text $sweep "# a small ladder\nladder lt_small $lad_small\n"
    bricks::build_cell $sweep lt_small [file join $dir out]
    lsort [lmap f [glob -directory [file join $dir out] *] {file tail $f}]
} -result {lt_small.mag lt_small.spice lt_small_array.mag lt_small_switches.mag}

# A Magic of its own reads the cell from its file, as signoff does, sub-cells from beside it.
test ladder-small-drc-clean {Magic's DRC finds nothing in the small ladder read from its file} -body {
    set dir [file join $::scratch ladder_small]
    bricks::write_text [file join $dir drc.tcl] [join [list \
        "load [file join $dir out lt_small.mag] -silent" \
        {puts "children [lsort [cellname list children lt_small]]"} \
        "select top cell" "drc on" "drc check" "drc catchup" \
        {puts "errors [drc list count total]"} "quit -noprompt"] \n]
    set log [exec magic -dnull -noconsole \
        -rcfile $::env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc [file join $dir drc.tcl] 2>@1]
    regexp -all -inline -line {^(?:children|errors) .*$} $log
} -result {{children lt_small_array lt_small_switches} {errors 0}}

test ladder-small-ringcheck-passes {the ring check passes the small ladder through its sub-cells} -body {
    set mag [file join $::scratch ladder_small out lt_small.mag]
    set log [exec env RINGCHECK_CELLS=$mag magic -dnull -noconsole \
        -rcfile $::env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
        [file join $::root checks ringcheck.tcl] 2>@1]
    regexp -all -inline -line {^ringcheck .*$} $log
} -result {{ringcheck lt_small: pass}}

# ---------------------------------------------------------------------------------------------
# The reference's ladder test cell draws the very array and switch row of the sweep

test ladder-reference-array-is-sweeps {the test cell's -array is the sweep's ladder array} -body {
    expr {[dict get [lad_sweep_args ladder_w0p35_l9p85_bits7] -array] eq
          [lad_sweep_args res_w0p35_l9p85_u132_ladder_rows3_ring]}
} -result 1

test ladder-reference-switches-are-sweeps {the test cell's -switches is the sweep's ladder switch row} -body {
    expr {[dict get [lad_sweep_args ladder_w0p35_l9p85_bits7] -switches] eq
          [lad_sweep_args switch_n_w5_l0p15_f2_c7_ladder]}
} -result 1
