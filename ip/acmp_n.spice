* acmp_n: SN's active-diode comparator and hold
.subckt acmp_n ac gnd vmin vdc1 vdc2 hold4 hold3 hold2 hold1 hold0 ib out_n
* vmin and vdc2 are unused, kept for the common port order

* bias
XMb ib ib gnd gnd sg13_hv_nmos w=2u l=2u
XMm pg ib gnd gnd sg13_hv_nmos w=4u l=2u
XMpd pg pg vdc1 vdc1 sg13_hv_pmos w=4u l=2u
XMps va pg vdc1 vdc1 sg13_hv_pmos w=4u l=2u

* reference branch
XRon va t gnd rhigh w=0.5u l=7u                            ; turn-on offset
XMN2 t t gnd gnd sg13_hv_nmos w=4u l=0.45u
XCa va gnd cap_cmim w=8u l=8u
XCt t gnd cap_cmim w=8u l=8u

* turn-on comparator
XMN1a an va ac gnd sg13_hv_nmos w=4u l=0.45u
XMPa an pg vdc1 vdc1 sg13_hv_pmos w=4u l=2u

* reversal comparator
XMN1b bn t ac gnd sg13_hv_nmos w=2u l=0.45u
XMPb bn pg vdc1 vdc1 sg13_hv_pmos w=6u l=2u                ; trips below ground: early decision

* comparator outputs
XMap a an vdc1 vdc1 sg13_hv_pmos w=2u l=0.45u              ; trips high: fast turn-on
XMan a an gnd gnd sg13_hv_nmos w=0.5u l=0.45u
XMabp ab a vdc1 vdc1 sg13_hv_pmos w=0.5u l=0.45u
XMabn ab a gnd gnd sg13_hv_nmos w=0.5u l=0.45u
XMbp b bn vdc1 vdc1 sg13_hv_pmos w=0.5u l=0.45u            ; trips low: early decision
XMbn b bn gnd gnd sg13_hv_nmos w=2u l=0.45u

* arm latch
* Set once AC has been below ground, cleared when AC is above the turn-on
* threshold again, so the early turn-on never fights the turn-off decision.
* A weak forward current may never take AC below the reversal trip: the
* latch is then set about 3 ns after turn-on, so the hold still starts.
XMl1p l1 ab vdc1 vdc1 sg13_hv_pmos w=1u l=0.45u
XMl2p arm armb l1 vdc1 sg13_hv_pmos w=1u l=0.45u
XMl1n arm ab gnd gnd sg13_hv_nmos w=0.5u l=0.45u
XMl2n arm armb gnd gnd sg13_hv_nmos w=0.5u l=0.45u
XMl3p l2 b vdc1 vdc1 sg13_hv_pmos w=1.5u l=0.45u
XMl5p l3 ad l2 vdc1 sg13_hv_pmos w=1.5u l=0.45u
XMl4p armb arm l3 vdc1 sg13_hv_pmos w=1.5u l=0.45u
XMl3n armb b gnd gnd sg13_hv_nmos w=0.5u l=0.45u
XMl5n armb ad gnd gnd sg13_hv_nmos w=0.5u l=0.45u
XMl4n armb arm gnd gnd sg13_hv_nmos w=0.5u l=0.45u

* arming delay
XMtp adb a vdc1 vdc1 sg13_hv_pmos w=1u l=0.45u
XMtn adb a gnd gnd sg13_hv_nmos w=0.5u l=10u
XCad adb gnd cap_cmim w=5u l=5u
XMdp2 ad adb vdc1 vdc1 sg13_hv_pmos w=0.5u l=0.45u
XMdn2 ad adb gnd gnd sg13_hv_nmos w=0.5u l=0.45u

* request: low while SN should conduct
XMq1p reqb a vdc1 vdc1 sg13_hv_pmos w=2u l=0.45u
XMq2p q1 armb vdc1 vdc1 sg13_hv_pmos w=2u l=0.45u
XMq3p reqb b q1 vdc1 sg13_hv_pmos w=2u l=0.45u
XMq1n reqb a q2 gnd sg13_hv_nmos w=3u l=0.45u
XMq2n q2 armb gnd gnd sg13_hv_nmos w=3u l=0.45u
XMq3n q2 b gnd gnd sg13_hv_nmos w=3u l=0.45u

* hold ramp
* The long NMOS discharges the ramp at about 19 uA with its gate at VDC1;
* process and temperature cancel in its current at the slow_cold and
* fast_hot corners, which a bias-mirrored sink would not do.
XMrp ramp reqb vdc1 vdc1 sg13_hv_pmos w=2u l=0.45u
XMrn ramp reqb gnd gnd sg13_hv_nmos w=0.5u l=10u

* binary ramp capacitors, areas trimmed for equal steps
* Each hold bit grounds the bottom plate of its capacitor; an unselected
* plate floats and follows the ramp, so the bits need no level shifting.
* While SN is off (out_n low) every plate is reset to ground, so none is
* left to leakage. The reset ends one inverter after the request, while the
* ramp is still low, so an unselected plate stays above ground through the
* hold.
XC0 ramp p0 cap_cmim w=1.42u l=1.42u
XC1 ramp p1 cap_cmim w=2.0u l=2.0u
XC2 ramp p2 cap_cmim w=2.86u l=2.86u
XC3 ramp p3 cap_cmim w=4.06u l=4.06u
XC4 ramp p4 cap_cmim w=5.78u l=5.78u
XS0 p0 hold0 gnd gnd sg13_hv_nmos w=0.5u l=0.45u
XS1 p1 hold1 gnd gnd sg13_hv_nmos w=0.5u l=0.45u
XS2 p2 hold2 gnd gnd sg13_hv_nmos w=0.5u l=0.45u
XS3 p3 hold3 gnd gnd sg13_hv_nmos w=1u l=0.45u
XS4 p4 hold4 gnd gnd sg13_hv_nmos w=1u l=0.45u
XR0 p0 rst gnd gnd sg13_hv_nmos w=0.5u l=0.45u              ; plate resets
XR1 p1 rst gnd gnd sg13_hv_nmos w=0.5u l=0.45u
XR2 p2 rst gnd gnd sg13_hv_nmos w=0.5u l=0.45u
XR3 p3 rst gnd gnd sg13_hv_nmos w=0.5u l=0.45u
XR4 p4 rst gnd gnd sg13_hv_nmos w=0.5u l=0.45u

* ramp detector
XMdp done ramp vdc1 vdc1 sg13_hv_pmos w=0.5u l=0.45u
XMdn done ramp gnd gnd sg13_hv_nmos w=0.5u l=0.45u

* output: on at once with the request, off after the ramp
XMop out_n reqb vdc1 vdc1 sg13_hv_pmos w=8u l=0.45u
XMop2 out_n done vdc1 vdc1 sg13_hv_pmos w=2u l=0.45u
XMon out_n reqb o1 gnd sg13_hv_nmos w=4u l=0.45u
XMon2 o1 done gnd gnd sg13_hv_nmos w=4u l=0.45u

* plate reset while SN is off
XMxp rst out_n vdc1 vdc1 sg13_hv_pmos w=0.5u l=0.45u
XMxn rst out_n gnd gnd sg13_hv_nmos w=0.5u l=0.45u
.ends acmp_n
