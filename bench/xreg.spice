ALNOR xreg - each rail's mean across the other rail's load step
* xreg_step 1: VDC2's load 0.5 -> 2.5 mA at 2.5 us (VDC1 at 0.5 mA), then
* VDC1's 0.5 -> 2 mA at 7.5 us; xreg_step 2: the same steps falling from
* (2, 2.5) mA.  Each step switches a second load whose conductance ramps in
* 10 ns.  il1 and il2 are the starting loads, for the hold code's preset.
.param il1={xreg_step == 1 ? 0.5e-3 : 2.0e-3}
.param il2={xreg_step == 1 ? 0.5e-3 : 2.5e-3}
.param s0={xreg_step == 1 ? 0 : 1}
.include $ROOT/bench/rx_dut.inc
* trtol 7 as in bench/rx_common.inc
.control
set xtrtol=7
.endc
.include $ROOT/bench/op_preset.inc
.include $ROOT/bench/op_nodeset.inc
Xlink acl vdc2 link vin={vdd} cref={alnor_cref} ph={alnor_ph} i0={alnor_i0*vdd}
Vic acl ac 0
Rtm1 tm1 0 10k
Rtm0 tm0 0 10k

* base loads 0.5 mA, stepped loads 2.0 mA on VDC2 and 1.5 mA on VDC1
RL1 vdc1 0 6k
RL2 vdc2 0 2.4k
Vs2 s2 0 pwl(0 {s0} 2.5u {s0} 2.51u {1-s0})
Vs1 s1 0 pwl(0 {s0} 7.5u {s0} 7.51u {1-s0})
BL2 vdc2 0 I = v(vdc2)*v(s2)/600
BL1 vdc1 0 I = v(vdc1)*v(s1)/2000

.control
set num_threads=1
save v(vdc1) v(vdc2) v(ac) v(xdut.rstn) v(xdut.xcore.xsn.sns)
+ v(xdut.hold4) v(xdut.hold3) v(xdut.hold2) v(xdut.hold1) v(xdut.hold0)
+ v(xdut.vmax) v(xdut.xcore.xsp.sp_drain) v(xdut.xcore.xan.p4) v(xdut.xcore.xan.p3)
+ v(xdut.xcore.xan.p2) v(xdut.xcore.xan.p1) v(xdut.xcore.xan.p0)
set stopat = 1.252e-05
tran 0.1n $stopat 0 0.5n
.endc
.include $ROOT/bench/rx_save.inc
.control
wrdata rx.dat vdc1 vdc2 ac rstn isn isp vmax hold4 hold3 hold2 hold1 hold0
+ plate4 plate3 plate2 plate1 plate0
.endc
.end
