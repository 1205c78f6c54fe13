# The hand analysis at every locked corner, a dict CORNER -> figures (docs/analysis.md)
proc analysis::corner_table {sizes kit corners} {
    set K [dict get $sizes K]
    set ladder [ladder $sizes]
    set mid [expr {[dict get $ladder codes] / 2}]
    foreach c $corners {
        if {![dict exists $kit [dict get $c name]]} {
            error "analysis: kit parameters lack corner [dict get $c name]"
        }
    }
    set out [dict create]
    foreach c $corners {
        set name [dict get $c name]
        set k [dict get $kit $name]
        set vt [dict get $k vthn]; set b [dict get $k beta1]; set ru [dict get $k r_unit]
        set eta [dict get $k eta]
        set be [expr {1.0 + $eta}]
        if {![dict exists $c vtarget]} { error "analysis: corner $name has no vtarget" }
        set vtarget [dict get $c vtarget]
        # Its group: same process and resistor corner, every temperature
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
            r_trim [expr {$rpaper / $be}] \
            code_exact [expr {[dict get $ladder lsb_units] * $ru * $be / $rpaper
                              - [dict get $ladder fixed_lsb]}] \
            r_trim_paper $rpaper]
        set row [dict merge $row $plan]
        # M1, M2 and the IBIAS copy
        dict set row itotal [expr {3.0 * [dict get $plan i]}]
        dict set out $name $row
    }
    return $out
}
