* dut.inc: the reference as every bench of benches/bmr/ drives it (docs/bmr.md, benches)
Xdut vdd 0 vref ibias trim0 trim1 trim2 trim3 trim4 trim5 trim6 bmr
XLOAD ibias ibias 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 m=1

* TRIM bits from the VDD node, stepped with alter
ETRIM0 trim0 0 vdd 0 0
ETRIM1 trim1 0 vdd 0 0
ETRIM2 trim2 0 vdd 0 0
ETRIM3 trim3 0 vdd 0 0
ETRIM4 trim4 0 vdd 0 0
ETRIM5 trim5 0 vdd 0 0
ETRIM6 trim6 0 vdd 0 0
VTGT vtgt 0 {vtarget}

* Solver guides
* The kit's res_xhigh_po body turns to a negative resistance far outside the supply, where a free
* Newton step can overflow it, so nodedamping caps each step. A damped direct step that has not
* converged in 40 iterations rarely does, and source stepping then finds the point in about half
* the time that gmin stepping takes (docs/bmr.md, solving the operating point).
.option nodedamping itl1=40 gminsteps=0
.nodeset v(xdut.vg)=0.75 v(xdut.nc)=0.85 v(xdut.d1)=0.25 v(xdut.d2)=0.25

.control
set num_threads=1
set trim_bits = 7
set trim_vdd = 1.8
set bmr_nets = ( vdd vref ibias xdut.vg xdut.pg xdut.pc xdut.nc xdut.d1 xdut.d2 )
set bmr_vss_nets = ( xdut.x )
set bmr_equal_nets = ( vref xdut.vg )
.endc
