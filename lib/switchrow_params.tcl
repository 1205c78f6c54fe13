# A switch row's parameters, read and checked before anything is drawn
proc bricks::switchrow_params {args} {
    set plain {-w -l -fingers -count -drains -gates -source}
    set p [read_options switchrow [concat -type $plain -devices] {} {-type} $args]
    set type [dict get $p -type]

    if {[dict exists $p -devices]} {
        foreach k $plain {
            if {[dict exists $p $k]} {
                error "bricks: switchrow takes -devices or $k, not both"
            }
        }
        set given [dict get $p -devices]
        if {[catch {llength $given} n] || $n == 0} {
            error "bricks: switchrow -devices must list one device or more, got '$given'"
        }
        set keys {name w l fingers drain gate source}
        set devices {}
        foreach d $given {
            if {[catch {dict size $d}]} {
                error "bricks: switchrow device '$d' is not a list of keys and values"
            }
            foreach k [dict keys $d] {
                if {$k ni $keys} { error "bricks: switchrow device '$d' has an unknown key '$k' (known: $keys)" }
            }
            foreach k $keys {
                if {![dict exists $d $k]} { error "bricks: switchrow device '$d' has no $k" }
            }
            lappend devices $d
        }
    } else {
        foreach k {-w -l -fingers -count} {
            if {![dict exists $p $k]} { error "bricks: switchrow needs $k (or -devices)" }
        }
        set count [dict get $p -count]
        if {![string is integer -strict $count] || $count < 1} {
            error "bricks: switchrow -count must be a whole number of 1 or more, got '$count'"
        }
        set drains {}; set gates {}
        for {set k 0} {$k < $count} {incr k} { lappend drains D$k; lappend gates G$k }
        if {[dict exists $p -drains]} { set drains [dict get $p -drains] }
        if {[dict exists $p -gates]} { set gates [dict get $p -gates] }
        set source [expr {[dict exists $p -source] ? [dict get $p -source] : "S"}]
        foreach {what list} [list -drains $drains -gates $gates] {
            if {[catch {llength $list} n] || $n != $count} {
                error "bricks: switchrow $what must name $count nets, one a device, got '$list'"
            }
            foreach net $list {
                if {[llength [lsearch -all -exact -nocase $list $net]] > 1} {
                    error "bricks: switchrow $what names '$net' twice"
                }
            }
        }
        if {[catch {llength $source} n] || $n != 1} {
            error "bricks: switchrow -source must name one net, got '$source'"
        }
        set devices {}
        for {set k 0} {$k < $count} {incr k} {
            lappend devices [dict create name M$k w [dict get $p -w] l [dict get $p -l] \
                fingers [dict get $p -fingers] drain [lindex $drains $k] \
                gate [lindex $gates $k] source $source]
        }
    }

    # Each device: the kit's sizes, a finger count, names
    set checked {}
    set names {}
    foreach d $devices {
        set name [dict get $d name]
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
            error "bricks: switchrow device name '$name' is no SPICE name"
        }
        if {[lsearch -exact -nocase $names $name] >= 0} {
            error "bricks: switchrow device name '$name' is given twice"
        }
        lappend names $name
        if {[catch {check_mos $type [dict get $d w] [dict get $d l]} model]} {
            error "bricks: switchrow device $name: [regsub {^bricks: } $model {}]"
        }
        set f [dict get $d fingers]
        if {![string is integer -strict $f] || $f < 1} {
            error "bricks: switchrow fingers of $name must be a whole number of 1 or more, got '$f'"
        }
        foreach k {drain gate source} {
            set net [dict get $d $k]
            if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $net]} {
                error "bricks: switchrow $k of $name, '$net', is no port name"
            }
            if {[string equal -nocase $net B]} {
                error "bricks: switchrow $k of $name may not be '$net', as B is the guard ring"
            }
        }
        if {[dict get $d drain] eq [dict get $d source]} {
            error "bricks: switchrow device $name has its drain and source on one net, '[dict get $d source]'"
        }
        lappend checked [dict create name $name model $model w [number [dict get $d w] W] \
            l [number [dict get $d l] L] fingers $f drain [dict get $d drain] \
            gate [dict get $d gate] source [dict get $d source]]
    }

    # Ports: drains, then gates, then sources, each net once, then B
    # SPICE and netgen fold case, so two names that differ only in case would be one net there
    # and two in the layout.
    set ports {}
    foreach k {drain gate source} {
        foreach d $checked {
            set net [dict get $d $k]
            if {$net in $ports} continue
            set other [lsearch -inline -exact -nocase $ports $net]
            if {$other ne ""} {
                error "bricks: switchrow nets '$other' and '$net' differ only in case"
            }
            lappend ports $net
        }
    }
    lappend ports B
    return [dict create type $type devices $checked ports $ports]
}
