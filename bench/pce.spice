ALNOR pce - power conversion efficiency at full load
.param il1=2.0e-3 il2=2.5e-3
.include $ROOT/bench/rx_common.inc
.include $ROOT/bench/rx_run.inc
.end
