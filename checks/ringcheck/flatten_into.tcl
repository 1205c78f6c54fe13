# Adds the cell of PATH to the dict named OUT, its coordinates mapped by T = {a b c d e f}
# (x' = a x + b y + c, y' = d x + e y + f, in quanta) into the top cell. DEPTH stops a cell that
# uses itself; WHERE names the chain of instances for the messages.
proc ringcheck::flatten_into {outvar path t depth where} {
    upvar 1 $outvar out
    if {$depth > 64} { error "$where: cells nested over 64 deep (a cell that uses itself?)" }
    set m [ringcheck::read_mag $path]
    set scale [dict get $m scale]
    dict for {layer list} [dict get $m rects] {
        foreach r $list {
            dict update out rects rects {
                dict lappend rects $layer [ringcheck::map $t $r]
            }
        }
    }
    foreach u [dict get $m uses] {
        set cell [dict get $u cell]
        set child [ringcheck::find_mag $cell [dict get $u path] [file dirname $path]]
        lassign [dict get $u transform] a b c d e f
        # The use's transform and box are in this file's units.
        set tu [list $a $b [expr {$c*$scale}] $d $e [expr {$f*$scale}]]
        set tc [ringcheck::compose $t $tu]
        set name [string trimleft "$where/[dict get $u inst]" /]
        if {[string match sky130_fd_sc_hd__* $cell]} {
            set box [lmap v [dict get $u box] {expr {$v*$scale}}]
            dict lappend out sc [list $cell $name [ringcheck::map $tc $box]]
        } else {
            ringcheck::flatten_into out $child $tc [expr {$depth + 1}] $name
        }
    }
}
