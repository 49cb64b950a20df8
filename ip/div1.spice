* div1: VDC1's compensated divider and the VDC2-referred node it is compared with
* Ports: vdc1 vdc2 vref vfb vrefx gnd
*   vfb    a*VDC1, to regcmp 1's vfb pin
*   vrefx  a*VDC2 + c*VREF, to regcmp 1's vref pin, with a = 0.19656, c = 0.6069
* Regcmp 1 thus decides on VDC1 - VDC2 = (c/a)*VREF = 1.853 V: a positive lobe
* skipped while SN's hold raises VDC2 does not lower VDC1's threshold.
*
* vfb: ten rhigh units (1 um wide, one matched array with the vrefx legs)
*   top 8 x 70 um, bottom 2 x 68.5 um: a = 137/697 = 0.19656, about 1.0 Mohm
* vrefx: three legs of the same units
*   VDC2 to vrefx 3 x 70 um, vrefx to gnd 3 x 70 um, VREF to vrefx 1 x 68 um:
*   a2 = 68/346 = 0.19653 (= a within 0.02 %), c = 210/346 = 0.60694,
*   Thevenin 41.3 um of rhigh (58.5 kohm). At VDC2 = 2*VREF the node sits at
*   VREF, so VREF carries only the hysteresis current (under 0.1 uA at
*   VDC2 = 1.2 V, 0.25 uA at 1.32 V); VDC2 gives 2.0 uA, VDC1 3.0 uA.
* Compensation: cmim across each leg in inverse ratio, so both nodes follow
* their rails at 13.56 MHz. With about 0.05 pF of comparator input on each
* node: vfb top 0.49 pF, bottom 1.95 + 0.05 pF; vrefx from VDC2 0.49 pF, to
* gnd 1.95 + 0.05 pF, none on VREF (VREF stays quiet, and the node's ratio
* to VDC2 is set by the two capacitors alone).
*
* Hysteresis: regcmp's RA (10 um) and RF (4 x feedback_length) sit behind the
* node's Thevenin resistance, so k = (41.3 + 10)/(41.3 + 10 + 4*L) in um of
* rhigh. Regcmp 1 takes feedback_length=1692u, which gives k = 1/133 as in
* regcmp 2 (51.3 um against 6768 um).
* Design thresholds (VDC2 is also the comparator's output-high level):
*   falling: VDC1 = (1-k)*(a2*VDC2 + c*VREF)/a
*   rising:  VDC1 = falling + k*VDC2/a
*   at VDC2 = 1.2 V, VREF = 0.6 V: rising 3.0755 V, falling 3.0296 V
*   (VDC1 - VDC2 = 1.8755 / 1.8296 V, centre 1.8526 V)
*   A change of VDC2 moves the centre by 1.2 % of itself (the hysteresis
*   term), 1.2 mV for 0.1 V.
.subckt div1 vdc1 vdc2 vref vfb vrefx gnd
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

* VDC2 leg, 3 units
XRV1 vdc2 v1 gnd rhigh w=1u l=70u
XRV2 v1 v2 gnd rhigh w=1u l=70u
XRV3 v2 vrefx gnd rhigh w=1u l=70u
* ground leg, 3 units
XRG1 vrefx g1 gnd rhigh w=1u l=70u
XRG2 g1 g2 gnd rhigh w=1u l=70u
XRG3 g2 gnd gnd rhigh w=1u l=70u
* VREF leg, 1 unit
XRR vref vrefx gnd rhigh w=1u l=68u
* compensation, as the vfb divider's
XCV vdc2 vrefx cap_cmim w=18u l=18u
XCG vrefx gnd cap_cmim w=36u l=36u
.ends div1
