# The reference's xschem symbol, views/bmr.sym, and its generator tools/write_symbol.tcl: the
# committed symbol is what the generator writes from design/bmr/bmr.spice; xschem netlists an
# instance of it with the .subckt's ports in their order; the generator refuses bad input and
# then writes nothing. Each run of tclsh or xschem in build/tests/symbol/TAG.
# Sourced by tests/all.tcl inside Magic, with its helpers read_file, root, scratch and cases.

# Runs the generator on SCHEMATIC for CELL into build/tests/symbol/TAG/out.sym; returns
# {exit-status message 1-if-out.sym-exists}.
proc symbol_write {tag schematic cell} {
    set dir [file join $::scratch symbol $tag]
    file delete -force $dir
    file mkdir $dir
    set out [file join $dir out.sym]
    set rc [catch {exec tclsh [file join $::root tools write_symbol.tcl] $schematic $cell $out} msg]
    list $rc $msg [file exists $out]
}

# Writes SPICE text into build/tests/symbol/TAG/in.spice and returns its path.
proc symbol_schematic {tag text} {
    set path [file join $::scratch symbol $tag-in in.spice]
    bricks::write_text $path $text
    return $path
}

# The nodes that xschem writes for one instance of the symbol SYM, each pin joined to an iopin
# named as the pin, in the order of its netlist line. The test schematic is written here from
# the symbol's pin boxes, so that every pin is reached wherever the generator puts it.
proc symbol_netlist {tag sym} {
    set dir [file join $::scratch symbol $tag]
    file delete -force $dir
    file mkdir $dir
    set sch "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
    append sch "C {$sym} 0 0 0 0 {name=x1}\n"
    set k 0
    foreach line [split [read_file $sym] \n] {
        if {![regexp {^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+) dir=\S+\}} $line -> x1 y1 x2 y2 name]} continue
        set x [expr {($x1 + $x2) / 2.0}]
        set y [expr {($y1 + $y2) / 2.0}]
        append sch "C {iopin.sym} $x $y 0 0 {name=p[incr k] lab=$name}\n"
    }
    if {$k == 0} { error "no pin in '$sym'" }
    bricks::write_text [file join $dir tb.sch] $sch
    set here [pwd]
    cd $dir
    try {
        set rc [catch {exec -ignorestderr xschem -n -s -q -x -r -o $dir tb.sch < /dev/null} log]
    } finally {
        cd $here
    }
    set net [file join $dir tb.spice]
    if {$rc || ![file exists $net]} { error "xschem did not netlist $sym: $log" }
    foreach line [split [read_file $net] \n] {
        if {[regexp {^x1\s} $line]} { return [lrange [regexp -all -inline {\S+} $line] 1 end] }
    }
    error "no instance x1 in the netlist of $sym"
}

# The ports of .subckt bmr in the schematic, in order.
proc symbol_ports {} {
    set text [read_file [file join $::root design bmr bmr.spice]]
    regsub -all {\n\+} $text " " text
    regexp -line {^\.subckt bmr\s+(.*)$} $text -> ports
    regexp -all -inline {\S+} $ports
}

test symbol-committed-is-generated {views/bmr.sym equals what the generator writes from bmr.spice} -body {
    lassign [symbol_write fresh [file join $::root design bmr bmr.spice] bmr] rc msg made
    list $rc $made [expr {[read_file [file join $::scratch symbol fresh out.sym]] eq
        [read_file [file join $::root views bmr.sym]]}]
} -result {0 1 1}

test symbol-netlists-in-port-order {xschem netlists an instance with the .subckt's ports in order} -body {
    set nodes [symbol_netlist order [file join $::root views bmr.sym]]
    list [expr {$nodes eq [concat [symbol_ports] bmr]}] [llength $nodes]
} -result {1 12}

test symbol-swapped-pins-caught {a copy with the VREF and IBIAS pins swapped netlists out of order} -body {
    set text [read_file [file join $::root views bmr.sym]]
    set a [lsearch -all -inline -regexp [split $text \n] {name=(VREF|IBIAS) }]
    if {[llength $a] != 2} { error "no VREF and IBIAS pins in the symbol" }
    set text [string map [list [lindex $a 0] @A@ [lindex $a 1] @B@] $text]
    set text [string map [list @A@ [lindex $a 1] @B@ [lindex $a 0]] $text]
    set sym [file join $::scratch symbol swapped.sym]
    bricks::write_text $sym $text
    set nodes [symbol_netlist swapped $sym]
    list [expr {$nodes eq [concat [symbol_ports] bmr]}] [lrange $nodes 2 3]
} -result {0 {IBIAS VREF}}

test symbol-missing-schematic-fails {a missing schematic fails and writes nothing} -body {
    lassign [symbol_write missing [file join $::scratch symbol no_such.spice] bmr] rc msg made
    list $rc $made [string match *missing* $msg]
} -result {1 0 1}

test symbol-no-subckt-fails {a schematic without .subckt bmr fails and writes nothing} -body {
    set in [symbol_schematic nosub ".subckt other VDD VSS VREF\n.ends\n"]
    lassign [symbol_write nosub $in bmr] rc msg made
    list $rc $made [string match "*no .subckt bmr*" $msg]
} -result {1 0 1}

test symbol-port-twice-fails {a port given twice fails and writes nothing} -body {
    set in [symbol_schematic twice ".subckt bmr VDD VSS VREF VREF TRIM0\n.ends\n"]
    lassign [symbol_write twice $in bmr] rc msg made
    list $rc $made [string match "*VREF of bmr is given twice*" $msg]
} -result {1 0 1}

test symbol-unknown-port-fails {a port of no known kind fails and writes nothing} -body {
    set in [symbol_schematic unknown ".subckt bmr VDD VSS VREF IBIAS TRIM0 CLK\n.ends\n"]
    lassign [symbol_write unknown $in bmr] rc msg made
    list $rc $made [string match "*CLK*no kind*" $msg]
} -result {1 0 1}

test symbol-no-vss-fails {a .subckt without VSS fails and writes nothing} -body {
    set in [symbol_schematic novss ".subckt bmr VDD VREF IBIAS TRIM0\n.ends\n"]
    lassign [symbol_write novss $in bmr] rc msg made
    list $rc $made [string match "*one VDD and one VSS*" $msg]
} -result {1 0 1}

test symbol-continuation-ports-read {ports on a + line are read: TRIM1 there becomes a pin} -body {
    set in [symbol_schematic plus ".subckt bmr VDD VSS VREF IBIAS TRIM0\n+ TRIM1\n.ends\n"]
    lassign [symbol_write plus $in bmr] rc msg made
    set text [read_file [file join $::scratch symbol plus out.sym]]
    list $rc $made [regexp {name=TRIM1 dir=in} $text]
} -result {0 1 1}
