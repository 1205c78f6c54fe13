# ngspice for the bias generators: the kit's library, and a deck run in a folder of its own

# The kit's combined model library
proc kit_lib {} {
    if {![info exists ::env(PDK_ROOT)]} { error "PDK_ROOT is not set" }
    file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice
}

# Writes a deck into DIR and runs ngspice on it there; an error line in its log stops the caller
proc ngspice_run {dir file deck} {
    file mkdir $dir
    bricks::write_text [file join $dir $file] $deck
    # In its own folder: ngspice writes its model check (bsim4v5.out) where it runs.
    set here [pwd]
    cd $dir
    try { set log [exec ngspice -b $file 2>@1] } finally { cd $here }
    if {[regexp -line {^.*(Error|error:).*$} $log bad]} { error "ngspice ($file): $bad" }
    return $log
}
