# The line study of the reference (docs/bmr.md): which device sets dVref/dVDD.
#   tclsh benches/review/bmr_line_study.tcl CORNER CODE [VARIANT ...]
# At one corner of signoff/bmr.limits.toml, each variant of design/bmr/bmr.spice is run at
# 1.6 V and at 2.0 V, TRIM bits from the VDD node as in the benches, and its line_mv_per_v
# printed: once at CODE (the code that the line bench keeps there for the schematic as it is),
# and once at the variant's own trimmed code (every code stepped at 1.8 V, the one nearest
# 0.75 V kept), since a variant that moves Vref is judged where it would be trimmed. A variant
# changes one thing; its edit must match the schematic as often as said, or the script stops:
#   base           the schematic as it is
#   no_startup     MSI removed: the start-up's leakage
#   trim_fixed     the high TRIM bits from a fixed 1.8 V: the switches' Ron
#   m2_held        M2's drains on a node held at 0.35 V by an ideal source, its current copied
#                  into pc by an ideal current source: M2's output conductance (a study deck
#                  only; no ideal element enters the schematic)
#   rb_two         RB of two long units, as the first schematic had
#   pmos_w2        the PMOS mirror's mains 2 um wide, as the first schematic had
#   m12_l8         M1 and M2 W 2 um, L 8 um (the same W/L, four times the area)
#   casc_vg        an nfet cascode on M2 (two fingers W 4 um, L 1 um), its gate on vg
#   casc_bias      the same cascode, its gate on a bias branch of its own: a PMOS copy (as
#                  M6/M6C) into one long unit of res_xhigh_po over an nfet diode (two fingers
#                  W 4 um, L 1 um), so that M2's drain sits about I x 58 kOhm above VSS
# An op with pg or pc outside -50 mV .. VDD + 50 mV is run once more with gmin stepping first,
# as in the benches. One ngspice run a variant, one thread, in build/review/line_study/CORNER/.
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root analysis analysis.tcl]
if {$argc < 2} { puts stderr "usage: tclsh benches/review/bmr_line_study.tcl CORNER CODE \[VARIANT ...\]"; exit 2 }
set argv [lassign $argv name code]
set all {base no_startup trim_fixed m2_held rb_two pmos_w2 m12_l8 casc_vg casc_bias}
set variants [expr {[llength $argv] ? $argv : $all}]

# The schematic's text with EXP (a regexp, -line) replaced by SUB, which must match COUNT times.
proc edit {text exp sub count what} {
    set n [regsub -all -line $exp $text $sub text]
    if {$n != $count} { error "variant $what: '$exp' matched $n times, not $count" }
    return $text
}

set corners [analysis::read_corners [file join $root signoff bmr.limits.toml]]
set c [lsearch -inline -index 1 [lmap x $corners {list x [dict get $x name] $x}] $name]
if {$c eq ""} { error "no corner $name in signoff/bmr.limits.toml" }
set base [analysis::read_text [file join $root design bmr bmr.spice] "schematic"]

foreach v $variants {
    set net $base
    set trim_node vdd
    switch -- $v {
        base {}
        no_startup { set net [edit $net {^XMSI .*$} {} 1 $v] }
        trim_fixed { set trim_node vfix }
        m2_held {
            set net [edit $net {^(XM2_\d+) pc } {\1 d2 } 8 $v]
            set net [edit $net {^\.ends bmr$} "VD2 d2x VSS 0.35\nVSENSE d2x d2 0\nFCOPY pc VSS VSENSE 1\n.ends bmr" 1 $v]
        }
        rb_two { set net [edit $net {^XRB1 pg pc VSS bmr_long_runit$} "XRB1 pg b1 VSS bmr_long_runit\nXRB2 b1 pc VSS bmr_long_runit" 1 $v] }
        pmos_w2 { set net [edit $net {^(XM[346]_\d .*pfet_01v8) W=4 L=2} {\1 W=2 L=2} 6 $v] }
        m12_l8 { set net [edit $net {^(XM[12]_\d .*nfet_01v8) W=1 L=4} {\1 W=2 L=8} 10 $v] }
        casc_vg - casc_bias {
            set gate [expr {$v eq "casc_vg" ? "vg" : "vcn"}]
            set net [edit $net {^(XM2_\d+) pc } {\1 d2 } 8 $v]
            set add ""
            foreach f {1 2} {
                append add "XM2C_$f pc $gate d2 VSS sky130_fd_pr__nfet_01v8 W=4 L=1 m=1\n"
            }
            if {$v eq "casc_bias"} {
                foreach f {1 2} {
                    append add "XM7_$f p7 pg VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 m=1\n"
                    append add "XM7C_$f vcn pc p7 VDD sky130_fd_pr__pfet_01v8 W=4 L=1 m=1\n"
                    append add "XMD_$f md md VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 m=1\n"
                }
                append add "XRX vcn md VSS bmr_long_runit\n"
            }
            set net [edit $net {^\.ends bmr$} "$add.ends bmr" 1 $v]
        }
        default { error "unknown variant $v (known: $all)" }
    }
    set dir [file join $root build review line_study $name $v]
    file mkdir $dir
    set f [open [file join $dir bmr.spice] w]
    puts -nonewline $f $net
    close $f
    set deck "line study of bmr, variant $v\n[analysis::kit_header [lindex $c 2]]"
    append deck ".include [file join $dir bmr.spice]\nVdd vdd 0 1.8\nVFIX vfix 0 1.8\n"
    append deck "Xdut vdd 0 vref ibias trim0 trim1 trim2 trim3 trim4 trim5 bmr\n"
    append deck "XLOAD ibias ibias 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 m=1\n"
    for {set k 0} {$k < 6} {incr k} {
        append deck "ETRIM$k trim$k 0 $trim_node 0 [expr {($code >> $k) & 1}]\n"
    }
    append deck ".nodeset v(vref)=0.75 v(xdut.vg)=0.75 v(xdut.pg)=0.65 v(xdut.pc)=0.55 v(xdut.ns)=0.08\n"
    append deck {.control
set num_threads=1
setplot const
let v16 = 0
let v20 = 0
let vc = vector(64) * 0
let line_at_code = 0
let vref_at_code = 0
let best = 0
let pass = 0
while pass < 3
  * pass 0 steps every code at 1.8 V; pass 1 runs the given code, pass 2 the trimmed one.
  let c = 0
  let last = 63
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
    let k = 5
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
      if v(xdut.pg) > v(vdd) + 0.05 or v(xdut.pg) < -0.05 or v(xdut.pc) > v(vdd) + 0.05 or v(xdut.pc) < -0.05
        option noopiter
        op
        option noopiter=0
      end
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
    while i < 64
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
echo ANALYSIS_DONE
.endc
.end
}
    set deck [string map [list "let best = 0\n" "let best = 0\nlet given = $code\n"] $deck]
    set r [analysis::run_ngspice [file join $dir run] $deck]
    puts [format "%-10s %-11s at code %2d: %7.3f mV/V (Vref %.4f V at 1.6 V);\
        trimmed, code %2d: %7.3f mV/V (Vref %.4f V at 1.6 V)" $name $v $code \
        [dict get $r line_at_code] [dict get $r vref_at_code] [expr {int([dict get $r best])}] \
        [dict get $r line_trimmed] [dict get $r vref_trimmed]]
}
