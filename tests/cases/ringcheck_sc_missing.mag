magic
tech sky130A
magscale 1 2
timestamp 0
<< psubdiff >>
rect -58 -58 858 0
rect -58 800 858 858
rect -58 0 0 800
rect 800 0 858 800
<< nmos >>
rect 300 300 500 500
use sky130_fd_sc_hd__nosuchcell_1 u1 $PDKPATH/libs.ref/sky130_fd_sc_hd/mag
timestamp 0
transform 1 0 2000 0 1 0
box 0 0 100 100
<< end >>
