# Design rules of sky130A used by the primitives, in microns, by their KLayout deck names

namespace eval bricks {
    variable rules
    array set rules {
        grid        0.005
        poly.1a     0.15
        poly.2      0.21
        poly.4      0.075
        poly.5      0.055
        poly.7      0.25
        poly.8      0.13
        poly.9      0.48
        difftap.1   0.15
        difftap.3   0.27
        difftap.8   0.18
        difftap.9   0.34
        difftap.10  0.18
        difftap.11  0.13
        licon.1     0.17
        licon.1c    2.0
        licon.2     0.17
        licon.5a    0.04
        licon.5c    0.06
        licon.7     0.12
        licon.8     0.05
        licon.8a    0.08
        licon.9     0.235
        licon.11    0.055
        licon.14    0.19
        li.1        0.17
        li.3        0.17
        li.5        0.08
        li.6        0.0561
        ct.1        0.17
        ct.2        0.19
        m1.1        0.14
        m1.2        0.14
        m1.4        0.03
        m1.5        0.06
        via.1a      0.15
        via.2       0.17
        via.4a      0.055
        via.5a      0.085
        m2.1        0.14
        m2.2        0.14
        m2.4        0.055
        m2.5        0.085
        nwell.1     0.84
        nwell.2a    1.27
    }
    # Via2, metal3, via3, metal4 and the MiM capacitor (capm) over metal3: the bottom plate is
    # metal3, the top plate is reached by via3 (Magic's mimcc) from metal4. Magic draws a via3
    # or mimcc as its contact area, the via3.1 cut plus via3.4 on every side.
    array set rules {
        via2.1a     0.20
        via2.4      0.04
        via2.4a     0.085
        met3.1      0.30
        met3.2      0.30
        met3.4      0.065
        met3.3d     0.40
        met4.1      0.30
        met4.2      0.30
        met4.3      0.065
        via3.1      0.20
        via3.2      0.20
        via3.4      0.06
        via3.5      0.09
        capm.2a     0.84
        capm.3      0.14
        capm.4      0.14
        capm.5      0.14
        capm.11     1.34
    }
    # Limits of the 1.8 V devices: no finger narrower than 0.42 um, the narrowest bin of the
    # kit's pfet_01v8 model (nfet_01v8 is binned from 0.36 um; both are held to one limit),
    # and no gate shorter than poly.1a.
    array set rules {
        mos.wmin    0.42
        mos.lmin    0.15
    }
    # res_xhigh_po: the shortest l that the kit's model and its generator take, and what
    # Magic's extraction adds to the drawn body between the contact heads (its device line
    # writes l = l + 0.16), so that a drawn body of l - 0.16 extracts as l. Magic's DRC holds
    # the body to 0.35 um in both directions (poly.1a, "uhrpoly resistor width < 0.35um"), so
    # the shortest body it passes is longer than the model's shortest.
    array set rules {
        xres.lmin   0.50
        xres.lext   0.16
        xres.body   0.35
    }
    # cap_mim_m3_1: the side lengths that the kit's model takes, 2 to 30 um.
    array set rules {
        mim.wmin    2.0
        mim.wmax    30.0
    }
}

# Returns the value of the named rule; an unknown name is an error, never a zero.
proc bricks::rule {name} {
    variable rules
    if {![info exists rules($name)]} {
        error "bricks: no rule named '$name'"
    }
    return $rules($name)
}
