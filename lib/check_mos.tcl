# Checks a MOS finger against the kit: a known device type, W and L on the grid and within the
# model's limits. Returns the kit's model name; anything else stops with a clear error.
proc bricks::check_mos {type w l} {
    switch -- $type {
        nmos { set model sky130_fd_pr__nfet_01v8 }
        pmos { set model sky130_fd_pr__pfet_01v8 }
        default { error "bricks: unknown device type '$type' (nmos or pmos)" }
    }
    set w [number $w "W"]
    set l [number $l "L"]
    ongrid $w 1 "W"
    ongrid $l 1 "L"
    if {$w < [rule mos.wmin] - 1e-9} {
        error "bricks: W = $w um is under the kit's minimum [rule mos.wmin] um"
    }
    if {$l < [rule mos.lmin] - 1e-9} {
        error "bricks: L = $l um is under the kit's minimum [rule mos.lmin] um (poly.1a)"
    }
    return $model
}
