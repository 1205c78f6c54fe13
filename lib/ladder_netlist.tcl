# A ladder test cell's netlist: the array's and the switch row's subcircuits, then the cell
proc bricks::ladder_netlist {name args} {
    set p [ladder_params {*}$args]
    set body [dict get $p body]
    set out ""
    set devs {}
    foreach part {array switches} kind {resarray switchrow} given {array_args switch_args} {
        set sub ${name}_$part
        append out [${kind}_netlist $sub {*}[dict get $p $given]]
        set pins [lmap n [dict get $p $part ports] { expr {$n eq "B" ? $body : $n} }]
        lappend devs [dict create name $part pins $pins model $sub params {}]
    }
    set comment "$name: a resistor array and its switch row, the rings on $body\nwritten by\
        bricks::ladder_netlist from its parameters"
    append out [netlist $name [dict get $p ports] $devs $comment]
    return $out
}
