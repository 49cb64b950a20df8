* rx_dut.inc: the receiver with its reference source and TEST load
.include $ROOT/bench/link.spice
.include $ROOT/ip/core.spice
.include $ROOT/ip/alnor.spice
.include $ROOT/ip/ctrl_io.spice
Xdut ac vdc1 vdc2 0 vref tm1 tm0 test vdc1q vdc2q alnor
Vquiet1 vdc1 vdc1q 0
Vquiet2 vdc2 vdc2q 0
Vref0 vr0 0 {vref}
Rvref vr0 vref 1k
Rtest test 0 100k
* gear at reltol 1e-3 with 0.1 mV, 1 pA and 0.1 pC floors, a 0.5 ns step
* limit, 100 Newton iterations a time point and a 10 Gohm leak on every node
* (doc/notes.md 6).
.options method=gear reltol=1e-3 vntol=1e-4 abstol=1e-12 chgtol=1e-13 itl4=100 rshunt=1e10
