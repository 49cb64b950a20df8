* div2.spice - ALNOR compensated feedback divider for VDC2 (to regcmp 2).
* Ports: vdc2 vfb gnd
* Eight rhigh units in series, all 1 um wide, laid out as one matched array:
*   bottom leg (vfb-gnd): 4 units of 37.5 um; top leg (vdc2-vfb): 4 units of 35 um
*   nominal ratio r2 = 150 / 290 = 15/29 = 0.517241
*   total about 0.41 Mohm: 2.9 uA at VDC2 = 1.2 V
* Compensation (cmim across each leg in inverse ratio): with the regcmp
* input (about 40 fF) on vfb, C_bot = 0.94 + 0.05 pF and
* C_top = 0.99 pF * 150/140 = 1.06 pF.
*
* Design thresholds at the rail (from r2 and regcmp's hysteresis ratio
* k = 1/133, VREF = 0.6 V; regcmp 2's output-high level is VDC2 itself):
*   rising  (rail up, out goes high): VREF*(1-k)/(r2-k) = 1.1683 V
*   falling (rail down, out goes low): VREF*(1-k)/r2    = 1.1513 V
*   centre 1.1598 V, hysteresis +-0.73 % of the rail.
.subckt div2 vdc2 vfb gnd
* top leg, 4 units
XRT1 vdc2 t1 gnd rhigh w=1u l=35u
XRT2 t1 t2 gnd rhigh w=1u l=35u
XRT3 t2 t3 gnd rhigh w=1u l=35u
XRT4 t3 vfb gnd rhigh w=1u l=35u
* bottom leg, 4 units
XRB1 vfb b1 gnd rhigh w=1u l=37.5u
XRB2 b1 b2 gnd rhigh w=1u l=37.5u
XRB3 b2 b3 gnd rhigh w=1u l=37.5u
XRB4 b3 gnd gnd rhigh w=1u l=37.5u
* compensation: top 26.6 x 26.6 um (1.06 pF), bottom 25 x 25 um (0.94 pF)
XCT vdc2 vfb cap_cmim w=26.6u l=26.6u
XCB vfb gnd cap_cmim w=25u l=25u
.ends div2
