# A study deck of the reference at one corner, driven as benches/bmr/dut.inc drives it
proc analysis::bmr_deck {title corner netlist supply code control {ports ""} {extra ""} {trim_from vdd}} {
    variable root
    set bits [dict get [read_sizes [file join $root design bmr sizes.tcl]] trim_bits]
    if {![string is integer -strict $code] || $code < 0 || $code >= (1 << $bits)} {
        error "analysis: trim code '$code' is not a whole number from 0 to [expr {(1 << $bits) - 1}]"
    }

    set trims {}
    for {set k 0} {$k < $bits} {incr k} { lappend trims trim$k }
    set top [concat vdd 0 vref ibias $trims $ports]

    # Nets of bmr in NETLIST, a port's under the name it has in the deck
    set nets [dict create]
    set inside 0
    foreach line [split [string tolower [read_text $netlist "netlist"]] \n] {
        if {[regexp {^\.subckt\s+bmr\s+(.*)$} $line -> list]} {
            set inside 1
            if {[llength $list] != [llength $top]} {
                error "analysis: bmr in '$netlist' has ports $list, the deck gives it $top"
            }
            foreach port $list node $top { dict set nets $port $node }
        } elseif {[regexp {^\.ends\s+bmr\s*$} $line]} {
            set inside 0
        } elseif {$inside && [regexp {^[a-z]} $line]} {
            foreach net [lrange [regexp -all -inline {\S+} $line] 1 end] {
                if {![dict exists $nets $net]} { dict set nets $net xdut.$net }
            }
        }
    }

    # Solver guides and checked nets of dut.inc
    # A guide or check on a net that NETLIST lacks is left out: a study variant may have joined
    # that net to another.
    set guides ""
    set checked ""
    foreach line [split [read_text [file join $root benches bmr dut.inc] "dut.inc"] \n] {
        if {[string match .option* $line]} {
            append guides $line\n
        } elseif {[regexp {^\.nodeset\s+(.*)$} $line -> sets]} {
            set kept {}
            foreach s $sets {
                if {![regexp {^v\(xdut\.([^)]+)\)(=.*)$} $s -> net value]} {
                    lappend kept $s
                } elseif {[dict exists $nets $net]} {
                    lappend kept "v([dict get $nets $net])$value"
                }
            }
            if {[llength $kept]} { append guides ".nodeset [join $kept]\n" }
        } elseif {[regexp {^set (bmr_(vss_|equal_)?nets) = \((.*)\)\s*$} $line -> name - list]} {
            set kept {}
            foreach net $list {
                if {![regexp {^xdut\.(.*)$} $net -> inner]} {
                    lappend kept $net
                } elseif {[dict exists $nets $inner]} {
                    lappend kept [dict get $nets $inner]
                }
            }
            append checked "set $name = ( [join $kept] )\n"
        }
    }
    if {![string match *.nodeset* $guides] || ![string match *bmr_vss_nets* $checked]} {
        error "analysis: no nodeset or checked nets found in benches/bmr/dut.inc"
    }

    set d "$title\n[kit_header $corner].include $netlist\n$supply\n"
    append d "Xdut [join $top] bmr\n"
    append d "XLOAD ibias ibias 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 m=1\n$extra"
    for {set k 0} {$k < $bits} {incr k} {
        append d "ETRIM$k trim$k 0 $trim_from 0 [expr {($code >> $k) & 1}]\n"
    }
    append d $guides
    append d ".control\nset num_threads=1\nset trim_bits = $bits\n$checked"
    append d "$control\necho ANALYSIS_DONE\n.endc\n.end\n"
    return $d
}
