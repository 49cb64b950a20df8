* op_preset.inc: the regulated operating point of each case
* Bench only.  build/ctrl/ctrl_bench.vvp wraps the gate netlist and steps it
* to the code given by +hold before handing over its inputs, so a
* steady-state deck starts regulated without a reset.  Codes and VDC1 from
* receiver runs at tt for each input level and load pair.
.if (vdd < 2.1 && il1 > 1e-3 && il2 > 1e-3)
.model ctrl_cosim d_cosim (simulation="ivlng" sim_args=["$ROOT/build/ctrl/ctrl_bench.vvp" "+hold=17"] delay=0.2n)
.ic v(vdc1)=2.93 v(vdc2)=1.21
.elseif (vdd < 2.1 && il1 < 1e-3 && il2 > 1e-3)
.model ctrl_cosim d_cosim (simulation="ivlng" sim_args=["$ROOT/build/ctrl/ctrl_bench.vvp" "+hold=23"] delay=0.2n)
.ic v(vdc1)=3.07 v(vdc2)=1.21
.elseif (vdd < 2.1 && il1 > 1e-3 && il2 < 1e-3)
.model ctrl_cosim d_cosim (simulation="ivlng" sim_args=["$ROOT/build/ctrl/ctrl_bench.vvp" "+hold=21"] delay=0.2n)
.ic v(vdc1)=2.96 v(vdc2)=1.21
.elseif (vdd < 2.1 && il1 < 1e-3 && il2 < 1e-3)
.model ctrl_cosim d_cosim (simulation="ivlng" sim_args=["$ROOT/build/ctrl/ctrl_bench.vvp" "+hold=25"] delay=0.2n)
.ic v(vdc1)=3.07 v(vdc2)=1.21
.elseif (vdd < 2.3 && il1 > 1e-3 && il2 > 1e-3)
.model ctrl_cosim d_cosim (simulation="ivlng" sim_args=["$ROOT/build/ctrl/ctrl_bench.vvp" "+hold=18"] delay=0.2n)
.ic v(vdc1)=2.97 v(vdc2)=1.21
.elseif (vdd < 2.3 && il1 < 1e-3 && il2 > 1e-3)
.model ctrl_cosim d_cosim (simulation="ivlng" sim_args=["$ROOT/build/ctrl/ctrl_bench.vvp" "+hold=23"] delay=0.2n)
.ic v(vdc1)=3.08 v(vdc2)=1.21
.elseif (vdd < 2.3 && il1 > 1e-3 && il2 < 1e-3)
.model ctrl_cosim d_cosim (simulation="ivlng" sim_args=["$ROOT/build/ctrl/ctrl_bench.vvp" "+hold=21"] delay=0.2n)
.ic v(vdc1)=3.0 v(vdc2)=1.21
.elseif (vdd < 2.3 && il1 < 1e-3 && il2 < 1e-3)
.model ctrl_cosim d_cosim (simulation="ivlng" sim_args=["$ROOT/build/ctrl/ctrl_bench.vvp" "+hold=26"] delay=0.2n)
.ic v(vdc1)=3.08 v(vdc2)=1.21
.elseif (vdd >= 2.3 && il1 > 1e-3 && il2 > 1e-3)
.model ctrl_cosim d_cosim (simulation="ivlng" sim_args=["$ROOT/build/ctrl/ctrl_bench.vvp" "+hold=20"] delay=0.2n)
.ic v(vdc1)=3.0 v(vdc2)=1.21
.elseif (vdd >= 2.3 && il1 < 1e-3 && il2 > 1e-3)
.model ctrl_cosim d_cosim (simulation="ivlng" sim_args=["$ROOT/build/ctrl/ctrl_bench.vvp" "+hold=24"] delay=0.2n)
.ic v(vdc1)=3.08 v(vdc2)=1.21
.elseif (vdd >= 2.3 && il1 > 1e-3 && il2 < 1e-3)
.model ctrl_cosim d_cosim (simulation="ivlng" sim_args=["$ROOT/build/ctrl/ctrl_bench.vvp" "+hold=23"] delay=0.2n)
.ic v(vdc1)=3.03 v(vdc2)=1.21
.elseif (vdd >= 2.3 && il1 < 1e-3 && il2 < 1e-3)
.model ctrl_cosim d_cosim (simulation="ivlng" sim_args=["$ROOT/build/ctrl/ctrl_bench.vvp" "+hold=27"] delay=0.2n)
.ic v(vdc1)=3.08 v(vdc2)=1.21
.endif
