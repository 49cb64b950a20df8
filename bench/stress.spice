ALNOR stress - device voltage and VDC2's peak through every mode, from power-up reset
* 0 - 2.0 us TM 00, full load, both loads step to 0.5 mA at 1.0 us;
* 2.0 - 3.5 us TM 01 (forced passive); 3.5 - 5.0 us TM 00 again with the
* frozen code; 5.0 - 5.8 us TM 10 and 5.8 - 6.6 us TM 11 (freewheel).
.include $ROOT/bench/rx_dut.inc
* trtol 7 as in bench/rx_common.inc
.control
set xtrtol=7
.endc
.include $ROOT/bench/ctrl_reset.inc
Xlink acl vdc2 link vin={vdd} cref={alnor_cref} ph={alnor_ph} i0={alnor_i0*vdd}
Vic acl ac 0
Vt1 tm1s 0 pwl(0 0 5u 0 5.01u 1.2)
Rtm1 tm1s tm1 1k
Vt0 tm0s 0 pwl(0 0 2u 0 2.01u 1.2 3.5u 1.2 3.51u 0 5.8u 0 5.81u 1.2)
Rtm0 tm0s tm0 1k

* loads 0.5 mA, plus 1.5 and 2.0 mA until 1.0 us
RL1 vdc1 0 6k
RL2 vdc2 0 2.4k
Vs s 0 pwl(0 1 1.0u 1 1.01u 0)
BL1 vdc1 0 I = v(vdc1)*v(s)/2000
BL2 vdc2 0 I = v(vdc2)*v(s)/600

.ic v(vdc1)=3.0 v(vdc2)=1.2
.control
set num_threads=1
save v(vdc1) v(vdc2) v(ac) v(xdut.vmin) v(xdut.rstn) v(xdut.xcore.xsn.sns)
+ v(xdut.hold4) v(xdut.hold3) v(xdut.hold2) v(xdut.hold1) v(xdut.hold0)
+ v(xdut.vmax) v(xdut.xcore.xsp.sp_drain) v(xdut.xcore.xan.p4) v(xdut.xcore.xan.p3)
+ v(xdut.xcore.xan.p2) v(xdut.xcore.xan.p1) v(xdut.xcore.xan.p0)
set stopat = 6.6e-06
tran 0.1n $stopat 0 0.5n
.endc
.include $ROOT/bench/rx_save.inc
.control
let vmin = v(xdut.vmin)
wrdata rx.dat vdc1 vdc2 ac vmin rstn isn isp vmax hold4 hold3 hold2 hold1 hold0
+ plate4 plate3 plate2 plate1 plate0
.endc
.end
