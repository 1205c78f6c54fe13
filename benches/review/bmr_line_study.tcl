# The line study of the reference: which part sets dVref/dVDD, one change a variant
#   tclsh benches/review/bmr_line_study.tcl CORNER CODE [VARIANT ...]
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root analysis analysis.tcl]
if {$argc < 2} {
    puts stderr "usage: tclsh benches/review/bmr_line_study.tcl CORNER CODE \[VARIANT ...\]"
    exit 2
}
set argv [lassign $argv name code]
set all {base no_startup trim_fixed no_ncascode pmos_as_before}
set variants [expr {[llength $argv] ? $argv : $all}]

# The schematic's text with EXP (a regexp, -line) replaced by SUB, which must match COUNT times
proc edit {text exp sub count what} {
    set n [regsub -all -line $exp $text $sub text]
    if {$n != $count} { error "variant $what: '$exp' matched $n times, not $count" }
    return $text
}

set sizes [analysis::read_sizes [file join $root design bmr sizes.tcl]]
set m1 [expr {int([dict get $sizes m1_fingers])}]
set m2 [expr {int([dict get $sizes K] * $m1)}]
set mnc [expr {int([dict get $sizes mnc_fingers])}]
set mp [expr {int([dict get $sizes mp_fingers])}]
set mpc [expr {int([dict get $sizes mpc_fingers])}]
set rbn [expr {int([dict get $sizes rbn_units])}]
set top [expr {(1 << [dict get $sizes trim_bits]) - 1}]
set corners [analysis::read_corners [file join $root signoff bmr.limits.toml]]
set c [lsearch -inline -index 1 [lmap x $corners {list x [dict get $x name] $x}] $name]
if {$c eq ""} { error "no corner $name in signoff/bmr.limits.toml" }
set c [lindex $c 2]
set base [analysis::read_text [file join $root design bmr bmr.spice] "schematic"]
set check [file join $root benches bmr op_check.inc]

foreach v $variants {
    set net $base
    set trim_from vdd
    switch -- $v {
        base {}
        no_startup { set net [edit $net {^XMSI .*$} {} 1 $v] }
        trim_fixed { set trim_from vfix }
        no_ncascode {
            set net [edit $net {^XM[12]C_\d+ .*$} {} [expr {2 * $mnc}] $v]
            set net [edit $net {^(XM1_\d+) d1 } {\1 vg } $m1 $v]
            set net [edit $net {^(XM2_\d+) d2 } {\1 pc } $m2 $v]
            set net [edit $net {^XRBN\d+ .*$} {} $rbn $v]
            set net [edit $net {^(XM3C_\d+) nc } {\1 vg } $mpc $v]
        }
        pmos_as_before {
            set net [edit $net {^XM[346]_([3-9]|\d\d+) .*$} {} [expr {3 * ($mp - 2)}] $v]
            set net [edit $net {^XM[346]C_([3-9]|\d\d+) .*$} {} [expr {3 * ($mpc - 2)}] $v]
            set net [edit $net {^(XM[346]_[12] .*pfet_01v8) W=4 L=1 } {\1 W=4 L=2 } 6 $v]
            set net [edit $net {^(XM[346]C_[12] .*pfet_01v8) W=8 L=0.5 } {\1 W=4 L=1 } 6 $v]
        }
        default { error "unknown variant $v (known: $all)" }
    }
    set dir [file join $root build review line_study $name $v]
    file mkdir $dir
    set f [open [file join $dir bmr.spice] w]
    puts -nonewline $f $net
    close $f

    set control [string map [list @GIVEN@ $code @TOP@ $top @CHECK@ $check] {
setplot const
let given = @GIVEN@
let top = @TOP@
let v16 = 0
let v20 = 0
let vc = vector(top + 1) * 0
let line_at_code = 0
let vref_at_code = 0
let best = 0
let pass = 0
while pass < 3
  * Pass 0 steps every code at 1.8 V, pass 1 runs the given code, pass 2 the trimmed one
  let c = 0
  let last = top
  if pass > 0
    let last = 0
  end
  while c <= last
    let code = c
    if pass eq 1
      let code = given
    end
    if pass eq 2
      let code = best
    end
    let rest = code
    let k = $trim_bits - 1
    while k >= 0
      if rest >= 2^k
        alter etrim$&k gain=1
        let rest = rest - 2^k
      else
        alter etrim$&k gain=0
      end
      let k = k - 1
    end
    let supply = 1.8
    let n = 1
    if pass > 0
      let supply = 1.6
      let n = 2
    end
    let j = 0
    while j < n
      alter vdd dc=$&supply
      op
      set oc_where = "at code $&code, $&supply V"
.include @CHECK@
      if pass eq 0
        let vc[code] = v(vref)
      end
      if j eq 0
        let v16 = v(vref)
      else
        let v20 = v(vref)
      end
      let supply = 2.0
      let j = j + 1
    end
    let c = c + 1
  end
  if pass eq 0
    let i = 1
    while i <= top
      if abs(vc[i] - 0.75) < abs(vc[best] - 0.75)
        let best = i
      end
      let i = i + 1
    end
  end
  if pass eq 1
    let line_at_code = abs(v20 - v16) / 0.4 * 1000
    let vref_at_code = v16
  end
  let pass = pass + 1
end
let line_trimmed = abs(v20 - v16) / 0.4 * 1000
let vref_trimmed = v16
print line_at_code
print vref_at_code
print best
print line_trimmed
print vref_trimmed
}]
    set r [analysis::run_ngspice [file join $dir run] [analysis::bmr_deck "line study of bmr, variant $v" \
        $c [file join $dir bmr.spice] "Vdd vdd 0 1.8" $code $control "" "VFIX vfix 0 1.8\n" $trim_from]]
    puts [format "%-10s %-15s at code %3d: %7.3f mV/V (Vref %.4f V at 1.6 V);\
        trimmed, code %3d: %7.3f mV/V (Vref %.4f V at 1.6 V)" $name $v $code \
        [dict get $r line_at_code] [dict get $r vref_at_code] [expr {int([dict get $r best])}] \
        [dict get $r line_trimmed] [dict get $r vref_trimmed]]
}
