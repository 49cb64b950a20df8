ALNOR pce - power conversion efficiency at full load
* PCE = DC output power over real power into the rectifier at the coil node,
* over 13 whole carrier periods in regulated steady state (specification,
* 'Bench environment'); full load, VIN = {vdd}.  The core is the schematic
* until its drawn and extracted netlist replaces it.
.param il1=2.0e-3 il2=2.5e-3
.include $ROOT/bench/rx_common.inc
.ic v(vdc1)=3.0 v(vdc2)=1.2
.include $ROOT/bench/rx_run.inc
.end
