# A study deck of the reference at one corner (the review scripts of benches/review/): the kit's
# models for CORNER, the NETLIST included, the SUPPLY line, bmr as xdut with PORTS after its own
# and IBIAS loaded by an nfet diode, EXTRA lines, each TRIM bit at CODE as a VCVS from the VDD
# node, the benches' nodeset, and CONTROL inside a .control block that ends with ANALYSIS_DONE
# (run_ngspice reads nothing from a run that did not get there).
proc analysis::bmr_deck {title corner netlist supply code control {ports ""} {extra ""}} {
    set d "$title\n[kit_header $corner].include $netlist\n$supply\n"
    append d "Xdut vdd 0 vref ibias trim0 trim1 trim2 trim3 trim4 trim5 [string trim "$ports bmr"]\n"
    append d "XLOAD ibias ibias 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 m=1\n$extra"
    for {set k 0} {$k < 6} {incr k} { append d "ETRIM$k trim$k 0 vdd 0 [expr {($code >> $k) & 1}]\n" }
    append d ".nodeset v(vref)=0.75 v(xdut.vg)=0.75 v(xdut.pg)=0.65 v(xdut.pc)=0.55 v(xdut.ns)=0.08\n"
    append d ".control\nset num_threads=1\n$control\necho ANALYSIS_DONE\n.endc\n.end\n"
    return $d
}
