ALNOR rails - rail means at the input level and loads of the row's cases
.include $ROOT/bench/rx_common.inc
.include $ROOT/bench/rx_run.inc
.end
