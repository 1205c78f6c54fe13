# A bench whose measure fails must void its run: signoff voids a run on any ngspice error line,
# so the failed measure (or the let that reads it) must print one, and no figure may come out.
# Stand-in: tests/cases/measure_standin.sp, an RC low-pass swept from 1 to 100 kHz, measured at
# a frequency inside the band (a figure, no error) and just past it (an error, no figure).
# Sourced by tests/all.tcl inside Magic, with its helpers read_file and root, scratch and cases.

# Runs the stand-in measured at FREQ in build/tests/bench_void/TAG; returns {errors figure}:
# 1 if an ngspice error line was printed, and the figure printed, or "none".
proc void_run {tag freq} {
    set text [string map [list FREQ $freq] [read_file [file join $::cases measure_standin.sp]]]
    set dir [file join $::scratch bench_void $tag]
    bricks::write_text [file join $dir run.sp] $text
    set here [pwd]
    cd $dir
    try {
        catch {exec ngspice -b run.sp 2>@1} out
    } finally {
        cd $here
    }
    set figure none
    regexp -line {^psrr_1mhz_db\s*=\s*(\S+)} $out -> figure
    list [regexp -nocase -line {^\s*error} $out] $figure
}

test bench-void-measure-in-band {a measure just inside the swept band (99 kHz) gives its figure and no error} -body {
    lassign [void_run inside 99k] errors figure
    list $errors [expr {$figure ne "none" && $figure > 0}]
} -result {0 1}

test bench-void-measure-past-band {a measure just past the swept band prints an error and no new figure} -body {
    lassign [void_run past 101k] errors figure
    list $errors [expr {$figure eq "none" || $figure == 0}]
} -result {1 1}
