# A second simulation of the line and PSRR figures at one corner, beside the sign-off's logs
#   tclsh benches/review/bmr_line_psrr_check.tcl [--sim] [CORNER]     (default tt_27)
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root analysis analysis.tcl]
set sim [expr {[lindex $argv 0] eq "--sim"}]
if {$sim} { set argv [lrange $argv 1 end] }
if {[llength $argv] > 1 || [string match -* [lindex $argv 0]]} {
    puts stderr "usage: tclsh benches/review/bmr_line_psrr_check.tcl \[--sim\] \[CORNER\]"
    exit 2
}
set name [expr {[llength $argv] ? [lindex $argv 0] : "tt_27"}]

# The figure NAME and the kept code from BENCH's log at the corner
# A full sign-off run logs under build/signoff/bmr/, `signoff sim` under bmr.sim.BENCH/.
proc from_log {bench name} {
    set out [expr {$::sim ? "bmr.sim.$bench" : "bmr"}]
    set log [file join $::root build signoff $out spec $bench $::name run.log]
    set text [analysis::read_text $log "the $bench run log"]
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" $text -> value]} { error "no $name in $log" }
    if {![regexp -line {^trim_search: code (\d+),} $text -> code]} { error "no kept code in $log" }
    return [list [analysis::number $value "$name in $log"] $code]
}

# An op checked as the benches check it, then the setting that solved it, for the analysis
# that follows to solve its own op the same way
set check [file join $root benches bmr op_check.inc]
set method [file join $root benches bmr op_method.inc]
set solve "setplot const
let vref_op = 0
op
.include $check
.include $method
let vref_op = v(vref)
"

# Every net of bmr_nets in its band, and each of bmr_vss_nets at VSS, over a whole analysis
set bands {
foreach net $bmr_nets
  if vecmin(v($net)) < -0.05 or vecmax(v($net) - v(vdd)) > 0.05
    echo "check: $net leaves its band"
    quit 1
  end
end
foreach net $bmr_vss_nets
  if vecmax(abs(v($net))) > 0.05
    echo "check: $net leaves VSS"
    quit 1
  end
end
}

if {[catch {
    set corners [analysis::read_corners [file join $root signoff bmr.limits.toml]]
    set c [lsearch -inline -index 1 [lmap x $corners {list x [dict get $x name] $x}] $name]
    if {$c eq ""} { error "no corner $name in signoff/bmr.limits.toml" }
    set c [lindex $c 2]
    lassign [from_log line line_mv_per_v] line_bench line_code
    lassign [from_log psrr psrr_1mhz_db] psrr_bench psrr_code
    set dir [file join $root build review line_psrr_check $name]
    set spice [file join $root design bmr bmr.spice]

    # Supply ramped from 1.6 to 2.0 V in 2 ms, TRIM bits on it, read at both flat ends
    # Not a .dc sweep: under signoff's compatibility mode every point of one went to source
    # stepping, and one at tt_27 left pg off its band.
    set dc [analysis::run_ngspice [file join $dir dc] [analysis::bmr_deck "second simulation of bmr" \
        $c $spice "Vdd vdd 0 dc 1.6 pwl(0 1.6 100u 1.6 2100u 2.0 2200u 2.0)" $line_code "$solve
tran 1u 2200u 0 1u
$bands
let n = length(v(vref))
let vr = v(vref)
meas tran first find v(vref) at=100u
let line_dc = abs(vr\[n - 1\] - first) / 0.4 * 1000
print line_dc
"]]

    # 10 mV at 1 MHz on the supply, the last 10 us of 20 read
    set tr [analysis::run_ngspice [file join $dir tran] [analysis::bmr_deck "second simulation of bmr" \
        $c $spice "Vdd vdd 0 dc 1.8 sin(1.8 0.01 1meg)" $psrr_code "$solve
tran 2n 20u 10u 2n
$bands
let vmax = vecmax(v(vref))
let vmin = vecmin(v(vref))
let shift = abs((vmax + vmin) / 2 - vref_op)
let psrr_tran = -20 * log10((vmax - vmin) / 0.02)
print shift
print psrr_tran
"]]

    set line_dc [dict get $dc line_dc]
    set psrr_tran [dict get $tr psrr_tran]
    puts [format "%s: line, line.sp %.3f mV/V (code %d), a 2 ms supply ramp's flat ends %.3f mV/V" \
        $name $line_bench $line_code $line_dc]
    puts [format "%s: PSRR at 1 MHz, psrr.sp .ac %.2f dB (code %d), transient ripple %.2f dB" \
        $name $psrr_bench $psrr_code $psrr_tran]
    set bad {}
    if {abs($line_dc - $line_bench) > 0.1} { lappend bad "line differs by more than 0.1 mV/V" }
    if {abs($psrr_tran - $psrr_bench) > 2.0} { lappend bad "PSRR differs by more than 2 dB" }
    if {[dict get $tr shift] > 1e-3} { lappend bad "the transient's Vref is more than 1 mV off the op's" }
    if {[llength $bad]} { error [join $bad "; "] }
} err]} {
    puts "check: fail: $err"
    exit 1
}
puts "check: pass"
