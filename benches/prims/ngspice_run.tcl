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
