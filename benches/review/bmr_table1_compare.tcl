# Table 1 (section V) of "Process and Temperature Performance of a CMOS Beta-Multiplier Voltage Reference"
# (Liu and Baker) beside the schematic's own Vref(R) (docs/analysis.md):
#   tclsh benches/review/bmr_table1_compare.tcl [CORNER]     (default tt_27)
# Steps every trim code of design/bmr/bmr.spice at 1.8 V at the corner (TRIM bits from the VDD
# node, as the benches drive them), takes R at each code as the ladder's units times the unit's
# resistance of analysis/kit_params.txt, and reads both tables with the same procs: the rows
# that break a monotone R against Vref (analysis::monotone_breaks) and the slope dVref/dR over
# the monotone rows (analysis::fit_slope), for the whole ladder and for the 17 codes about the
# one nearest 0.75 V. The paper's table is tests/fixtures/liu_baker_table1.csv. One ngspice run,
# one thread, in build/review/table1/CORNER/.
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root analysis analysis.tcl]
set name [expr {$argc ? [lindex $argv 0] : "tt_27"}]

set sizes [analysis::read_sizes [file join $root design bmr sizes.tcl]]
set kit [analysis::read_kit_params [file join $root analysis kit_params.txt]]
set corners [analysis::read_corners [file join $root signoff bmr.limits.toml]]
set c [lsearch -inline -index 1 [lmap x $corners {list x [dict get $x name] $x}] $name]
if {$c eq "" || ![dict exists $kit $name]} { error "no corner $name in the lock or kit_params.txt" }
set ladder [analysis::ladder $sizes]
set codes [dict get $ladder codes]
set bits [dict get $ladder bits]

set deck "Vref against R of bmr at every code\n[analysis::kit_header [lindex $c 2]]"
append deck ".include [file join $root design bmr bmr.spice]\nVdd vdd 0 1.8\n"
append deck "Xdut vdd 0 vref ibias [lmap k [lsearch -all [lrepeat $bits x] x] {string cat trim $k}] bmr\n"
append deck "XLOAD ibias ibias 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 m=1\n"
for {set k 0} {$k < $bits} {incr k} { append deck "ETRIM$k trim$k 0 vdd 0 0\n" }
append deck ".nodeset v(vref)=0.75 v(xdut.vg)=0.75 v(xdut.pg)=0.65 v(xdut.pc)=0.55 v(xdut.ns)=0.08\n"
append deck ".control\nset num_threads=1\nsetplot const\nlet vc = vector($codes) * 0\nlet c = 0\n"
append deck "while c < $codes\n  let rest = c\n  let k = [expr {$bits - 1}]\n  while k >= 0\n"
append deck "    if rest >= 2^k\n      alter etrim\$&k gain=1\n      let rest = rest - 2^k\n"
append deck "    else\n      alter etrim\$&k gain=0\n    end\n    let k = k - 1\n  end\n  op\n"
append deck "  if v(xdut.pg) > v(vdd) + 0.05 or v(xdut.pg) < -0.05 or v(xdut.pc) > v(vdd) + 0.05 or v(xdut.pc) < -0.05\n"
append deck "    option noopiter\n    op\n    option noopiter=0\n  end\n"
append deck "  let vc\[c\] = v(vref)\n  let c = c + 1\nend\n"
for {set i 0} {$i < $codes} {incr i} { append deck "let vref_$i = vc\[$i\]\nprint vref_$i\n" }
append deck "echo ANALYSIS_DONE\n.endc\n.end\n"
set v [analysis::run_ngspice [file join $root build review table1 $name] $deck]

# Rows {R in kOhm, Vref in V} from the highest R (code 0) down, as the paper's table runs.
set u [dict get $kit $name r_unit]
set rows {}
set best 0
for {set i 0} {$i < $codes} {incr i} {
    set vr [dict get $v vref_$i]
    lappend rows [list [expr {[analysis::ladder_r $ladder $u $i] / 1e3}] $vr]
    if {abs($vr - 0.75) < abs([lindex $rows $best 1] - 0.75)} { set best $i }
}
set near [lrange $rows [expr {max(0, $best - 8)}] [expr {min($codes - 1, $best + 8)}]]
set paper [analysis::read_table1 [file join $root tests fixtures liu_baker_table1.csv]]

foreach {label table} [list "Table 1" $paper "$name, every code" $rows "$name, codes about $best" $near] {
    set breaks [analysis::monotone_breaks $table]
    set kept {}
    set i 0
    foreach row $table {
        if {$i ni $breaks} { lappend kept $row }
        incr i
    }
    puts [format "%-24s %3d rows, R %.3f to %.3f kOhm, Vref %.4f to %.4f V, breaks %s, slope %.2f mV/kOhm" \
        $label [llength $table] [lindex $table 0 0] [lindex $table end 0] [lindex $table 0 1] \
        [lindex $table end 1] [expr {[llength $breaks] ? $breaks : "none"}] [analysis::fit_slope $kept]]
}
