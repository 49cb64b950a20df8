* core - ALNOR power core: SP and SN with their drivers and active-diode
* comparators. Leaf cells (sw_p, sw_n, acmp_p, acmp_n) come from their own
* files; this file holds only the core.
* Ports: ac vdc1 vdc2 gnd vmax vmin en_p hold4 hold3 hold2 hold1 hold0 fp_n
*   ib_ap ib_an
* Internal levels: in_p (acmp_p -> sw_p) and in_n (acmp_n -> sw_n) are
* 0..VDC1 logic, HIGH = switch on.
.subckt core ac vdc1 vdc2 gnd vmax vmin en_p hold4 hold3 hold2 hold1 hold0 fp_n ib_ap ib_an
Xap ac vdc1 vmax vdc2 gnd en_p ib_ap in_p acmp_p
Xsp ac vdc1 vmax vdc2 gnd in_p fp_n sw_p
Xan ac gnd vmin vdc1 vdc2 hold4 hold3 hold2 hold1 hold0 ib_an in_n acmp_n
Xsn ac gnd vmin vdc1 vdc2 in_n fp_n sw_n
* estimated wire loads on the long power nets (wide metal along the 1.6 mm
* and 0.6 mm switch arrays)
XCwac ac gnd cap_cmim w=10u l=10u m=2                         ; ~0.3 pF
XCwv1 vdc1 gnd cap_cmim w=10u l=10u m=2
XCwmx vmax gnd cap_cmim w=10u l=10u
XCwmn vmin gnd cap_cmim w=10u l=10u
.ends core
