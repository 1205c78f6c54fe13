# A ladder test cell's parameters, read and checked before anything is drawn
proc bricks::ladder_params {args} {
    set p [read_options ladder {-array -switches -ports -body} {} {-array -switches -ports -body} $args]
    set array [resarray_params {*}[dict get $p -array]]
    set switches [switchrow_params {*}[dict get $p -switches]]
    set anets [lsearch -all -inline -not -exact [dict get $array ports] B]
    set snets [lsearch -all -inline -not -exact [dict get $switches ports] B]
    set shared [lmap n $anets { expr {$n in $snets ? $n : [continue]} }]
    if {[llength $shared] == 0} {
        error "bricks: ladder: the array ($anets) and the switch row ($snets) share no net"
    }
    set ports [dict get $p -ports]
    if {[catch {llength $ports} np] || $np == 0} {
        error "bricks: ladder -ports must list one net or more, got '$ports'"
    }
    set seen {}
    foreach n $ports {
        if {$n ni $anets && $n ni $snets} {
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
