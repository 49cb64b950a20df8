ALNOR thresholds - freewheel-mode regulation thresholds read at the TEST pin
* As a tester reads them: the rails on DC supplies (1 ohm each), the coil
* present and undriven, the whole receiver (start-up detector, carrier
* recovery and controller included, with no carrier edge at all).
*   TM = 10:  VDC2 at 1.2 V, VDC1 ramps 2.90 -> 3.20 -> 2.90 V (1..5 us)
*   TM = 11:  VDC1 at 3.0 V, VDC2 ramps 1.10 -> 1.30 -> 1.10 V (6..10 us)
* These ramps read up to 0.33 % away from ramps ten times slower at tt
* (VDC1 5 and 10 mV high, VDC2 about 1.7 mV out each way). A load on TEST
* moves the readings further, and TEST carries 100 kohm alone here.
* rxmeas.py reads the rail voltage where TEST rises and falls in each
* segment and prints the worst error against the design values.
.include $ROOT/bench/rx_dut.inc
.include $ROOT/bench/ctrl_reset.inc
Xlink ac vdc2 link vin=0 cref={alnor_cref}
Vt1 tm1s 0 pwl(0 0 0.1u 0 0.11u 1.2)
Rtm1 tm1s tm1 1k
Vt0 tm0s 0 pwl(0 0 5.4u 0 5.41u 1.2)
Rtm0 tm0s tm0 1k
Vs1 s1 0 pwl(0 2.90 1u 2.90 3u 3.20 5u 2.90 5.3u 3.0)
R1 s1 vdc1 1
Vs2 s2 0 pwl(0 1.2 5.5u 1.2 5.7u 1.10 6u 1.10 8u 1.30 10u 1.10)
R2 s2 vdc2 1
.ic v(vdc1)=2.90 v(vdc2)=1.2
.control
set num_threads=1
save v(vdc1) v(vdc2) v(test)
tran 2n 10u 0 10n
let vdc1 = v(vdc1)
let vdc2 = v(vdc2)
let test = v(test)
set wr_singlescale
set wr_vecnames
wrdata rx.dat vdc1 vdc2 test
.endc
.end
