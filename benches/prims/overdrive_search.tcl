# The drain current that gives each device an overdrive |Vgs| - |vth| of vov, tt, 27 C
proc overdrive_search {devices vov dir} {
    set vdd 1.8
    set lib [kit_lib]
    set deck "* overdrive search: each device diode-connected, gate swept\n"
    append deck ".lib $lib tt\n.temp 27\nVg gn 0 0.5\nVgp gp 0 1.3\nVdd vdd 0 $vdd\n"
    # One pass writes each device's circuit lines into the deck and its search into control.
    set control ".control\nset num_threads=1\n"
    set k 0
    dict for {name p} $devices {
        set model [dict get $p model]
        set geo "W=[dict get $p w] L=[dict get $p l] m=[dict get $p fingers]"
        set dev "@m.x$k.m$model"
        # Gate swept in 2 mV steps, |Vgs| 0.3 to 1.6 V; nmos by Vg, pmos by Vgp (down from vdd).
        if {[dict get $p type] eq "nmos"} {
            append deck "V$k gn d$k 0\nX$k d$k gn 0 0 $model $geo\n"
            append control "save $dev\[vth\] i(v$k) v(gn)\ndc Vg 0.3 1.6 0.002\n"
            append control "let vgs = v(gn)\nlet vth = abs($dev\[vth\])\nlet id = abs(i(v$k))\n"
        } else {
            append deck "V$k d$k gp 0\nX$k d$k gp vdd vdd $model $geo\n"
            append control "save $dev\[vth\] i(v$k) v(gp)\ndc Vgp 1.5 0.2 -0.002\n"
            append control "let vgs = $vdd - v(gp)\nlet vth = abs($dev\[vth\])\nlet id = abs(i(v$k))\n"
        }
        append control "let ov = vgs - vth\nlet n = length(ov)\nlet j = 0\nlet hit = -1\n"
        append control "while j < n\n if ov\[j\] >= $vov\n  if hit < 0\n   let hit = j\n  end\n end\n let j = j + 1\nend\n"
        append control "if hit < 1\n echo nohit $name\nelse\n"
        append control " let a = hit - 1\n let f = ($vov - ov\[a\]) / (ov\[hit\] - ov\[a\])\n"
        append control " let i0 = id\[a\] + f * (id\[hit\] - id\[a\])\n let g0 = vgs\[a\] + f * (vgs\[hit\] - vgs\[a\])\n"
        append control " echo bias $name \$&i0 \$&g0\nend\ndestroy all\n"
        incr k
    }
    append deck $control ".endc\n.end\n"
    set log [ngspice_run $dir bias.sp $deck]
    set found [dict create]
    foreach line [split $log \n] {
        if {[regexp {^nohit (\S+)} $line -> name]} { error "no $vov V overdrive found for $name" }
        if {[regexp {^bias (\S+) (\S+) (\S+)} $line -> name i0 g0]} {
            if {![string is double -strict $i0] || ![string is double -strict $g0] || $i0 <= 0} {
                error "garbled bias line: $line"
            }
            dict set found $name [list $i0 $g0]
        }
    }
    set out [dict create]
    foreach name [dict keys $devices] {
        if {![dict exists $found $name]} { error "ngspice gave no bias for $name:\n$log" }
        dict set out $name [dict get $found $name]
    }
    return $out
}
