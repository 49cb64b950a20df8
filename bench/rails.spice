ALNOR rails - rail means over the input range and loads
* VIN = {vdd} and the loads {il1} (VDC1) and {il2} (VDC2) come from the
* sign-off row's 'at' (2.0 / 2.4 V; 0.5 mA / full on each rail); load
* resistors are sized for the current at the rail's target.  Prints
* vdc1_err_pct, vdc2_err_pct and min VDC2 while the logic runs.
.include $ROOT/bench/rx_common.inc
.ic v(vdc1)=3.0 v(vdc2)=1.2
.include $ROOT/bench/rx_run.inc
.end
