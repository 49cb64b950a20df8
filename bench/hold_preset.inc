* hold_preset.inc: the controller running at a preset hold code, per case
* Bench only.  build/ctrl/ctrl_bench.vvp wraps the gate netlist and steps it
* to the code given by +hold before handing over its inputs, so a
* steady-state deck starts at the regulated operating point without a reset.
* Codes from receiver runs at tt for each input level and load pair.
.if (vdd < 2.1 && il1 > 1e-3 && il2 > 1e-3)
.model ctrl_cosim d_cosim (simulation="ivlng" sim_args=["$ROOT/build/ctrl/ctrl_bench.vvp" "+hold=15"] delay=0.2n)
.elseif (vdd < 2.1 && il1 < 1e-3 && il2 > 1e-3)
.model ctrl_cosim d_cosim (simulation="ivlng" sim_args=["$ROOT/build/ctrl/ctrl_bench.vvp" "+hold=20"] delay=0.2n)
.elseif (vdd < 2.1 && il1 > 1e-3 && il2 < 1e-3)
.model ctrl_cosim d_cosim (simulation="ivlng" sim_args=["$ROOT/build/ctrl/ctrl_bench.vvp" "+hold=19"] delay=0.2n)
.elseif (vdd < 2.1)
.model ctrl_cosim d_cosim (simulation="ivlng" sim_args=["$ROOT/build/ctrl/ctrl_bench.vvp" "+hold=23"] delay=0.2n)
.elseif (vdd < 2.3 && il1 > 1e-3 && il2 > 1e-3)
.model ctrl_cosim d_cosim (simulation="ivlng" sim_args=["$ROOT/build/ctrl/ctrl_bench.vvp" "+hold=17"] delay=0.2n)
.elseif (vdd < 2.3 && il1 < 1e-3 && il2 > 1e-3)
.model ctrl_cosim d_cosim (simulation="ivlng" sim_args=["$ROOT/build/ctrl/ctrl_bench.vvp" "+hold=21"] delay=0.2n)
.elseif (vdd < 2.3 && il1 > 1e-3 && il2 < 1e-3)
.model ctrl_cosim d_cosim (simulation="ivlng" sim_args=["$ROOT/build/ctrl/ctrl_bench.vvp" "+hold=20"] delay=0.2n)
.elseif (vdd < 2.3)
.model ctrl_cosim d_cosim (simulation="ivlng" sim_args=["$ROOT/build/ctrl/ctrl_bench.vvp" "+hold=25"] delay=0.2n)
.elseif (il1 > 1e-3 && il2 > 1e-3)
.model ctrl_cosim d_cosim (simulation="ivlng" sim_args=["$ROOT/build/ctrl/ctrl_bench.vvp" "+hold=18"] delay=0.2n)
.elseif (il1 < 1e-3 && il2 > 1e-3)
.model ctrl_cosim d_cosim (simulation="ivlng" sim_args=["$ROOT/build/ctrl/ctrl_bench.vvp" "+hold=23"] delay=0.2n)
.elseif (il1 > 1e-3 && il2 < 1e-3)
.model ctrl_cosim d_cosim (simulation="ivlng" sim_args=["$ROOT/build/ctrl/ctrl_bench.vvp" "+hold=21"] delay=0.2n)
.else
.model ctrl_cosim d_cosim (simulation="ivlng" sim_args=["$ROOT/build/ctrl/ctrl_bench.vvp" "+hold=24"] delay=0.2n)
.endif
