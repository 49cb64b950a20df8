* rx_dut.inc - the receiver as every whole-receiver deck instantiates it:
* ip/alnor.spice with the core and the controller's interface, VREF at 0.6 V
* behind 1 kohm, and a 100 kohm load on the TEST pin.  The deck adds the coil
* (or DC rail supplies), the TM pins and the loads.
.include $ROOT/bench/link.spice
.include $ROOT/ip/core.spice
.include $ROOT/ip/alnor.spice
.include $ROOT/ip/ctrl_io.spice
Xdut ac vdc1 vdc2 0 vref tm1 tm0 test vdc1 vdc2 alnor
Vref0 vr0 0 {vref}
Rvref vr0 vref 1k
Rtest test 0 100k
.options method=gear reltol=1e-4
