* ladder_standin_own_unit: a test cell with a bmr_unit of its own, two kit units in series
.subckt bmr_unit a b sub
XR1 a m sub sky130_fd_pr__res_xhigh_po W=0.35 L=9.85 m=1
XR2 m b sub sky130_fd_pr__res_xhigh_po W=0.35 L=9.85 m=1
.ends bmr_unit
.subckt ladder_w0p35_l9p85_bits7 NS VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6
XRF1 NS VSS VSS bmr_unit
.ends ladder_w0p35_l9p85_bits7
