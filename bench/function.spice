ALNOR function - whole receiver at full load, regulating from its targets
* The whole receiver (every analog block as transistors, the controller as its
* gate netlist in d_cosim) fed by the coil at VIN = {vdd}; full load: 2 mA
* from VDC1 (1.5 kohm), 2.5 mA from VDC2 (480 ohm).  Starts from the rail
* targets (.ic), settles 1.3 us; bench/rxmeas.py prints the rail means and
* errors (rail_err_pct: the worse rail), PCE, the coil node's peak and the
* tank's fundamental, input power, min VDC2 while the logic runs.
.param il1=2.0e-3 il2=2.5e-3
.include $ROOT/bench/rx_common.inc
.ic v(vdc1)=3.0 v(vdc2)=1.2
.include $ROOT/bench/rx_run.inc
.end
