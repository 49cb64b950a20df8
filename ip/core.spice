* core: SP and SN with their drivers, active-diode comparators and the tank clamp
.subckt core ac vdc1 vdc2 gnd vmax vmin en_p hold4 hold3 hold2 hold1 hold0 fp_n ib_ap ib_an

* switches and comparators
Xap ac vdc1 vmax vdc2 gnd en_p ib_ap in_p in_c arm_p acmp_p
Xsp ac vdc1 vmax vdc2 gnd in_p fp_n in_c arm_p sw_p
Xan ac gnd vmin vdc1 vdc2 hold4 hold3 hold2 hold1 hold0 ib_an in_n acmp_n
Xsn ac gnd vmin vdc1 vdc2 in_n fp_n sw_n

* estimated wire loads on the long power nets (wide metal along the 1.6 mm
* and 0.6 mm switch arrays)
XCwac ac gnd cap_cmim w=10u l=10u m=2                         ; ~0.3 pF
XCwv1 vdc1 gnd cap_cmim w=10u l=10u m=2
XCwmx vmax gnd cap_cmim w=10u l=10u
XCwmn vmin gnd cap_cmim w=10u l=10u
.ends core
