# Table 1 of Liu and Baker beside the schematic's own Vref against R (docs/analysis.md)
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root analysis analysis.tcl]
set name [expr {$argc ? [lindex $argv 0] : "tt_27"}]

set sizes [analysis::read_sizes [file join $root design bmr sizes.tcl]]
set kit [analysis::read_kit_params [file join $root analysis kit_params.txt]]
set corners [analysis::read_corners [file join $root signoff bmr.limits.toml]]
set c [lsearch -inline -index 1 [lmap x $corners {list x [dict get $x name] $x}] $name]
if {$c eq "" || ![dict exists $kit $name]} { error "no corner $name in the lock or kit_params.txt" }
set corner [lindex $c 2]
set ladder [analysis::ladder $sizes]
set codes [dict get $ladder codes]
set bits [dict get $ladder bits]

# The reference as the benches drive it, their solver guides and node check included
set benches [file join $root benches bmr]
set deck "Vref against R of bmr at every code\n[analysis::kit_header $corner]"
append deck ".include [file join $root design bmr bmr.spice]\nVdd vdd 0 1.8\n"
append deck ".param vtarget=[dict get $corner vtarget]\n.include [file join $benches dut.inc]\n"
append deck ".control\nif \$trim_bits ne $bits\n  echo \"error: dut.inc drives \$trim_bits bits,\
    the sizes $bits\"\n  quit 1\nend\n"
# The trim bench's tolerance: the default leaves solver noise of up to a fifth of a step.
append deck "option reltol=1e-6\nsetplot const\nlet vc = vector($codes) * 0\nlet c = 0\n"
append deck "while c < $codes\n  let rest = c\n  let k = [expr {$bits - 1}]\n  while k >= 0\n"
append deck "    if rest >= 2^k\n      alter etrim\$&k gain=1\n      let rest = rest - 2^k\n"
append deck "    else\n      alter etrim\$&k gain=0\n    end\n    let k = k - 1\n  end\n  op\n"
append deck "  set oc_where = \"at code \$&c\"\n.include [file join $benches op_check.inc]\n"
append deck "  let vc\[c\] = v(vref)\n  let c = c + 1\nend\n"
for {set i 0} {$i < $codes} {incr i} { append deck "let vref_$i = vc\[$i\]\nprint vref_$i\n" }
append deck "echo ANALYSIS_DONE\n.endc\n.end\n"
set v [analysis::run_ngspice [file join $root build review table1 $name] $deck]

# Rows {R in kOhm, Vref in V} from the highest R (code 0) down, as the paper's table runs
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
