# The hand analysis at every corner: a dict CORNER -> figures, in the order of CORNERS (the
# locked list), from SIZES (read_sizes) and KIT (read_kit_params). Figures, SI units unless named:
#   vthn beta1 eta r_unit                   the kit's, as fitted
# M2's body effect raises its VTH by eta I R: equations (4) and (5) then hold with R taken as
# (1 + eta) R, and every figure below but r_trim_paper takes it so.
#   r_mid i_mid vref_mid                    middle code, untrimmed: equations (4) and (5)
#   dvth_dt alpha_beta alpha_r              temperature slopes at the corner's temperature, from
#                                           the parabola through its group's -40, 27 and 125 C
#   r_zero_tc vov_zero_tc                   equations (6), (8) and (9) with those slopes
#   tc_ppm                                  equation (6) at the trimmed code, over vtarget
#   r_trim n_trim                           R (Ohm, units) for which (5) gives vtarget exactly
#   r_trim_paper                            the same by the paper's (5), without body effect
#   code vref err_mv lsb_mv step_mv step_code in_range r i   the trim (trim_plan)
#   itotal                                  (3 + casc_bias_ratio) x i: M1, M2, the IBIAS copy
#                                           and a cascode bias branch if the sizes set one
#                                           (none now); the start-up draws nothing
# A corner of the lock missing from KIT, or a group without three temperatures, is an error.
proc analysis::corner_table {sizes kit corners} {
    set K [dict get $sizes K]
    set ladder [ladder $sizes]
    set mid [expr {[dict get $ladder codes] / 2}]
    set casc [expr {[dict exists $sizes casc_bias_ratio] ? [dict get $sizes casc_bias_ratio] : 0}]
    foreach c $corners {
        if {![dict exists $kit [dict get $c name]]} {
            error "analysis: kit parameters lack corner [dict get $c name]"
        }
    }
    set out [dict create]
    foreach c $corners {
        set name [dict get $c name]
        if {![dict exists $kit $name]} { error "analysis: kit parameters lack corner $name" }
        set k [dict get $kit $name]
        set vt [dict get $k vthn]; set b [dict get $k beta1]; set ru [dict get $k r_unit]
        set eta [dict get $k eta]
        set be [expr {1.0 + $eta}]
        if {![dict exists $c vtarget]} { error "analysis: corner $name has no vtarget" }
        set vtarget [dict get $c vtarget]
        # The group: same process and resistor corner, every temperature.
        set pts {vt {} b {} r {}}
        dict for {other o} $kit {
            if {[dict get $o process] ne [dict get $k process]
                || [dict get $o res] ne [dict get $k res]} continue
            dict lappend pts vt [list [dict get $o temp] [dict get $o vthn]]
            dict lappend pts b [list [dict get $o temp] [dict get $o beta1]]
            dict lappend pts r [list [dict get $o temp] [dict get $o r_unit]]
        }
        if {[llength [dict get $pts vt]] != 3} {
            error "analysis: corner $name: its group has [llength [dict get $pts vt]]\
                temperatures, three needed for the slopes"
        }
        set t [dict get $k temp]
        set dvt [temp_slope [dict get $pts vt] $t]
        set ab [expr {[temp_slope [dict get $pts b] $t] / $b}]
        set ar [expr {[temp_slope [dict get $pts r] $t] / $ru}]
        set z [zero_tc_r $K $b $dvt $ar $ab]
        set rmid [ladder_r $ladder $ru $mid]
        set plan [trim_plan $K $b $vt $ru $ladder $vtarget $eta]
        set vov [expr {[dict get $plan vref] - $vt}]
        set rpaper [trim_r $K $b $vt $vtarget]
        set row [dict create vthn $vt beta1 $b eta $eta r_unit $ru r_mid $rmid \
            i_mid [beta_current $K [expr {$be * $rmid}] $b] \
            vref_mid [beta_vref $K [expr {$be * $rmid}] $b $vt] \
            dvth_dt $dvt alpha_beta $ab alpha_r $ar \
            r_zero_tc [expr {[dict get $z r] / $be}] vov_zero_tc [dict get $z vov] \
            tc_ppm [expr {($dvt - $vov * ($ar + $ab)) / $vtarget * 1e6}] \
            r_trim [expr {$rpaper / $be}] n_trim [expr {$rpaper / $be / $ru}] \
            r_trim_paper $rpaper]
        set row [dict merge $row $plan]
        dict set row itotal [expr {(3.0 + $casc) * [dict get $plan i]}]
        dict set out $name $row
    }
    return $out
}
