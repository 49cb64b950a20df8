* rx_run.inc: steady state from the regulated operating point, 0.5 us to
* settle and 10 periods to measure
.include $ROOT/bench/op_preset.inc
.include $ROOT/bench/op_nodeset.inc
.control
set num_threads=1
save v(vdc1) v(vdc2) v(ac) i(vic) i(vil1) i(vil2) v(xdut.rstn) v(xdut.fp_n) v(xdut.xcore.xsn.sns)
+ v(xdut.hold4) v(xdut.hold3) v(xdut.hold2) v(xdut.hold1) v(xdut.hold0)
+ v(xdut.vmax) v(xdut.xcore.xsp.sp_drain) v(xdut.xcore.xan.p4) v(xdut.xcore.xan.p3)
+ v(xdut.xcore.xan.p2) v(xdut.xcore.xan.p1) v(xdut.xcore.xan.p0)
set stopat = 1.238e-06
tran 0.1n $stopat 0 0.5n
.endc
.include $ROOT/bench/rx_save.inc
.control
let icoil = i(vic)
let il1 = i(vil1)
let il2 = i(vil2)
let fpn = v(xdut.fp_n)
.endc
