* ctrl_io: the phase controller's gate netlist in d_cosim, with kit buffers on VDC2

* The d_cosim card stays in the including deck, so that $ROOT is substituted
* in hand runs as well as by the sign-off tool:
*   .model ctrl_cosim d_cosim (simulation="ivlng"
*   + sim_args=["$ROOT/build/ctrl/ctrl.vvp"] delay=0.2n)
* A steady-state deck starts the code at N with the bench-only image instead:
*   sim_args=["$ROOT/build/ctrl/ctrl_bench.vvp" "+hold=N"]
* delay=0.2n is the clock-to-output estimate of sg13g2_dfrbpq_1 plus one gate
* (typical Liberty); the cells' Verilog models have no delay, and d_cosim's
* default of 1 ns is far too slow. Icarus is process-wide: one instance a run.
* A deck that starts with rstn high never resets the plain image, whose
* flops then stay unknown until the first CLK edges.

.subckt ctrl_io clk vfb1 vfb2 rstn tm1 tm0 en_p hold4 hold3 hold2 hold1 hold0
+ s_ovp fp_req test vdc2 gnd

* inputs at one threshold
* A 0.4/0.8 V band would output x between its thresholds, and an x on CLK
* drives the kit's UDP flops wrong, so the bridge has a single threshold.
aadc_in [%vd(clk gnd) %vd(vfb1 gnd) %vd(vfb2 gnd) %vd(rstn gnd) %vd(tm1 gnd) %vd(tm0 gnd)]
+ [d_clk d_vfb1 d_vfb2 d_rstn d_tm1 d_tm0] ctrl_io_adc
.model ctrl_io_adc adc_bridge (in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p)

* gate netlist, ports by position
acosim [d_clk d_vfb1 d_vfb2 d_rstn d_tm1 d_tm0]
+ [d_en_p d_hold4 d_hold3 d_hold2 d_hold1 d_hold0 d_s_ovp d_fp_req d_test] ctrl_cosim

* buffer gates, stdcell edges
adac_out [d_en_p d_hold4 d_hold3 d_hold2 d_hold1 d_hold0 d_s_ovp d_fp_req d_test]
+ [b_en_p b_hold4 b_hold3 b_hold2 b_hold1 b_hold0 b_s_ovp b_fp_req b_test] ctrl_io_dac
.model ctrl_io_dac dac_bridge (out_low=0 out_high=1.2 out_undef=0.6
+ input_load=1e-15 t_rise=80p t_fall=80p)

* output buffers on VDC2 (X A VDD VSS)
xbuf_en_p   en_p   b_en_p   vdc2 gnd sg13g2_buf_4
xbuf_s_ovp  s_ovp  b_s_ovp  vdc2 gnd sg13g2_buf_4
xbuf_fp_req fp_req b_fp_req vdc2 gnd sg13g2_buf_4
xbuf_hold4  hold4  b_hold4  vdc2 gnd sg13g2_buf_1
xbuf_hold3  hold3  b_hold3  vdc2 gnd sg13g2_buf_1
xbuf_hold2  hold2  b_hold2  vdc2 gnd sg13g2_buf_1
xbuf_hold1  hold1  b_hold1  vdc2 gnd sg13g2_buf_1
xbuf_hold0  hold0  b_hold0  vdc2 gnd sg13g2_buf_1
xbuf_test   test   b_test   vdc2 gnd sg13g2_buf_1

.ends ctrl_io
