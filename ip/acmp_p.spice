* acmp_p - ALNOR active-diode comparator for SP: AC against VDC1.
* Ports: ac vdc1 vmax vdc2 gnd en_p ib out_p
*   en_p : 0..VDC2 logic from ctrl. HIGH = active (trip at VDC1 + Voff),
*          LOW = clamp mode (trip about 0.3 V above VDC1).
*   ib   : 5 uA sourced into the pin; sunk here in a diode-connected NMOS.
*   out_p: 0..VDC1 logic to sw_p in_p, HIGH = SP on.
* Common-gate input: MP1 (source at AC) against the reference MP2 (source at
* VDC1), equal size (16 um: high gm/I with a small drain capacitance on an),
* at I0 = 10 uA. Measured static trip (tt, DC): AC = VDC1 + 0.115 V; the
* turn-off in the core bench lands at AC - VDC1 = +15 mV, current near zero.
* MP2 is diode-connected through a resistor string (gate at the bottom node w),
* so the upper nodes sit I0*R above its gate: MP1n on u trips at
* AC = VDC1 + I0*Rn (fixed offset for the comparator and driver delay, so SP
* turns off before the current reverses); MP1c on t trips at
* AC = VDC1 + I0*(Rn+Rc) (clamp mode). I0*R tracks if ib is resistor-defined.
* Push-pull current-mode output: the selected MP1 current, mirrored x6, pulls
* o2 down against 6*I0 pulled up by a PMOS mirror; the ramp rate of o2's net
* current, 2*I(o2)/Vov * dV(AC)/dt, sets the turn-off delay, so o2 runs at
* 60 uA with small devices and its first inverter trips low (~0.9 V).
* Supply: static 20 uA from VDC1 (+ the 5 uA of ib); the o2 stage draws 60 uA
* only while AC is near or above the trip (SP's half-cycle).
.subckt acmp_p ac vdc1 vmax vdc2 gnd en_p ib out_p
* bias: ib diode; x2 sinks for the reference branch and the pull-up diode
XMb ib ib gnd gnd sg13_hv_nmos w=2u l=2u
XM0 w ib gnd gnd sg13_hv_nmos w=4u l=2u ng=2                ; I0 = 10 uA
XM1 pb ib gnd gnd sg13_hv_nmos w=4u l=2u ng=2               ; 10 uA
XMpb pb pb vdc1 vdc1 sg13_hv_pmos w=2u l=0.45u              ; pull-up bias diode
* reference branch: VDC1 -> MP2 -> t -Rc- u -Rn- w -> M0
XMP2 t w vdc1 vdc1 sg13_hv_pmos w=16u l=0.45u ng=2          ; moderate inversion at I0
XRc t u gnd rhigh w=0.5u l=6.4u                               ; ~22 kohm: +0.22 V clamp step
XRn u w gnd rhigh w=0.5u l=4.5u                               ; ~15 kohm: Voff (see header)
* reference nodes held against AC's coupling through the MP1 gates
XCu u vdc1 cap_cmim w=12u l=12u                               ; ~0.22 pF
XCt t vdc1 cap_cmim w=12u l=12u
* input devices (n-well at VMAX: source AC may exceed VDC1)
XMP1n an u ac vmax sg13_hv_pmos w=16u l=0.45u ng=2            ; active trip
XMP1c ac2 t ac vmax sg13_hv_pmos w=16u l=0.45u ng=2           ; clamp trip
XMNan an an gnd gnd sg13_hv_nmos w=1u l=0.45u                 ; also limits MP1's peak
XMNac ac2 ac2 gnd gnd sg13_hv_nmos w=1u l=0.45u
* mirrors x6 onto o2, each through its enable switch (gate at VDC2 level)
XMNbn o2 an sn gnd sg13_hv_nmos w=6u l=0.45u
XMSn sn en_p gnd gnd sg13_hv_nmos w=12u l=0.45u ng=2          ; en_p high
XMNbc o2 ac2 sc gnd sg13_hv_nmos w=6u l=0.45u
XMSc sc enb gnd gnd sg13_hv_nmos w=12u l=0.45u ng=2           ; en_p low
* reference pull-up 6*I0 on o2
XMPI o2 pb vdc1 vdc1 sg13_hv_pmos w=12u l=0.45u ng=2
* enable inverter on VDC2 (same level as en_p)
XMep enb en_p vdc2 vdc2 sg13_hv_pmos w=2u l=0.45u
XMen enb en_p gnd gnd sg13_hv_nmos w=1u l=0.45u
* output: o2 low -> out_p high; first inverter skewed (trip ~0.9 V) so the
* rising o2 (turn-off) needs little charge
XMo1p o3 o2 vdc1 vdc1 sg13_hv_pmos w=0.6u l=0.45u
XMo1n o3 o2 gnd gnd sg13_hv_nmos w=2u l=0.45u
XMo2p o4 o3 vdc1 vdc1 sg13_hv_pmos w=5u l=0.45u
XMo2n o4 o3 gnd gnd sg13_hv_nmos w=2.5u l=0.45u
XMo3p out_p o4 vdc1 vdc1 sg13_hv_pmos w=16u l=0.45u ng=2
XMo3n out_p o4 gnd gnd sg13_hv_nmos w=8u l=0.45u
.ends acmp_p
