# A source file as a generated header names it: relative to ROOT, else by its name alone
proc sweep_name {sweep root} {
    set from [file normalize $sweep]
    if {[string first $root/ $from] == 0} {
        return [string range $from [string length $root/] end]
    }
    return [file tail $from]
}
