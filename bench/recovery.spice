ALNOR recovery - from VDC1 at 1.8 V and VDC2 at 0.9 V to both rails regulated
* Full load, VIN = {vdd}.  The rails start below the start-up detector's
* release levels, so the receiver doubles passively, releases, and
* regulates; rxmeas.py prints t_reg_us, the time until each rail's
* one-period mean stays within 5% of target (and fails when a rail is still
* out at the end of the run).
.param il1=2.0e-3 il2=2.5e-3
.include $ROOT/bench/rx_common.inc
.ic v(vdc1)=1.8 v(vdc2)=0.9
.control
set num_threads=1
save v(vdc1) v(vdc2) v(xdut.rstn)
tran 0.1n 7u 0 0.5n
let vdc1 = v(vdc1)
let vdc2 = v(vdc2)
let rstn = v(xdut.rstn)
set wr_singlescale
set wr_vecnames
wrdata rx.dat vdc1 vdc2 rstn
.endc
.end
