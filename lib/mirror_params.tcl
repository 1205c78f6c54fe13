# Reads and checks a mirror's parameters before anything is drawn or written
proc bricks::mirror_params {args} {
    set p [read_options mirror {-type -w -l -ratio -fingers -pattern -cascode -split \
        -cascode_w -cascode_l -cascode_fingers -cascode_ratio} \
        {-ratio 1 -pattern "" -cascode 0 -split 0} {-type -w -l -fingers} $args]
    set type [dict get $p -type]
    set w [dict get $p -w]
    set l [dict get $p -l]
    set model [check_mos $type $w $l]
    foreach k {-cascode -split} {
        if {[dict get $p $k] ni {0 1}} {
            error "bricks: mirror $k must be 0 or 1, got '[dict get $p $k]'"
        }
    }
    set cascode [dict get $p -cascode]
    set split [dict get $p -split]
    lassign [mirror_devices mirror [dict get $p -ratio] [dict get $p -fingers]] ratio fingers
    set letters [lrange {A B C D E F G H} 0 [expr {[llength $ratio] - 1}]]
    set counts [lmap f $fingers {expr {$f / 2}}]
    if {[dict get $p -pattern] eq ""} {
        set units [centroid_pattern $counts]
    } else {
        set units [pattern_units [dict get $p -pattern] $fingers]
    }

    # Cascode row
    set extra [lsearch -all -inline -glob [dict keys $p] -cascode_*]
    if {!$cascode && [llength $extra]} {
        error "bricks: mirror [join $extra {, }] given without -cascode 1"
    }
    set cascode_w $w; set cascode_l $l
    if {[dict exists $p -cascode_w]} { set cascode_w [dict get $p -cascode_w] }
    if {[dict exists $p -cascode_l]} { set cascode_l [dict get $p -cascode_l] }
    set cascode_fingers $fingers
    set cascode_units $units
    set cascode_ratio $ratio
    if {$cascode} {
        check_mos $type $cascode_w $cascode_l
        set given_fingers [lindex $fingers 0]
        if {[dict exists $p -cascode_fingers]} { set given_fingers [dict get $p -cascode_fingers] }
        set given_ratio $ratio
        if {[dict exists $p -cascode_ratio]} { set given_ratio [dict get $p -cascode_ratio] }
        lassign [mirror_devices "mirror cascode" $given_ratio $given_fingers] cascode_ratio cascode_fingers
        if {[llength $cascode_ratio] != [llength $ratio]} {
            error "bricks: mirror cascode ratio '$given_ratio' has [llength $cascode_ratio] devices,\
                the main row [llength $ratio]"
        }
        # A cascode row of the main row's fingers keeps its pattern, a given one included.
        if {$cascode_fingers ne $fingers} {
            set cascode_units [centroid_pattern [lmap f $cascode_fingers {expr {$f / 2}}]]
        }
    }

    set outputs [lrange $letters 1 end]
    set drains [dict create A IN]
    if {[llength $outputs] == 1} {
        dict set drains B OUT
    } else {
        set k 0
        foreach d $outputs { dict set drains $d OUT[incr k] }
    }
    set ports [dict values $drains]
    if {$cascode} { lappend ports VC }
    if {$split} {
        lappend ports {*}[lmap d $letters {string cat S $d}]
    } else {
        lappend ports S
    }
    lappend ports B
    return [dict create type $type model $model w [number $w W] l [number $l L] \
        ratio $ratio fingers $fingers devices $letters drains $drains units $units \
        cascode $cascode cascode_w [number $cascode_w "cascode W"] cascode_l [number $cascode_l "cascode L"] \
        cascode_ratio $cascode_ratio cascode_fingers $cascode_fingers \
        cascode_units $cascode_units split $split ports $ports]
}
