* rx_dut.inc: the receiver with its reference source and TEST load
.include $ROOT/bench/link.spice
.include $ROOT/ip/core.spice
.include $ROOT/ip/alnor.spice
.include $ROOT/ip/ctrl_io.spice
Xdut ac vdc1 vdc2 0 vref tm1 tm0 test vdc1 vdc2 alnor
Vref0 vr0 0 {vref}
Rvref vr0 vref 1k
Rtest test 0 100k
* gear at reltol 1e-3 with a 0.5 ns step limit: a 0.2 us receiver run ended
* within 1 mV of reltol 1e-4 with a 0.25 ns limit; rshunt lets a slow_cold
* mismatch sample find its operating point
.options method=gear reltol=1e-3 rshunt=1e12
