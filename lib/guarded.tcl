# Whether a cell of the sweep draws a guard ring round its devices, for `make ringcheck`
# A resistor array without -ring 1 ties its body with a tap strip, which encloses nothing and
# is no ring. A MiM array has no device on the substrate.
proc bricks::guarded {kind args} {
    switch -- $kind {
        mirror - diffpair - switchrow - ladder { return 1 }
        resarray { return [dict get [resarray_params {*}$args] ring] }
        mimarray { return 0 }
        default { error "bricks: no kind '$kind' to say whether it is guarded" }
    }
}
