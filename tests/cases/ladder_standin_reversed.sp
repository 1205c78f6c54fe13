* ladder_standin_reversed: the schematic's ladder with its bits wired in reverse order
.subckt ladder_w0p35_l9p85_bits7 NS VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6
X1 NS VSS TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 bmr_ladder_schematic
.ends ladder_w0p35_l9p85_bits7
