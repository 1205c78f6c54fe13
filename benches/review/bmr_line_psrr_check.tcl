# A second simulation of the line and PSRR figures at one corner (docs/bmr.md):
#   tclsh benches/review/bmr_line_psrr_check.tcl [CORNER]     (default tt_27)
# Reads what the last `signoff run signoff/bmr.toml` printed there: line_mv_per_v and the code
# its search kept (build/signoff/bmr/spec/line/CORNER/run.log), psrr_1mhz_db and its code
# (.../psrr/CORNER/run.log). Then, at those codes, on design/bmr/bmr.spice:
#   - a .dc sweep of the supply from 1.6 to 2.0 V in 10 mV steps, TRIM bits on the swept node:
#     |Vref(2.0) - Vref(1.6)| / 0.4 from its end points must agree with line.sp within 0.1 mV/V;
#   - a transient with a 10 mV, 1 MHz sine on the 1.8 V supply (TRIM bits on it too), 20 us, the
#     last 10 us read: -20 log10 (Vref's peak-to-peak / 20 mV) must agree with psrr.sp's .ac
#     figure within 2 dB.
# Prints both pairs and `check: pass` or `check: fail: ...`; exits 1 on a failure or on anything
# missing. One ngspice run each, one thread, in build/review/line_psrr_check/CORNER/.
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root analysis analysis.tcl]
set name [expr {$argc ? [lindex $argv 0] : "tt_27"}]

# The figure NAME and the kept code from the run log of BENCH at the corner.
proc from_log {bench name} {
    set log [file join $::root build signoff bmr spec $bench $::name run.log]
    set text [analysis::read_text $log "the $bench run log of the last sign-off"]
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" $text -> value]} { error "no $name in $log" }
    if {![regexp -line {^trim_search: code (\d+),} $text -> code]} { error "no kept code in $log" }
    return [list [analysis::number $value "$name in $log"] $code]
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
    set dc [analysis::run_ngspice [file join $dir dc] [analysis::bmr_deck "second simulation of bmr" \
        $c $spice "Vdd vdd 0 1.8" $line_code {
dc vdd 1.6 2.0 0.01
let n = length(v(vref))
let vr = v(vref)
let line_dc = abs(vr[n - 1] - vr[0]) / 0.4 * 1000
print line_dc
}]]
    set tr [analysis::run_ngspice [file join $dir tran] [analysis::bmr_deck "second simulation of bmr" \
        $c $spice "Vdd vdd 0 dc 1.8 sin(1.8 0.01 1meg)" $psrr_code {
tran 2n 20u 10u 2n
let vmax = vecmax(v(vref))
let vmin = vecmin(v(vref))
let psrr_tran = -20 * log10((vmax - vmin) / 0.02)
print psrr_tran
}]]
    set line_dc [dict get $dc line_dc]
    set psrr_tran [dict get $tr psrr_tran]
    puts [format "%s: line, line.sp %.3f mV/V (code %d), .dc end points %.3f mV/V" \
        $name $line_bench $line_code $line_dc]
    puts [format "%s: PSRR at 1 MHz, psrr.sp .ac %.2f dB (code %d), transient ripple %.2f dB" \
        $name $psrr_bench $psrr_code $psrr_tran]
    set bad {}
    if {abs($line_dc - $line_bench) > 0.1} { lappend bad "line differs by more than 0.1 mV/V" }
    if {abs($psrr_tran - $psrr_bench) > 2.0} { lappend bad "PSRR differs by more than 2 dB" }
    if {[llength $bad]} { error [join $bad "; "] }
} err]} {
    puts "check: fail: $err"
    exit 1
}
puts "check: pass"
