* cl2: VDC2 storage, MIM over thick-oxide MOS
.subckt cl2 vdc2 gnd
* MIM array, 1481 units of 30 x 30 um
XCM vdc2 gnd cap_cmim w=30u l=30u m=1481

* MOS under the MIM arrays
* Thick oxide only, because thin oxide would leak a fraction of a milliampere
* from VDC2. Four arrays of 188 units, each unit ten 50 x 5 um fingers
* (1.9 mm2 in all), in one instance to save simulation time. The units go in
* m because the kit's model puts a fixed 35 ohm gate resistance in every
* instance: one 1410-finger device would hide its capacitance behind it at
* 13.56 MHz, where the drawn array has a gate contact on every unit.
XMC gnd vdc2 gnd gnd sg13_hv_nmos w=500u l=5u ng=10 m=752
.ends cl2
