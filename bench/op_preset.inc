* op_preset.inc: the regulated operating point of each case
* Bench only.  build/ctrl/ctrl_bench.vvp wraps the gate netlist and steps it
* to the code given by +hold before handing over its inputs, so a
* steady-state deck starts regulated without a reset.  Codes and VDC1 are the
* settled values of receiver runs at each corner, input level and load pair;
* the corner is told by its cap_cmim spread.

* start-up detector released
.ic v(xdut.xsu.low1)=0 v(xdut.xsu.low2)=0

.if (cap_carea > 1.6e-15 && vdd < 2.1 && il1 > 1e-3 && il2 > 1e-3)
.model ctrl_cosim d_cosim (simulation="ivlng" sim_args=["$ROOT/build/ctrl/ctrl_bench.vvp" "+hold=9"] delay=0.2n)
.ic v(vdc1)=2.78 v(vdc2)=1.21
.elseif (cap_carea > 1.6e-15 && vdd < 2.1 && il1 < 1e-3 && il2 > 1e-3)
.model ctrl_cosim d_cosim (simulation="ivlng" sim_args=["$ROOT/build/ctrl/ctrl_bench.vvp" "+hold=15"] delay=0.2n)
.ic v(vdc1)=2.95 v(vdc2)=1.21
.elseif (cap_carea > 1.6e-15 && vdd < 2.1 && il1 > 1e-3 && il2 < 1e-3)
.model ctrl_cosim d_cosim (simulation="ivlng" sim_args=["$ROOT/build/ctrl/ctrl_bench.vvp" "+hold=13"] delay=0.2n)
.ic v(vdc1)=2.80 v(vdc2)=1.21
.elseif (cap_carea > 1.6e-15 && vdd < 2.1 && il1 < 1e-3 && il2 < 1e-3)
.model ctrl_cosim d_cosim (simulation="ivlng" sim_args=["$ROOT/build/ctrl/ctrl_bench.vvp" "+hold=18"] delay=0.2n)
.ic v(vdc1)=2.90 v(vdc2)=1.21
.elseif (cap_carea > 1.6e-15 && vdd >= 2.1 && vdd < 2.3 && il1 > 1e-3 && il2 > 1e-3)
.model ctrl_cosim d_cosim (simulation="ivlng" sim_args=["$ROOT/build/ctrl/ctrl_bench.vvp" "+hold=11"] delay=0.2n)
.ic v(vdc1)=2.86 v(vdc2)=1.21
.elseif (cap_carea > 1.6e-15 && vdd >= 2.1 && vdd < 2.3 && il1 < 1e-3 && il2 > 1e-3)
.model ctrl_cosim d_cosim (simulation="ivlng" sim_args=["$ROOT/build/ctrl/ctrl_bench.vvp" "+hold=17"] delay=0.2n)
.ic v(vdc1)=2.98 v(vdc2)=1.21
.elseif (cap_carea > 1.6e-15 && vdd >= 2.1 && vdd < 2.3 && il1 > 1e-3 && il2 < 1e-3)
.model ctrl_cosim d_cosim (simulation="ivlng" sim_args=["$ROOT/build/ctrl/ctrl_bench.vvp" "+hold=15"] delay=0.2n)
.ic v(vdc1)=2.90 v(vdc2)=1.21
.elseif (cap_carea > 1.6e-15 && vdd >= 2.1 && vdd < 2.3 && il1 < 1e-3 && il2 < 1e-3)
.model ctrl_cosim d_cosim (simulation="ivlng" sim_args=["$ROOT/build/ctrl/ctrl_bench.vvp" "+hold=19"] delay=0.2n)
.ic v(vdc1)=2.95 v(vdc2)=1.21
.elseif (cap_carea > 1.6e-15 && vdd >= 2.3 && il1 > 1e-3 && il2 > 1e-3)
.model ctrl_cosim d_cosim (simulation="ivlng" sim_args=["$ROOT/build/ctrl/ctrl_bench.vvp" "+hold=13"] delay=0.2n)
.ic v(vdc1)=2.94 v(vdc2)=1.21
.elseif (cap_carea > 1.6e-15 && vdd >= 2.3 && il1 < 1e-3 && il2 > 1e-3)
.model ctrl_cosim d_cosim (simulation="ivlng" sim_args=["$ROOT/build/ctrl/ctrl_bench.vvp" "+hold=18"] delay=0.2n)
.ic v(vdc1)=3.00 v(vdc2)=1.21
.elseif (cap_carea > 1.6e-15 && vdd >= 2.3 && il1 > 1e-3 && il2 < 1e-3)
.model ctrl_cosim d_cosim (simulation="ivlng" sim_args=["$ROOT/build/ctrl/ctrl_bench.vvp" "+hold=18"] delay=0.2n)
.ic v(vdc1)=2.98 v(vdc2)=1.21
.elseif (cap_carea > 1.6e-15 && vdd >= 2.3 && il1 < 1e-3 && il2 < 1e-3)
.model ctrl_cosim d_cosim (simulation="ivlng" sim_args=["$ROOT/build/ctrl/ctrl_bench.vvp" "+hold=20"] delay=0.2n)
.ic v(vdc1)=3.00 v(vdc2)=1.21
.elseif (cap_carea < 1.4e-15 && vdd < 2.1 && il1 > 1e-3 && il2 > 1e-3)
.model ctrl_cosim d_cosim (simulation="ivlng" sim_args=["$ROOT/build/ctrl/ctrl_bench.vvp" "+hold=18"] delay=0.2n)
.ic v(vdc1)=2.80 v(vdc2)=1.21
.elseif (cap_carea < 1.4e-15 && vdd < 2.1 && il1 < 1e-3 && il2 > 1e-3)
.model ctrl_cosim d_cosim (simulation="ivlng" sim_args=["$ROOT/build/ctrl/ctrl_bench.vvp" "+hold=25"] delay=0.2n)
.ic v(vdc1)=3.22 v(vdc2)=1.21
.elseif (cap_carea < 1.4e-15 && vdd < 2.1 && il1 > 1e-3 && il2 < 1e-3)
.model ctrl_cosim d_cosim (simulation="ivlng" sim_args=["$ROOT/build/ctrl/ctrl_bench.vvp" "+hold=26"] delay=0.2n)
.ic v(vdc1)=2.93 v(vdc2)=1.21
.elseif (cap_carea < 1.4e-15 && vdd < 2.1 && il1 < 1e-3 && il2 < 1e-3)
.model ctrl_cosim d_cosim (simulation="ivlng" sim_args=["$ROOT/build/ctrl/ctrl_bench.vvp" "+hold=29"] delay=0.2n)
.ic v(vdc1)=3.20 v(vdc2)=1.21
.elseif (cap_carea < 1.4e-15 && vdd >= 2.1 && vdd < 2.3 && il1 > 1e-3 && il2 > 1e-3)
.model ctrl_cosim d_cosim (simulation="ivlng" sim_args=["$ROOT/build/ctrl/ctrl_bench.vvp" "+hold=21"] delay=0.2n)
.ic v(vdc1)=2.88 v(vdc2)=1.21
.elseif (cap_carea < 1.4e-15 && vdd >= 2.1 && vdd < 2.3 && il1 < 1e-3 && il2 > 1e-3)
.model ctrl_cosim d_cosim (simulation="ivlng" sim_args=["$ROOT/build/ctrl/ctrl_bench.vvp" "+hold=26"] delay=0.2n)
.ic v(vdc1)=3.22 v(vdc2)=1.21
.elseif (cap_carea < 1.4e-15 && vdd >= 2.1 && vdd < 2.3 && il1 > 1e-3 && il2 < 1e-3)
.model ctrl_cosim d_cosim (simulation="ivlng" sim_args=["$ROOT/build/ctrl/ctrl_bench.vvp" "+hold=27"] delay=0.2n)
.ic v(vdc1)=3.02 v(vdc2)=1.21
.elseif (cap_carea < 1.4e-15 && vdd >= 2.1 && vdd < 2.3 && il1 < 1e-3 && il2 < 1e-3)
.model ctrl_cosim d_cosim (simulation="ivlng" sim_args=["$ROOT/build/ctrl/ctrl_bench.vvp" "+hold=28"] delay=0.2n)
.ic v(vdc1)=3.20 v(vdc2)=1.21
.elseif (cap_carea < 1.4e-15 && vdd >= 2.3 && il1 > 1e-3 && il2 > 1e-3)
.model ctrl_cosim d_cosim (simulation="ivlng" sim_args=["$ROOT/build/ctrl/ctrl_bench.vvp" "+hold=23"] delay=0.2n)
.ic v(vdc1)=2.96 v(vdc2)=1.21
.elseif (cap_carea < 1.4e-15 && vdd >= 2.3 && il1 < 1e-3 && il2 > 1e-3)
.model ctrl_cosim d_cosim (simulation="ivlng" sim_args=["$ROOT/build/ctrl/ctrl_bench.vvp" "+hold=27"] delay=0.2n)
.ic v(vdc1)=3.21 v(vdc2)=1.21
.elseif (cap_carea < 1.4e-15 && vdd >= 2.3 && il1 > 1e-3 && il2 < 1e-3)
.model ctrl_cosim d_cosim (simulation="ivlng" sim_args=["$ROOT/build/ctrl/ctrl_bench.vvp" "+hold=28"] delay=0.2n)
.ic v(vdc1)=3.10 v(vdc2)=1.21
.elseif (cap_carea < 1.4e-15 && vdd >= 2.3 && il1 < 1e-3 && il2 < 1e-3)
.model ctrl_cosim d_cosim (simulation="ivlng" sim_args=["$ROOT/build/ctrl/ctrl_bench.vvp" "+hold=28"] delay=0.2n)
.ic v(vdc1)=3.20 v(vdc2)=1.21
.elseif (cap_carea >= 1.4e-15 && vdd < 2.1 && il1 > 1e-3 && il2 > 1e-3)
.model ctrl_cosim d_cosim (simulation="ivlng" sim_args=["$ROOT/build/ctrl/ctrl_bench.vvp" "+hold=16"] delay=0.2n)
.ic v(vdc1)=2.90 v(vdc2)=1.21
.elseif (cap_carea >= 1.4e-15 && vdd < 2.1 && il1 < 1e-3 && il2 > 1e-3)
.model ctrl_cosim d_cosim (simulation="ivlng" sim_args=["$ROOT/build/ctrl/ctrl_bench.vvp" "+hold=25"] delay=0.2n)
.ic v(vdc1)=3.11 v(vdc2)=1.21
.elseif (cap_carea >= 1.4e-15 && vdd < 2.1 && il1 > 1e-3 && il2 < 1e-3)
.model ctrl_cosim d_cosim (simulation="ivlng" sim_args=["$ROOT/build/ctrl/ctrl_bench.vvp" "+hold=20"] delay=0.2n)
.ic v(vdc1)=2.99 v(vdc2)=1.21
.elseif (cap_carea >= 1.4e-15 && vdd < 2.1 && il1 < 1e-3 && il2 < 1e-3)
.model ctrl_cosim d_cosim (simulation="ivlng" sim_args=["$ROOT/build/ctrl/ctrl_bench.vvp" "+hold=28"] delay=0.2n)
.ic v(vdc1)=3.12 v(vdc2)=1.21
.elseif (cap_carea >= 1.4e-15 && vdd >= 2.1 && vdd < 2.3 && il1 > 1e-3 && il2 > 1e-3)
.model ctrl_cosim d_cosim (simulation="ivlng" sim_args=["$ROOT/build/ctrl/ctrl_bench.vvp" "+hold=18"] delay=0.2n)
.ic v(vdc1)=2.98 v(vdc2)=1.21
.elseif (cap_carea >= 1.4e-15 && vdd >= 2.1 && vdd < 2.3 && il1 < 1e-3 && il2 > 1e-3)
.model ctrl_cosim d_cosim (simulation="ivlng" sim_args=["$ROOT/build/ctrl/ctrl_bench.vvp" "+hold=26"] delay=0.2n)
.ic v(vdc1)=3.15 v(vdc2)=1.21
.elseif (cap_carea >= 1.4e-15 && vdd >= 2.1 && vdd < 2.3 && il1 > 1e-3 && il2 < 1e-3)
.model ctrl_cosim d_cosim (simulation="ivlng" sim_args=["$ROOT/build/ctrl/ctrl_bench.vvp" "+hold=22"] delay=0.2n)
.ic v(vdc1)=3.04 v(vdc2)=1.21
.elseif (cap_carea >= 1.4e-15 && vdd >= 2.1 && vdd < 2.3 && il1 < 1e-3 && il2 < 1e-3)
.model ctrl_cosim d_cosim (simulation="ivlng" sim_args=["$ROOT/build/ctrl/ctrl_bench.vvp" "+hold=28"] delay=0.2n)
.ic v(vdc1)=3.15 v(vdc2)=1.21
.elseif (cap_carea >= 1.4e-15 && vdd >= 2.3 && il1 > 1e-3 && il2 > 1e-3)
.model ctrl_cosim d_cosim (simulation="ivlng" sim_args=["$ROOT/build/ctrl/ctrl_bench.vvp" "+hold=20"] delay=0.2n)
.ic v(vdc1)=3.05 v(vdc2)=1.21
.elseif (cap_carea >= 1.4e-15 && vdd >= 2.3 && il1 < 1e-3 && il2 > 1e-3)
.model ctrl_cosim d_cosim (simulation="ivlng" sim_args=["$ROOT/build/ctrl/ctrl_bench.vvp" "+hold=27"] delay=0.2n)
.ic v(vdc1)=3.23 v(vdc2)=1.21
.elseif (cap_carea >= 1.4e-15 && vdd >= 2.3 && il1 > 1e-3 && il2 < 1e-3)
.model ctrl_cosim d_cosim (simulation="ivlng" sim_args=["$ROOT/build/ctrl/ctrl_bench.vvp" "+hold=24"] delay=0.2n)
.ic v(vdc1)=3.09 v(vdc2)=1.21
.elseif (cap_carea >= 1.4e-15 && vdd >= 2.3 && il1 < 1e-3 && il2 < 1e-3)
.model ctrl_cosim d_cosim (simulation="ivlng" sim_args=["$ROOT/build/ctrl/ctrl_bench.vvp" "+hold=28"] delay=0.2n)
.ic v(vdc1)=3.20 v(vdc2)=1.21
.endif
