# The checked parameters of every instance of one kind in a sweep file, for the bias
# generators: a dict NAME -> the dict that bricks::KIND_params returns, in file order. A
# missing or garbled sweep, a bad instance, or a sweep with no instance of the kind stops it.
# Sourced by mirror_bias.tcl and pair_bias.tcl (with package bricks loaded).
proc sweep_params {sweep kind} {
    set out [dict create]
    dict for {name cell} [bricks::read_sweep $sweep] {
        if {[dict get $cell kind] ne $kind} continue
        dict set out $name [bricks::${kind}_params {*}[dict get $cell args]]
    }
    if {[dict size $out] == 0} { error "the sweep $sweep lists no $kind" }
    return $out
}
