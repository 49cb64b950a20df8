* rx_dut.inc - the receiver as every whole-receiver deck instantiates it:
* ip/alnor.spice with the core and the controller's interface, VREF at 0.6 V
* behind 1 kohm, and a 100 kohm load on the TEST pin.  The deck adds the coil
* (or DC rail supplies), the TM pins and the loads.
.include $ROOT/bench/link.spice
.include $ROOT/ip/core.spice
.include $ROOT/ip/alnor.spice
.include $ROOT/ip/ctrl_io.spice
* the controller's output buffers are the kit's sg13g2 cells (transistors)
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
* the controller's gate netlist, built by `make build` (rtl/build.sh); the
* delay is its clock-to-output estimate (ip/ctrl_io.spice)
.model ctrl_cosim d_cosim (simulation="ivlng" sim_args=["$ROOT/build/ctrl/ctrl.vvp"] delay=0.2n)
Xdut ac vdc1 vdc2 0 vref tm1 tm0 test vdc1 vdc2 alnor
Vref0 vr0 0 {vref}
Rvref vr0 vref 1k
Rtest test 0 100k
* the controller starts in reset, as after a real power-up (its flops hold
* no state at t = 0): the start-up detector then releases it
.ic v(xdut.rstn)=0
* gear with reltol 1e-3 and a 0.5 ns step limit: the end state of a 0.2 us
* receiver run agreed with reltol 1e-4 and a 0.25 ns limit within 1 mV, in
* 60 % of the time (hand runs at tt).  rshunt (1 Tohm from every node to
* ground, 1 pA at 1 V): a mismatch sample at slow_cold found no operating
* point without it (thresholds, sample 6)
.options method=gear reltol=1e-3 rshunt=1e12
