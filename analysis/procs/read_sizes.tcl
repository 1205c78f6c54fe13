# Reads design/bmr/sizes.tcl into a dict of every variable it sets (docs/analysis.md)
proc analysis::read_sizes {path} {
    set text [read_text $path "sizes file"]
    set child [interp create -safe]
    try {
        # Globals that a safe interpreter starts with are not sizes.
        set before [$child eval {info globals}]
        if {[catch {$child eval $text} err]} {
            error "analysis: sizes file '$path' cannot be read: $err"
        }
        set sizes [dict create]
        foreach name [$child eval {info globals}] {
            if {$name in $before} continue
            dict set sizes $name [number [$child eval [list set $name]] "size $name in '$path'"]
        }
    } finally {
        interp delete $child
    }

    # Settled sizes
    foreach name {K m1_w m1_l m1_fingers ibranch_ua r_w r_l r_fixed_series r_fixed_parallel
                  trim_bits} {
        if {![dict exists $sizes $name]} {
            error "analysis: sizes file '$path' does not set $name"
        }
        if {[dict get $sizes $name] <= 0} {
            error "analysis: size $name in '$path' must be positive, got [dict get $sizes $name]"
        }
    }

    # Counts
    foreach name {m1_fingers r_fixed_series r_fixed_parallel trim_bits} {
        set v [dict get $sizes $name]
        if {$v != round($v)} {
            error "analysis: size $name in '$path' must be a whole number, got $v"
        }
        dict set sizes $name [expr {int(round($v))}]
    }
    return $sizes
}
