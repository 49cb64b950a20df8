ALNOR xreg - cross-regulation: one rail's load steps, the other rail's mean
* VIN = {vdd}.  Four load steps, each with 2 us before it and 3 to 5 us
* after it (the window after one step is the window before the next):
*   3 us  VDC2's load 0.5 -> 2.5 mA   (VDC1 at 2 mA)      judges VDC1's mean
*   8 us  VDC1's load 2 -> 0.5 mA     (VDC2 at 2.5 mA)    judges VDC2's mean
*  13 us  VDC2's load 2.5 -> 0.5 mA   (VDC1 at 0.5 mA)    judges VDC1's mean
*  18 us  VDC1's load 0.5 -> 2 mA     (VDC2 at 0.5 mA)    judges VDC2's mean
* (bench/rxmeas.py holds the same schedule).  Each step is a second load
* whose conductance ramps in 10 ns.
.include $ROOT/bench/rx_dut.inc
Xlink acl vdc2 link vin={vdd} crx={alnor_crx}
Vic acl ac 0
Rtm1 tm1 0 10k
Rtm0 tm0 0 10k
* base loads: 0.5 mA at each rail's target
RL1 vdc1 0 6k
RL2 vdc2 0 2.4k
* stepped loads: +1.5 mA on VDC1 (2 kohm at 3.0 V), +2.0 mA on VDC2 (600 ohm)
Vs1 s1 0 pwl(0 1 8u 1 8.01u 0 18u 0 18.01u 1)
Vs2 s2 0 pwl(0 0 3u 0 3.01u 1 13u 1 13.01u 0)
BL1 vdc1 0 I = v(vdc1)*v(s1)/2000
BL2 vdc2 0 I = v(vdc2)*v(s2)/600
.ic v(vdc1)=3.0 v(vdc2)=1.2
.control
set num_threads=1
save v(vdc1) v(vdc2)
tran 0.1n 23.05u 0 0.5n
let vdc1 = v(vdc1)
let vdc2 = v(vdc2)
set wr_singlescale
set wr_vecnames
wrdata rx.dat vdc1 vdc2
.endc
.end
