# The model lines of an ngspice deck for one corner of sky130A, as signoff's own header loads
# them: the combined continuous models, the transistor corner's file, and the res/cap corner's
# files. The `.lib` sections ss and ff carry nominal resistors (design review R16), so the
# resistor corner comes from rescap/ here. PDK_ROOT must hold sky130A; every file must exist.
proc analysis::kit_header {corner} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "analysis: PDK_ROOT is not set"
    }
    set kit [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    set p [dict get $corner process]
    set res [dict get $corner res]
    set cap [dict get $corner cap]
    if {$p ni {tt ss ff sf fs}} { error "analysis: unknown process corner '$p'" }
    set rc [dict create nom typical high high low low]
    if {![dict exists $rc $res] || ![dict exists $rc $cap]} {
        error "analysis: unknown res/cap corner '$res'/'$cap'"
    }
    set rescap res_[dict get $rc $res]__cap_[dict get $rc $cap]
    set files {}
    foreach f [list parameters_fet_$p parameters_res_$res parameters_cap_$cap models_global \
                   models_fet models_bjt models_diodes models_resistors models_capacitors] {
        lappend files [file join $kit continuous $f.spice]
    }
    lappend files [file join $kit corners $p.spice] \
        [file join $kit corners $p specialized_cells.spice] \
        [file join $kit rescap $rescap.spice] [file join $kit rescap ${rescap}__lin.spice]
    set text "* [dict get $corner name]: $p, res $res, cap $cap, [dict get $corner temp] C\n"
    foreach p {MC_MM_SWITCH MC_PR_SWITCH} { append text ".param $p=0\n" }
    foreach p {corner_factor process_mc_factor mismatch_factor} { append text ".param $p=1\n" }
    foreach f $files {
        if {![file readable $f]} { error "analysis: the kit's model file '$f' is missing" }
        append text ".include $f\n"
    }
    append text ".temp [dict get $corner temp]\n"
    return $text
}
