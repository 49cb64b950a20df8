ALNOR iq - controller quiescent current from both rails
* The receiver with its rails on DC supplies (3.0 V and 1.2 V) through 0 V
* sources, no loads, the coil present but undriven (no carrier, so no gate
* drive), TM = 00.  The current summed from both supplies is the current that
* every block draws to ground at rest: bias, comparators, dividers, detector,
* clamps and the logic's buffers (the logic's own current is not simulated:
* d_cosim).  rxmeas.py averages it over the last microsecond of 3 us.
.include $ROOT/bench/rx_dut.inc
.include $ROOT/bench/ctrl_reset.inc
Xlink ac vdc2 link vin=0 cref={alnor_cref}
Rtm1 tm1 0 10k
Rtm0 tm0 0 10k
Vs1 s1 0 3.0
Vq1 s1 vdc1 0
Vs2 s2 0 1.2
Vq2 s2 vdc2 0
.control
set num_threads=1
save i(vq1) i(vq2)
tran 1n 3u 0 5n
let iq1 = i(vq1)
let iq2 = i(vq2)
set wr_singlescale
set wr_vecnames
wrdata rx.dat iq1 iq2
.endc
.end
