# The SPICE netlist of a differential pair, from the same parameters as bricks::diffpair: one
# device line for each of A and B (m = its fingers), sources on the tail T. The end dummies are
# not in it: each is one net, gate, source and drain, and LVS drops it.
proc bricks::diffpair_netlist {name args} {
    set p [diffpair_params {*}$args]
    set model [dict get $p model]
    set geo [list W [dict get $p w] L [dict get $p l] m [dict get $p fingers]]
    set devs [list \
        [dict create name A pins {DA GA T B} model $model params $geo] \
        [dict create name B pins {DB GB T B} model $model params $geo]]
    set comment "$name: [dict get $p type] differential pair, W=[dict get $p w]\
        L=[dict get $p l], [dict get $p fingers] fingers a side,\
        rows [diffpair_pattern $p]\nwritten by bricks::diffpair_netlist from its parameters"
    return [netlist $name [dict get $p ports] $devs $comment]
}
