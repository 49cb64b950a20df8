* startup: rail detectors, reset and forced passive
.subckt startup vdc1 vdc2 gnd vref fp_req fp_n rstn
* bias, about 0.5 uA at VDC1 3 V
XMB pb pb vdc1 vdc1 sg13_hv_pmos w=1u l=4u
XRB pb gnd gnd rhigh w=1u l=2960u

* VDC1 divider
* 3 Mohm; ratio 0.304 while VDC1 is low (RS1 shorted) and 0.340 once it is
* up, for release at 2.0 V and reset at 1.7 V
XRT1 vdc1 a1 gnd rhigh w=1u l=1370u
XRB1 a1 s1 gnd rhigh w=1u l=599u
XRS1 s1 gnd gnd rhigh w=1u l=108u
XMSW1 s1 low1 gnd gnd sg13_hv_nmos w=2u l=0.45u
* the tap averages VDC1's ripple over several carrier periods
XCF1 a1 gnd cap_cmim w=26u l=26u

* VDC1 comparator
XT1 t1 pb vdc1 vdc1 sg13_hv_pmos w=1u l=4u
XP1 m1 a1 t1 t1 sg13_hv_pmos w=4u l=2u
XP2 o1 vref t1 t1 sg13_hv_pmos w=4u l=2u
XN1 m1 m1 gnd gnd sg13_hv_nmos w=2u l=4u
XN2 o1 m1 gnd gnd sg13_hv_nmos w=2u l=4u
XO1 low1 o1 gnd gnd sg13_hv_nmos w=1u l=1u
XL1 low1 pb vdc1 vdc1 sg13_hv_pmos w=1u l=4u
* low1 follows a rising VDC1 at once, so a fast ramp reads as low
XCU1 vdc1 low1 cap_cmim w=3u l=3u

* VDC2 divider
* 2.4 Mohm; ratio 0.800 while VDC2 is low and 0.857 once it is up, for
* release at 0.75 V and reset at 0.70 V
XRT2 vdc2 a2 gnd rhigh w=1u l=242u
XRB2 a2 s2 gnd rhigh w=1u l=968u
XRS2 s2 gnd gnd rhigh w=1u l=483u
XMSW2 s2 low2 gnd gnd sg13_hv_nmos w=2u l=0.45u
XCF2 a2 gnd cap_cmim w=26u l=26u

* VDC2 comparator
XT2 t2 pb vdc1 vdc1 sg13_hv_pmos w=1u l=4u
XP3 m2 a2 t2 t2 sg13_hv_pmos w=4u l=2u
XP4 o2 vref t2 t2 sg13_hv_pmos w=4u l=2u
XN3 m2 m2 gnd gnd sg13_hv_nmos w=2u l=4u
XN4 o2 m2 gnd gnd sg13_hv_nmos w=2u l=4u
XO2 low2 o2 gnd gnd sg13_hv_nmos w=1u l=1u
XL2 low2 pb vdc1 vdc1 sg13_hv_pmos w=1u l=4u
XCU2 vdc1 low2 cap_cmim w=3u l=3u

* both rails up
XNP1 n1 low1 vdc1 vdc1 sg13_hv_pmos w=1u l=0.4u
XNP2 ok low2 n1 vdc1 sg13_hv_pmos w=1u l=0.4u
XNN1 ok low1 gnd gnd sg13_hv_nmos w=0.5u l=0.45u
XNN2 ok low2 gnd gnd sg13_hv_nmos w=0.5u l=0.45u
XIP1 rst ok vdc1 vdc1 sg13_hv_pmos w=1u l=0.4u
XIN1 rst ok gnd gnd sg13_hv_nmos w=0.5u l=0.45u

* fp_req to VDC1 levels
* A weak long PMOS against MQ, so current flows only while fp_req is high.
XMQ qb fp_req gnd gnd sg13_hv_nmos w=1u l=0.45u
XMQP qb gnd vdc1 vdc1 sg13_hv_pmos w=0.5u l=20u

* fp_n, up only with both rails and no request
XAP1 nf ok vdc1 vdc1 sg13_hv_pmos w=1u l=0.4u
XAP2 nf qb vdc1 vdc1 sg13_hv_pmos w=1u l=0.4u
XAN1 nf ok m3 gnd sg13_hv_nmos w=1u l=0.45u
XAN2 m3 qb gnd gnd sg13_hv_nmos w=1u l=0.45u
XFP fp_n nf vdc1 vdc1 sg13_hv_pmos w=4u l=0.4u
XFN fp_n nf gnd gnd sg13_hv_nmos w=2u l=0.45u

* rstn on VDC2
XRP rstn rst vdc2 vdc2 sg13_hv_pmos w=2u l=0.4u
XRN rstn rst gnd gnd sg13_hv_nmos w=1u l=0.45u

* unpowered defaults, 10 Mohm
XRPD1 fp_n gnd gnd rhigh w=1u l=7000u
XRPD2 rstn gnd gnd rhigh w=1u l=7000u
.ends startup
