# The hand analysis of the reference, one proc a file of analysis/procs/ (docs/analysis.md)
namespace eval analysis {
    variable dir [file dirname [file normalize [info script]]]
    variable root [file dirname $dir]
}
foreach f {
    number read_text read_sizes read_corners kit_header run_ngspice fit_square_law
    read_kit_params square_law_vgs beta_current beta_vref trim_r loop_gain temp_slope
    zero_tc_r ladder ladder_r code_steps trim_plan extreme corner_table analysis_md
    read_table1 monotone_breaks fit_slope bmr_deck
} {
    source [file join $analysis::dir procs $f.tcl]
}
unset f
