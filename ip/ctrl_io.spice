* ctrl_io - the phase controller in the transient: the synthesised gate netlist
* of rtl/ctrl.sv (build/ctrl/ctrl.vvp, Icarus) in ngspice's d_cosim, with its
* analog interface.
*
*   clk vfb1 vfb2 rstn tm1 tm0  analog inputs, 0..VDC2 levels
*   en_p en_n s_ovp fp_req test outputs, each from a transistor-level kit
*                               buffer sg13g2_buf_4 powered from vdc2 / gnd,
*                               so the analog sees levels that track VDC2
*   vdc2 gnd                    the controller's supply
*
* Path: input -> adc_bridge (one threshold, 0.6 V above gnd) -> d_cosim
* (Icarus running the gate netlist with the kit's stdcell Verilog models)
* -> dac_bridge (0 / 1.2 V, 80 ps edges, the stdcell's own output edge)
* -> sg13g2_buf_4 (kit SPICE, transistors) -> output pin.
* No ideal element reaches an analog block: the dac_bridges only drive the
* buffers' gates.
*
* Timing: the Verilog cell models have zero delay. The controller's own delay
* is lumped in d_cosim's output delay, delay=0.2n on the model card: the
* estimate of clock-to-Q of sg13g2_dfrbpq_1 (0.16 to 0.22 ns, typical Liberty
* 1.20 V 25 C, light load) plus one gate. Input bridges add 10 ps, the
* dac_bridges 80 ps edges; the buffer's delay is simulated. d_cosim's default
* delay is 1 ns: always set it on the card. The bridges have fixed
* thresholds and levels and cannot see VDC2 (design review R14): an
* under-powered controller shows only through the buffers, whose output
* level and speed follow vdc2.
*
* The d_cosim model card is NOT in this file: the including deck defines it,
* with the .vvp's path from the project root:
*
*   .model ctrl_cosim d_cosim (simulation="ivlng"
*   + sim_args=["$ROOT/build/ctrl/ctrl.vvp"] delay=0.2n)
*
* The sign-off tool runs a deck in its own folder; it inlines .include files,
* substitutes $ROOT in them as well as in the deck, checks that the sim_args
* file exists and copies it into the run folder (seen with signoff sim on a
* scratch configuration). A hand run only rewrites the deck's own text
* (sed "s|\$ROOT|$PWD|g"), so the card stays in the deck, where both work.
*
* Reset at the start: Icarus's inputs start at 0 and the bridges' values
* arrive at t = 0 without a reset edge, so the gate netlist is reset only if
* rstn is low at some time after t = 0. A deck that starts with rstn high
* leaves the flops unknown: all five outputs sit at d_cosim's initial 0
* (en_p = en_n = 0, fp_req = 0) until the first CLK edges (about one carrier
* period), and the controller then runs normally without the passive start
* (seen in a 1 us probe run).
*
* The .vvp is built by rtl/build.sh. The Verilog top is ctrl, whose ports are
* scalar and bound by position here: inputs in the order
* clk vfb1 vfb2 rstn tm1 tm0, outputs en_p en_n s_ovp fp_req test
* (rtl/build.sh checks the netlist's port order; bench/blk_ctrl.spice proves
* the mapping with known answers). Icarus's engine is process-wide: one ctrl_io
* instance a run.
*
* Needs the kit's stdcell SPICE (sg13g2_buf_4) and the lv MOS models in the
* including deck.

.subckt ctrl_io clk vfb1 vfb2 rstn tm1 tm0 en_p en_n s_ovp fp_req test vdc2 gnd

* inputs: analog to digital at one threshold, 0.6 V above gnd (VDC2/2 at
* 1.2 V, where a CMOS input switches). NOT a 0.4 V / 0.8 V band: between two
* thresholds adc_bridge outputs x, and an x on CLK drives the kit's UDP flops
* wrong (with small time steps the reset synchroniser passed in one edge and
* the falling-edge flop took the rising edge). A single threshold has no x.
aadc_in [%vd(clk gnd) %vd(vfb1 gnd) %vd(vfb2 gnd) %vd(rstn gnd) %vd(tm1 gnd) %vd(tm0 gnd)]
+ [d_clk d_vfb1 d_vfb2 d_rstn d_tm1 d_tm0] ctrl_io_adc
.model ctrl_io_adc adc_bridge (in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p)

* the logic: synthesised gate netlist in Icarus
acosim [d_clk d_vfb1 d_vfb2 d_rstn d_tm1 d_tm0]
+ [d_en_p d_en_n d_s_ovp d_fp_req d_test] ctrl_cosim

* outputs: digital to analog, stdcell-like edges, into the buffers' gates
adac_out [d_en_p d_en_n d_s_ovp d_fp_req d_test]
+ [b_en_p b_en_n b_s_ovp b_fp_req b_test] ctrl_io_dac
.model ctrl_io_dac dac_bridge (out_low=0 out_high=1.2 out_undef=0.6
+ input_load=1e-15 t_rise=80p t_fall=80p)

* transistor-level output buffers on VDC2 (kit SPICE: X A VDD VSS)
xbuf_en_p   en_p   b_en_p   vdc2 gnd sg13g2_buf_4
xbuf_en_n   en_n   b_en_n   vdc2 gnd sg13g2_buf_4
xbuf_s_ovp  s_ovp  b_s_ovp  vdc2 gnd sg13g2_buf_4
xbuf_fp_req fp_req b_fp_req vdc2 gnd sg13g2_buf_4
xbuf_test   test   b_test   vdc2 gnd sg13g2_buf_4

.ends ctrl_io
