* div1.spice - ALNOR compensated feedback divider for VDC1 (to regcmp 1).
* Ports: vdc1 vfb gnd
* Ten rhigh units in series, all 1 um wide, laid out as one matched array:
*   bottom leg (vfb-gnd): 2 units of 68.5 um; top leg (vdc1-vfb): 8 units of 70 um
*   nominal ratio r1 = 2*68.5 / (2*68.5 + 8*70) = 137/697 = 0.196557
*   (centre 3.05 V: VDC1 is sampled at the bottom of its sawtooth, a quarter
*   period before SP conducts, so the threshold sits above the 3.0 V mean
*   target; the idealised study, model/study, puts the mean 0.1-0.17 V under
*   the sampled threshold at full load)
*   total about 1.0 Mohm: 3.0 uA at VDC1 = 3.0 V
* Compensation (cmim across each leg in inverse ratio, C_top*R_top =
* C_bot*R_bot) so that vfb follows the rail at 13.56 MHz and above: with the
* regcmp input (about 40 fF) on vfb, C_bot = 1.95 + 0.05 pF and
* C_top = 2.0 pF * 137/560 = 0.49 pF. rhigh's tempco and corner cancel in r1.
*
* Design thresholds at the rail (from r1 and regcmp's hysteresis ratio
* k = 1/133, VREF = 0.6 V, VDC2 = 1.2 V as the output-high level):
*   rising  (rail up, regcmp out goes high): (VREF + k*(VDC2-VREF))/r1 = 3.0755 V
*   falling (rail down, out goes low)      :  VREF*(1-k)/r1            = 3.0296 V
*   centre 3.0525 V, hysteresis +-0.75 % of the rail.
.subckt div1 vdc1 vfb gnd
* top leg, 8 units
XRT1 vdc1 t1 gnd rhigh w=1u l=70u
XRT2 t1 t2 gnd rhigh w=1u l=70u
XRT3 t2 t3 gnd rhigh w=1u l=70u
XRT4 t3 t4 gnd rhigh w=1u l=70u
XRT5 t4 t5 gnd rhigh w=1u l=70u
XRT6 t5 t6 gnd rhigh w=1u l=70u
XRT7 t6 t7 gnd rhigh w=1u l=70u
XRT8 t7 vfb gnd rhigh w=1u l=70u
* bottom leg, 2 units
XRB1 vfb b1 gnd rhigh w=1u l=68.5u
XRB2 b1 gnd gnd rhigh w=1u l=68.5u
* compensation: top 18 x 18 um (0.49 pF), bottom 36 x 36 um (1.95 pF)
XCT vdc1 vfb cap_cmim w=18u l=18u
XCB vfb gnd cap_cmim w=36u l=36u
.ends div1
