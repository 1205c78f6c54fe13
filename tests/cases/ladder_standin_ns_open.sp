* ladder_standin_ns_open: the schematic's ladder with NS left open inside the cell
.subckt ladder_w0p35_l9p85_bits7 NS VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6
X1 top VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 bmr_ladder_schematic
.ends ladder_w0p35_l9p85_bits7
