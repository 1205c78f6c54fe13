* dut.inc: the reference as every bench of benches/bmr/ drives it. The deck defines the supply
* `Vdd vdd 0 ...` (dc, swept, ramped or with its ac) and then includes this file:
*   - bmr as xdut, IBIAS loaded by a diode-connected nfet to VSS, as a user's block would load it;
*   - each TRIM bit a VCVS from the VDD node (gain 1, high) or on VSS (gain 0, low), stepped
*     with `alter` (design review R3; second review, case 1: a closed switch's Ron follows VDD);
*   - VTGT, the trim target as a node (the search reads v(vtgt));
*   - a nodeset on ports and on the nets that the layout labels in its top cell, the same nets
*     that bmr_nets lists for the node check (design review R17);
*   - no solver option: an op that ends with a node of bmr_nets outside -50 mV .. VDD + 50 mV
*     is run once more with gmin stepping first (`option noopiter`), then once more by source
*     stepping alone (`gminsteps=0`), before the node check voids the run. A direct Newton step
*     from the nodeset ends on such solutions at some codes at -40 C (pc at -0.5 V), gmin
*     stepping at some at 27 and 125 C (pg at -30 kV); each finds the other's, and source
*     stepping found one that both had missed under mismatch (docs/bmr.md).
Xdut vdd 0 vref ibias trim0 trim1 trim2 trim3 trim4 trim5 bmr
XLOAD ibias ibias 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 m=1
ETRIM0 trim0 0 vdd 0 0
ETRIM1 trim1 0 vdd 0 0
ETRIM2 trim2 0 vdd 0 0
ETRIM3 trim3 0 vdd 0 0
ETRIM4 trim4 0 vdd 0 0
ETRIM5 trim5 0 vdd 0 0
VTGT vtgt 0 {vtarget}
.nodeset v(vref)=0.75 v(xdut.vg)=0.75 v(xdut.pg)=0.65 v(xdut.pc)=0.55 v(xdut.ns)=0.08
+ v(xdut.r5)=0.06 v(xdut.r4)=0.03 v(xdut.r3)=0.015
.control
set num_threads=1
set trim_bits = 6
set bmr_nets = ( vdd vref ibias xdut.vg xdut.pg xdut.pc xdut.ns xdut.r5 xdut.r4 xdut.r3 )
.endc
