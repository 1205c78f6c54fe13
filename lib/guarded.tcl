# Whether a cell of the sweep draws a guard ring round its devices: the cells that
# `make ringcheck` judges. Every mirror and differential pair does (its MOS devices inside their
# ring), and a resistor array drawn with -ring 1. A MiM array has no device on the substrate
# and no tap; a resistor array without a ring ties its body with a tap strip, which encloses
# nothing and is no ring.
proc bricks::guarded {kind args} {
    switch -- $kind {
        mirror - diffpair { return 1 }
        resarray { return [dict get [resarray_params {*}$args] ring] }
        mimarray { return 0 }
        default { error "bricks: no kind '$kind' to say whether it is guarded" }
    }
}
