* acmp_n: SN's active-diode comparator and hold
.subckt acmp_n ac gnd vmin vdc1 vdc2 hold4 hold3 hold2 hold1 hold0 ib out_n
* vmin is unused, kept for the common port order; vdc2 supplies the hold
* bits' inverters (their level shifters sit on VDC1).
* Every node is driven in every state: the logic has no latch, each series
* stack's inner node has a clamp to the opposite rail (gated like the device
* between it and its rail), and every hold plate is switched either to
* ground or to the ramp.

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
XMbp b bn vdc1 vdc1 sg13_hv_pmos w=0.5u l=0.45u            ; trips low: early decision
XMbn b bn gnd gnd sg13_hv_nmos w=2u l=0.45u

* arming delay
* ad rises about 3 ns after a (the long NMOS discharging XCad) and falls at
* once with it. Until ad is high the request cannot end, so the early
* turn-on never fights the turn-off decision; a weak forward current that
* never takes AC below the reversal trip then ends the request at ad, so
* the hold still starts. This takes the place of a set/reset latch (set by
* b or ad, cleared by a): the two differ only for a conduction shorter than
* the delay, and the latch's feedback loop and stack nodes are gone.
XMtp adb a vdc1 vdc1 sg13_hv_pmos w=1u l=0.45u
XMtn adb a gnd gnd sg13_hv_nmos w=0.5u l=10u
XCad adb gnd cap_cmim w=5u l=5u
XMdp2 ad adb vdc1 vdc1 sg13_hv_pmos w=0.5u l=0.45u
XMdn2 ad adb gnd gnd sg13_hv_nmos w=0.5u l=0.45u
XMdp3 adn ad vdc1 vdc1 sg13_hv_pmos w=0.5u l=0.45u
XMdn3 adn ad gnd gnd sg13_hv_nmos w=0.5u l=0.45u

* request: low while SN should conduct, reqb = NAND(a, z)
* z is b once ad is high and VDC1 before: a transmission gate from b and a
* PMOS to VDC1, so that the turn-off decision passes one gate after b.
* q2 is pulled to VDC1 while z is low (reqb is then high).
XMzp z ad vdc1 vdc1 sg13_hv_pmos w=1u l=0.45u
XMzt z ad b gnd sg13_hv_nmos w=1u l=0.45u
XMzu z adn b vdc1 sg13_hv_pmos w=1u l=0.45u
XMq1p reqb a vdc1 vdc1 sg13_hv_pmos w=2u l=0.45u
XMq3p reqb z vdc1 vdc1 sg13_hv_pmos w=2u l=0.45u
XMq1n reqb a q2 gnd sg13_hv_nmos w=3u l=0.45u
XMq3n q2 z gnd gnd sg13_hv_nmos w=3u l=0.45u
XMq2c q2 z vdc1 vdc1 sg13_hv_pmos w=0.5u l=0.45u

* hold ramp
* The long NMOS discharges the ramp with its gate at VDC1; process and
* temperature cancel in its current at the slow_cold and fast_hot corners,
* which a bias-mirrored sink would not do. Its gate stays at VDC1 and a
* short NMOS switches it onto the ramp, so that the long channel's charge
* does not kick the ramp at the turn-off decision; rs sits at ground
* through the long NMOS while the switch is off.
XMrp ramp reqb vdc1 vdc1 sg13_hv_pmos w=2u l=0.45u
XMrs ramp reqb rs gnd sg13_hv_nmos w=0.6u l=0.45u
XMrn rs vdc1 gnd gnd sg13_hv_nmos w=0.6u l=10u

* hold bits to VDC1 level
* A cross-coupled pair on VDC1 pulled down on one side by the bit and on the
* other by its complement (an inverter on VDC2); it draws current only
* while it flips, and every node is driven by one side or the other. sK is
* the bit at VDC1 level, xK its complement. A bit changes only at CLK's
* falling edge, near the request, while the ramp is held at ground or
* charged to VDC1: only the code at the turn-off decision sets the hold.
XLi0 hb0 hold0 vdc2 vdc2 sg13_hv_pmos w=1u l=0.45u
XLj0 hb0 hold0 gnd gnd sg13_hv_nmos w=0.5u l=0.45u
XLa0 x0 hold0 gnd gnd sg13_hv_nmos w=2u l=0.45u
XLb0 s0 hb0 gnd gnd sg13_hv_nmos w=2u l=0.45u
XLc0 x0 s0 vdc1 vdc1 sg13_hv_pmos w=0.3u l=1.5u
XLd0 s0 x0 vdc1 vdc1 sg13_hv_pmos w=0.3u l=1.5u
XLi1 hb1 hold1 vdc2 vdc2 sg13_hv_pmos w=1u l=0.45u
XLj1 hb1 hold1 gnd gnd sg13_hv_nmos w=0.5u l=0.45u
XLa1 x1 hold1 gnd gnd sg13_hv_nmos w=2u l=0.45u
XLb1 s1 hb1 gnd gnd sg13_hv_nmos w=2u l=0.45u
XLc1 x1 s1 vdc1 vdc1 sg13_hv_pmos w=0.3u l=1.5u
XLd1 s1 x1 vdc1 vdc1 sg13_hv_pmos w=0.3u l=1.5u
XLi2 hb2 hold2 vdc2 vdc2 sg13_hv_pmos w=1u l=0.45u
XLj2 hb2 hold2 gnd gnd sg13_hv_nmos w=0.5u l=0.45u
XLa2 x2 hold2 gnd gnd sg13_hv_nmos w=2u l=0.45u
XLb2 s2 hb2 gnd gnd sg13_hv_nmos w=2u l=0.45u
XLc2 x2 s2 vdc1 vdc1 sg13_hv_pmos w=0.3u l=1.5u
XLd2 s2 x2 vdc1 vdc1 sg13_hv_pmos w=0.3u l=1.5u
XLi3 hb3 hold3 vdc2 vdc2 sg13_hv_pmos w=1u l=0.45u
XLj3 hb3 hold3 gnd gnd sg13_hv_nmos w=0.5u l=0.45u
XLa3 x3 hold3 gnd gnd sg13_hv_nmos w=2u l=0.45u
XLb3 s3 hb3 gnd gnd sg13_hv_nmos w=2u l=0.45u
XLc3 x3 s3 vdc1 vdc1 sg13_hv_pmos w=0.3u l=1.5u
XLd3 s3 x3 vdc1 vdc1 sg13_hv_pmos w=0.3u l=1.5u
XLi4 hb4 hold4 vdc2 vdc2 sg13_hv_pmos w=1u l=0.45u
XLj4 hb4 hold4 gnd gnd sg13_hv_nmos w=0.5u l=0.45u
XLa4 x4 hold4 gnd gnd sg13_hv_nmos w=2u l=0.45u
XLb4 s4 hb4 gnd gnd sg13_hv_nmos w=2u l=0.45u
XLc4 x4 s4 vdc1 vdc1 sg13_hv_pmos w=0.3u l=1.5u
XLd4 s4 x4 vdc1 vdc1 sg13_hv_pmos w=0.3u l=1.5u

* binary ramp capacitors, areas trimmed for equal steps
* A selected plate (bit high) is held at ground by a switch with its gate at
* VDC1, sized so that the ramp's edge lifts it by a fraction of a volt; an
* unselected plate is tied to the ramp by a transmission gate, so its
* capacitor carries no charge and takes no part.
XC0 ramp p0 cap_cmim w=1.81u l=1.81u
XC1 ramp p1 cap_cmim w=2.39u l=2.39u
XC2 ramp p2 cap_cmim w=3.28u l=3.28u
XC3 ramp p3 cap_cmim w=4.57u l=4.57u
XC4 ramp p4 cap_cmim w=6.41u l=6.41u
XS0 p0 s0 gnd gnd sg13_hv_nmos w=0.5u l=0.45u
XS1 p1 s1 gnd gnd sg13_hv_nmos w=0.5u l=0.45u
XS2 p2 s2 gnd gnd sg13_hv_nmos w=1u l=0.45u
XS3 p3 s3 gnd gnd sg13_hv_nmos w=2u l=0.45u
XS4 p4 s4 gnd gnd sg13_hv_nmos w=4u l=0.45u
XTn0 p0 x0 ramp gnd sg13_hv_nmos w=0.3u l=0.45u
XTp0 p0 s0 ramp vdc1 sg13_hv_pmos w=0.3u l=0.4u
XTn1 p1 x1 ramp gnd sg13_hv_nmos w=0.3u l=0.45u
XTp1 p1 s1 ramp vdc1 sg13_hv_pmos w=0.3u l=0.4u
XTn2 p2 x2 ramp gnd sg13_hv_nmos w=0.3u l=0.45u
XTp2 p2 s2 ramp vdc1 sg13_hv_pmos w=0.3u l=0.4u
XTn3 p3 x3 ramp gnd sg13_hv_nmos w=0.3u l=0.45u
XTp3 p3 s3 ramp vdc1 sg13_hv_pmos w=0.3u l=0.4u
XTn4 p4 x4 ramp gnd sg13_hv_nmos w=0.3u l=0.45u
XTp4 p4 s4 ramp vdc1 sg13_hv_pmos w=0.3u l=0.4u

* ramp detector
XMdp done ramp vdc1 vdc1 sg13_hv_pmos w=0.5u l=0.45u
XMdn done ramp gnd gnd sg13_hv_nmos w=0.5u l=0.45u

* output: on at once with the request, off after the ramp
* out_n = NAND(reqb, done); o1 is pulled to VDC1 while done is low.
XMop out_n reqb vdc1 vdc1 sg13_hv_pmos w=8u l=0.45u
XMop2 out_n done vdc1 vdc1 sg13_hv_pmos w=2u l=0.45u
XMon out_n reqb o1 gnd sg13_hv_nmos w=4u l=0.45u
XMon2 o1 done gnd gnd sg13_hv_nmos w=4u l=0.45u
XMoc o1 done vdc1 vdc1 sg13_hv_pmos w=0.5u l=0.45u
.ends acmp_n
