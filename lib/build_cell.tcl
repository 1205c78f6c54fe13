# Builds one cell of a sweep in the running Magic, writing nothing if its parameters fail
proc bricks::build_cell {sweep name outdir} {
    set cells [read_sweep $sweep]
    if {![dict exists $cells $name]} {
        error "bricks: cell '$name' is not in $sweep"
    }
    set kind [dict get $cells $name kind]
    set opts [dict get $cells $name args]
    # Checks first: the netlist proc reads and checks every parameter.
    set spice [${kind}_netlist $name {*}$opts]
    # A file of that name here would be loaded instead of a new, empty cell.
    if {[file exists $name.mag]} {
        error "bricks: $name.mag in [pwd] would be loaded in place of a new cell"
    }
    load $name -silent
    set r [$kind {*}$opts]
    file mkdir $outdir
    # Listed before the save, after which Magic no longer answers for the cell by name
    set children [cellname list children $name]
    save [file join $outdir $name.mag]
    # Sub-cells beside it, where Magic looks for them when it reads the cell
    foreach child $children {
        load $child -silent
        save [file join $outdir $child.mag]
    }
    load $name -silent
    write_text [file join $outdir $name.spice] $spice
    return $r
}
