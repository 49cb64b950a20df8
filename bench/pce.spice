ALNOR pce - power conversion efficiency at full load
.param il1=2.0e-3 il2=2.5e-3
.include $ROOT/bench/rx_common.inc
.control
save v(xdut.xcore.xsp.clamp_source) v(xdut.xovp.tank_source) v(xdut.xovp.shunt_drain)
+ i(vquiet1) i(vquiet2)
.endc
.include $ROOT/bench/rx_run.inc
.control
let iclamp = (v(xdut.xcore.xsp.clamp_source) - v(vdc2))/0.01
let ishunt = (v(xdut.xovp.tank_source) - v(vdc2))/0.01
let iclamp2 = (v(vdc2) - v(xdut.xovp.shunt_drain))/0.01
let iquiet1 = i(vquiet1)
let iquiet2 = i(vquiet2)
wrdata rx.dat vdc1 vdc2 ac icoil il1 il2 rstn fpn isn isp vmax hold4 hold3 hold2 hold1 hold0
+ plate4 plate3 plate2 plate1 plate0 iclamp ishunt iclamp2 iquiet1 iquiet2
.endc
.end
