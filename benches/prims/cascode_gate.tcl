# Gate voltage of each cascode device at its current, tt, 27 C
proc cascode_gate {devices vds vdd dir} {
    if {[dict size $devices] == 0} { return [dict create] }
    set lib [kit_lib]
    set deck "* cascode gate: each cascode diode-connected above or below a fixed source\n"
    append deck ".lib $lib tt\n.temp 27\nVdd vdd 0 $vdd\n"
    set control ".control\nset num_threads=1\nop\n"
    set k 0
    dict for {name p} $devices {
        set geo "W=[dict get $p w] L=[dict get $p l] m=[dict get $p fingers]"
        set i [dict get $p current]
        # Bodies on the rail, as in the mirror: the source sits vds off it.
        if {[dict get $p type] eq "nmos"} {
            append deck "Vs$k s$k 0 $vds\nX$k g$k g$k s$k 0 [dict get $p model] $geo\nI$k vdd g$k $i\n"
        } else {
            append deck "Vs$k s$k 0 [expr {$vdd - $vds}]\nX$k g$k g$k s$k vdd [dict get $p model] $geo\nI$k g$k 0 $i\n"
        }
        append control "echo gate $name \$&v(g$k)\n"
        incr k
    }
    append deck $control ".endc\n.end\n"
    set log [ngspice_run $dir cascode.sp $deck]
    set found [dict create]
    foreach line [split $log \n] {
        if {[regexp {^gate (\S+) (\S+)} $line -> name v]} {
            if {![string is double -strict $v]} { error "garbled gate line: $line" }
            dict set found $name $v
        }
    }
    set out [dict create]
    foreach name [dict keys $devices] {
        if {![dict exists $found $name]} { error "ngspice gave no cascode gate for $name:\n$log" }
        dict set out $name [dict get $found $name]
    }
    return $out
}
