ALNOR function - whole receiver at full load from its regulated operating point
.param il1=2.0e-3 il2=2.5e-3
.include $ROOT/bench/rx_common.inc
.include $ROOT/bench/rx_run.inc
.control
wrdata rx.dat vdc1 vdc2 ac icoil il1 il2 rstn fpn isn isp vmax hold4 hold3 hold2 hold1 hold0
+ plate4 plate3 plate2 plate1 plate0
.endc
.end
