* ladder_standin_no_trim6: a test cell without its port TRIM6
.subckt ladder_w0p35_l9p85_bits7 NS VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
X1 NS VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VSS bmr_ladder_schematic
.ends ladder_w0p35_l9p85_bits7
