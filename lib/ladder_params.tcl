# A ladder test cell's parameters, read and checked before anything is drawn
proc bricks::ladder_params {args} {
    set p [read_options ladder {-array -switches -ports -body} {} \
        {-array -switches -ports -body} $args]
    set array [resarray_params {*}[dict get $p -array]]
    set switches [switchrow_params {*}[dict get $p -switches]]
    # One body net ties both rings: a P-tap ring round the array and one round NMOS switches.
    if {![dict get $array ring]} {
        error "bricks: ladder: the array needs -ring 1, as its ring is tied to the body net"
    }
    if {[dict get $switches type] ne "nmos"} {
        error "bricks: ladder: the switches must be nmos, in a P-tap ring on the body net as the\
            array's, not [dict get $switches type]"
    }
    set array_nets [lsearch -all -inline -not -exact [dict get $array ports] B]
    set switch_nets [lsearch -all -inline -not -exact [dict get $switches ports] B]
    # SPICE and netgen fold case: nets that differ only in case would be one net unstrapped.
    foreach a $array_nets {
        foreach s $switch_nets {
            if {$a ne $s && [string equal -nocase $a $s]} {
                error "bricks: ladder: array net '$a' and switch net '$s' differ only in case"
            }
        }
    }
    set shared [lmap n $array_nets { expr {$n in $switch_nets ? $n : [continue]} }]
    if {[llength $shared] == 0} {
        error "bricks: ladder: the array ($array_nets) and the switch row ($switch_nets) share no net"
    }
    set ports [dict get $p -ports]
    if {[catch {llength $ports} count] || $count == 0} {
        error "bricks: ladder -ports must list one net or more, got '$ports'"
    }
    set seen {}
    foreach n $ports {
        if {$n ni $array_nets && $n ni $switch_nets} {
            error "bricks: ladder port '$n' is no net of the array or the switch row"
        }
        if {$n in $seen} { error "bricks: ladder port '$n' is given twice" }
        lappend seen $n
    }
    set body [dict get $p -body]
    if {$body ni $shared || $body ni $ports} {
        error "bricks: ladder -body '$body' must be a port and a net of both the array and the\
            switch row ([join $shared {, }])"
    }
    return [dict create array $array switches $switches \
        array_args [dict get $p -array] switch_args [dict get $p -switches] \
        shared $shared ports $ports body $body]
}
