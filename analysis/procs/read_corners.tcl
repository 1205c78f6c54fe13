# Reads the [[corner]] tables of a signoff limits file (the locked specification): returns a
# list of dicts {name process temp vdd res cap vtarget} in file order, res and cap "nom" where
# the corner names none. A file with no corner, a corner without name, process or temp, or a
# line inside a corner that is not `key = value` is an error.
proc analysis::read_corners {path} {
    set text [read_text $path "limits file"]
    set corners {}
    set cur ""
    set n 0
    foreach line [split $text \n] {
        incr n
        set t [string trim $line]
        if {$t eq "" || [string index $t 0] eq "#"} continue
        if {[string index $t 0] eq "\["} {
            if {$cur ne ""} { lappend corners $cur }
            set cur [expr {$t eq {[[corner]]} ? [dict create res nom cap nom line $n] : ""}]
            continue
        }
        if {$cur eq ""} continue
        if {![regexp {^(\w+)\s*=\s*(.+)$} $t -> key value]} {
            error "analysis: $path:$n: cannot read '$t' in a corner"
        }
        set value [string trim $value]
        switch -- $key {
            name - process - res - cap {
                if {![regexp {^"([^"]*)"$} $value -> value]} {
                    error "analysis: $path:$n: $key must be a quoted string, got $value"
                }
                dict set cur $key $value
            }
            temp - vdd { dict set cur $key [number $value "$key at $path:$n"] }
            params {
                if {[regexp {vtarget\s*=\s*([^,\}\s]+)} $value -> v]} {
                    dict set cur vtarget [number $v "vtarget at $path:$n"]
                }
            }
            default { error "analysis: $path:$n: unknown corner key '$key'" }
        }
    }
    if {$cur ne ""} { lappend corners $cur }
    if {[llength $corners] == 0} {
        error "analysis: '$path' holds no \[\[corner\]\]"
    }
    foreach c $corners {
        foreach key {name process temp} {
            if {![dict exists $c $key]} {
                error "analysis: $path:[dict get $c line]: a corner without $key"
            }
        }
    }
    return $corners
}
