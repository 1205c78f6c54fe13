# Whether a cell of the sweep draws a guard ring round its devices, for `make ringcheck`
proc bricks::guarded {kind args} {
    switch -- $kind {
        mirror - diffpair - switchrow - ladder { return 1 }
        # A tap strip encloses nothing and is no ring.
        resarray { return [dict get [resarray_params {*}$args] ring] }
        # No device on the substrate
        mimarray { return 0 }
        default { error "bricks: no kind '$kind' to say whether it is guarded" }
    }
}
