* div2: VDC2's compensated divider for regcmp 2
* Ports: vdc2 vfb gnd
* Eight equal rhigh units (1 um x 36 um, one matched array), four a leg:
*   r2 = 1/2, about 0.41 Mohm, 2.9 uA at VDC2 = 1.2 V
* Compensation: cmim across each leg in inverse ratio; with about 0.05 pF of
* comparator input on vfb, top 1.02 pF (26 x 26 um), bottom 0.97 pF
* (25.4 x 25.4 um).
*
* Design thresholds at the rail (regcmp's k = 1/133, VREF = 0.6 V; regcmp 2's
* output-high level is VDC2 itself):
*   rising:  VREF*(1-k)/(r2-k) = 1.2092 V
*   falling: VREF*(1-k)/r2     = 1.1910 V
*   centre 1.2001 V, hysteresis +-0.76 % of the rail.
.subckt div2 vdc2 vfb gnd
* top leg, 4 units
XRT1 vdc2 t1 gnd rhigh w=1u l=36u
XRT2 t1 t2 gnd rhigh w=1u l=36u
XRT3 t2 t3 gnd rhigh w=1u l=36u
XRT4 t3 vfb gnd rhigh w=1u l=36u
* bottom leg, 4 units
XRB1 vfb b1 gnd rhigh w=1u l=36u
XRB2 b1 b2 gnd rhigh w=1u l=36u
XRB3 b2 b3 gnd rhigh w=1u l=36u
XRB4 b3 gnd gnd rhigh w=1u l=36u
* compensation
XCT vdc2 vfb cap_cmim w=26u l=26u
XCB vfb gnd cap_cmim w=25.4u l=25.4u
.ends div2
