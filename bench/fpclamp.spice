ALNOR fpclamp - VDC2's peak in forced passive at the strongest input
* TM = 01 (forced passive: both switches as diodes, the tank shunt held off)
* at VIN = {vdd} (the row sets 2.4 V) with 0.5 mA loads, so the clamps of ovp
* carry the surplus.  Run with mismatch samples: the VDC2 clamp's offset and
* ratio error must stay inside 1.32 V.  rxmeas.py prints vdc2_max_v and
* vdc1_max_v from 1 us to the end (2.5 us).
.param il1=0.5e-3 il2=0.5e-3
.include $ROOT/bench/rx_dut.inc
.include $ROOT/bench/ctrl_reset.inc
Xlink acl vdc2 link vin={vdd} cref={alnor_cref}
Vic acl ac 0
Rtm1 tm1 0 10k
Vt0 tm0s 0 1.2
Rtm0 tm0s tm0 1k
Vil1 vdc1 nl1 0
RL1 nl1 0 {3.0/il1}
Vil2 vdc2 nl2 0
RL2 nl2 0 {1.2/il2}
.ic v(vdc1)=3.0 v(vdc2)=1.2
.control
set num_threads=1
save v(vdc1) v(vdc2) v(ac) v(xdut.rstn) v(xdut.xcore.xsn.sns)
+ v(xdut.hold4) v(xdut.hold3) v(xdut.hold2) v(xdut.hold1) v(xdut.hold0)
+ v(xdut.vmax) v(xdut.xcore.xsp.sp_drain) v(xdut.xcore.xan.p4) v(xdut.xcore.xan.p3)
+ v(xdut.xcore.xan.p2) v(xdut.xcore.xan.p1) v(xdut.xcore.xan.p0)
set stopat = 2.5e-06
tran 0.1n $stopat 0 0.5n
.endc
.include $ROOT/bench/rx_save.inc
.control
wrdata rx.dat vdc1 vdc2 ac rstn isn isp vmax hold4 hold3 hold2 hold1 hold0
+ plate4 plate3 plate2 plate1 plate0
.endc
.end
