ALNOR recovery - from VDC1 at 1.8 V and VDC2 at 0.9 V to both rails regulated, full load
.param il1=2.0e-3 il2=2.5e-3
.include $ROOT/bench/rx_common.inc
.include $ROOT/bench/ctrl_reset.inc
.ic v(vdc1)=1.8 v(vdc2)=0.9
.control
set num_threads=1
save v(vdc1) v(vdc2) v(ac) v(xdut.rstn) v(xdut.xcore.xsn.sns)
+ v(xdut.hold4) v(xdut.hold3) v(xdut.hold2) v(xdut.hold1) v(xdut.hold0)
+ v(xdut.vmax) v(xdut.xcore.xsp.sp_drain) v(xdut.xcore.xan.p4) v(xdut.xcore.xan.p3)
+ v(xdut.xcore.xan.p2) v(xdut.xcore.xan.p1) v(xdut.xcore.xan.p0)
set stopat = 6.6e-06
tran 0.1n $stopat 0 0.5n
.endc
.include $ROOT/bench/rx_save.inc
.control
wrdata rx.dat vdc1 vdc2 ac rstn isn isp vmax hold4 hold3 hold2 hold1 hold0
+ plate4 plate3 plate2 plate1 plate0
.endc
.end
