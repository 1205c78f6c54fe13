# Least |vds| - |vdsat| of each cascoded mirror's devices at tt, ss and ff, -40 to 125 C
proc mirror_headroom {cells bias gates vdd dir} {
    if {[dict size $gates] == 0} { return [dict create] }
    set lib [kit_lib]
    file mkdir $dir
    set circuit "Vdd vdd 0 $vdd\n"
    set control ""
    set k 0
    dict for {name vc} $gates {
        set args [dict get $cells $name args]
        set p [bricks::mirror_params {*}$args]
        set nmos [expr {[dict get $p type] eq "nmos"}]
        set rail [expr {$nmos ? 0 : "vdd"}]
        bricks::write_text [file join $dir $name.spice] [bricks::mirror_netlist $name {*}$args]
        append circuit ".include $name.spice\n"
        # Set up as in mirror.sp
        set nodes [list i$k]
        foreach port [lrange [dict get $p ports] 1 end] {
            switch -glob -- $port {
                OUT* { lappend nodes o$k$port; append circuit "E$k$port o$k$port 0 i$k 0 1\n" }
                VC { lappend nodes g$k; append circuit "V${k}g g$k 0 $vc\n" }
                default { lappend nodes $rail }
            }
        }
        append circuit "X$k [join $nodes] $name\n"
        set i [lindex [dict get $bias $name] 0]
        append circuit [expr {$nmos ? "I$k vdd i$k $i\n" : "I$k i$k 0 $i\n"}]
        set model [dict get $p model]
        foreach d [dict get $p devices] {
            foreach dev [list $d C$d] {
                set m "@m.x$k.x[string tolower $dev].m$model"
                append control "let margin = abs($m\[vds\]) - abs($m\[vdsat\])\n"
                append control "echo margin $name $dev \$&margin\n"
            }
        }
        incr k
    }
    set found [dict create]
    set f [open $lib r]; set kit [read $f]; close $f
    foreach process {tt ss ff} {
        # The kit's section written out with whole paths: ngspice reads it in 0.3 s, where
        # `.lib` takes about 5 s.
        if {![regexp -lineanchor "^\\.lib $process\n(.*?)^\\.endl $process" $kit -> section]} {
            error "no section $process in $lib"
        }
        set section [regsub -all -line {^\.include (\S+)} $section \
            ".include [file dirname $lib]/\\1"]
        foreach temp {-40 27 125} {
            set corner ${process}_[string map {- m} $temp]
            set deck "* mirror headroom at $corner\n$section.temp $temp\n$circuit"
            append deck ".control\nset num_threads=1\nop\n$control.endc\n.end\n"
            set log [ngspice_run $dir headroom_$corner.sp $deck]
            set found [headroom_least $found $log $corner]
        }
    }
    return $found
}

# The least margin of each mirror so far, with what a corner's log adds. A log without a
# margin, or with a garbled one, stops it.
proc headroom_least {found log corner} {
    set seen 0
    foreach line [split $log \n] {
        if {![regexp {^margin (\S+) (\S+) (\S+)} $line -> name dev v]} continue
        if {![string is double -strict $v]} { error "garbled margin at $corner: $line" }
        incr seen
        if {![dict exists $found $name] || $v < [lindex [dict get $found $name] 0]} {
            dict set found $name [list $v $dev $corner]
        }
    }
    if {$seen == 0} { error "ngspice gave no margin at $corner:\n$log" }
    return $found
}
