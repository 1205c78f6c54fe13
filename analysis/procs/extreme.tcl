# The corner where KEY is greatest (or least) among ROWS, a dict CORNER -> dict of figures:
# returns {CORNER VALUE}. On a tie the first corner in the dict's order is kept. An empty dict,
# a row without KEY or a SENSE other than greatest or least is an error.
proc analysis::extreme {rows key sense} {
    if {$sense ni {greatest least}} { error "analysis: extreme: sense must be greatest or least" }
    if {[dict size $rows] == 0} { error "analysis: extreme: no rows" }
    set best ""
    dict for {corner row} $rows {
        if {![dict exists $row $key]} { error "analysis: extreme: corner $corner has no $key" }
        set v [dict get $row $key]
        if {$best eq ""
                || ($sense eq "greatest" && $v > $bestv)
                || ($sense eq "least" && $v < $bestv)} {
            set best $corner
            set bestv $v
        }
    }
    return [list $best $bestv]
}
