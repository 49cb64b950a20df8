ALNOR stress - device voltage and VDC2's peak through every mode
* VIN = {vdd} (the row sets 2.4 V, the strongest input).  One deck walks:
*   0 - 2.5 us   TM = 00, full load; both loads step to 0.5 mA at 1.2 us
*   2.5 - 5 us   TM = 01, forced passive, 0.5 mA loads
*   5 - 7 us     TM = 10, freewheel
*   7 - 9 us     TM = 11, freewheel
* rxmeas.py prints vdev_max_v, an upper bound of the voltage across any
* device (the highest of AC, VDC1, VMAX less the lowest of AC, GND, VMIN:
* every node of the receiver lies between them), vdc2_max_v, and the
* controller resets while TM = 01 (fp_resets, which must be 0).
.include $ROOT/bench/rx_dut.inc
Xlink acl vdc2 link vin={vdd} crx={alnor_crx}
Vic acl ac 0
Vt1 tm1s 0 pwl(0 0 5u 0 5.01u 1.2)
Rtm1 tm1s tm1 1k
Vt0 tm0s 0 pwl(0 0 2.5u 0 2.51u 1.2 5u 1.2 5.01u 0 7u 0 7.01u 1.2)
Rtm0 tm0s tm0 1k
RL1 vdc1 0 6k
RL2 vdc2 0 2.4k
Vs s 0 pwl(0 1 1.2u 1 1.21u 0)
BL1 vdc1 0 I = v(vdc1)*v(s)/2000
BL2 vdc2 0 I = v(vdc2)*v(s)/600
.ic v(vdc1)=3.0 v(vdc2)=1.2
.control
set num_threads=1
save v(vdc1) v(vdc2) v(ac) v(xdut.vmax) v(xdut.vmin) v(xdut.rstn) v(xdut.fp_n)
tran 0.1n 9u 0 0.5n
let vdc1 = v(vdc1)
let vdc2 = v(vdc2)
let ac = v(ac)
let vmax = v(xdut.vmax)
let vmin = v(xdut.vmin)
let rstn = v(xdut.rstn)
let fpn = v(xdut.fp_n)
set wr_singlescale
set wr_vecnames
wrdata rx.dat vdc1 vdc2 ac vmax vmin rstn fpn
.endc
.end
