* acmp_n - ALNOR active-diode comparator for SN: AC against GND.
* Ports: ac gnd vmin vdc1 vdc2 en_n ib out_n
*   en_n : 0..VDC2 logic from ctrl. HIGH = active (trip at AC = -Voff),
*          LOW = clamp mode (trip about 0.3 V below GND).
*   ib   : 5 uA sourced into the pin; sunk here in a diode-connected NMOS.
*   out_n: 0..VDC1 logic to sw_n in_n, HIGH = SN on.
* Common-gate input: MN1 (source at AC) against the reference MN2 (source at
* GND), equal size, near weak inversion at I0 = 10 uA. Measured static trip
* (tt, DC): AC = -25 mV (I0*Rn = 60 mV less the mirrors' output-conductance
* error). MN2 is diode-connected through a resistor string (gate at the top
* node t), so the lower nodes sit I0*R below its gate: MN1n on u trips at AC = -I0*Rn (fixed offset for the
* comparator and driver delay, so SN turns off before the current reverses);
* MN1c on bb trips at AC = -I0*(Rn+Rc) (clamp mode).
* Push-pull current-mode output: the selected MN1 current, mirrored x6 by
* PMOS, pulls o2 up against 6*I0 pulled down by an NMOS mirror; the first
* inverter trips high (~2 V) so the falling o2 (turn-off) needs little charge.
* en_n is shifted to VDC1 level by a cross-coupled latch (no static current).
* Supply: static 30 uA from VDC1 (+ the 5 uA of ib); the o2 stage draws 60 uA
* only while AC is near or below the trip. vmin is not used (port order).
.subckt acmp_n ac gnd vmin vdc1 vdc2 en_n ib out_n
* bias: ib diode, x2 into a PMOS diode, PMOS sources of I0
XMb ib ib gnd gnd sg13_hv_nmos w=2u l=2u
XMm pg ib gnd gnd sg13_hv_nmos w=4u l=2u ng=2                 ; 10 uA
XMpd pg pg vdc1 vdc1 sg13_hv_pmos w=8u l=1u ng=2
XMps t pg vdc1 vdc1 sg13_hv_pmos w=8u l=1u ng=2                ; I0 = 10 uA
XMps2 nb pg vdc1 vdc1 sg13_hv_pmos w=8u l=1u ng=2              ; 10 uA
XMnb nb nb gnd gnd sg13_hv_nmos w=1u l=0.45u                  ; pull-down bias diode
* reference branch: I0 -> t -Rn- u -Rc- bb -> MN2 (gate t)
XRn t u gnd rhigh w=0.5u l=1.7u                               ; ~6 kohm: Voff ~ 60 mV
XRc u bb gnd rhigh w=0.5u l=1.2u                              ; ~4 kohm: clamp step ~0.04 V
* (first cut: the turn-on delay on the steep free lobe adds ~0.24 V, so the
* static clamp trip must sit near -0.07 V for AC to stay near -0.3 V)
XMN2 bb t gnd gnd sg13_hv_nmos w=20u l=0.45u ng=2
XCu u gnd cap_cmim w=12u l=12u                                ; ~0.22 pF, holds u
XCb bb gnd cap_cmim w=12u l=12u
* input devices (source at AC)
XMN1n an u ac gnd sg13_hv_nmos w=20u l=0.45u ng=2             ; active trip
XMN1c ac2 bb ac gnd sg13_hv_nmos w=20u l=0.45u ng=2           ; clamp trip
XMPan an an vdc1 vdc1 sg13_hv_pmos w=2u l=0.45u               ; also limits MN1's peak
XMPac ac2 ac2 vdc1 vdc1 sg13_hv_pmos w=2u l=0.45u
* mirrors x6 onto o2, each through its enable switch (VDC1 level, low = on)
XMSn sn enh_b vdc1 vdc1 sg13_hv_pmos w=12u l=0.45u ng=2
XMPbn o2 an sn vdc1 sg13_hv_pmos w=12u l=0.45u ng=2
XMSc sc enh vdc1 vdc1 sg13_hv_pmos w=12u l=0.45u ng=2
XMPbc o2 ac2 sc vdc1 sg13_hv_pmos w=12u l=0.45u ng=2
* reference pull-down 6*I0 on o2
XMNI o2 nb gnd gnd sg13_hv_nmos w=6u l=0.45u
* level shifter en_n (0..VDC2) -> enh / enh_b (0..VDC1)
XMep enb en_n vdc2 vdc2 sg13_hv_pmos w=2u l=0.45u
XMen enb en_n gnd gnd sg13_hv_nmos w=1u l=0.45u
XMl1n enh_b en_n gnd gnd sg13_hv_nmos w=4u l=0.45u
XMl2n enh enb gnd gnd sg13_hv_nmos w=4u l=0.45u
XMl1p enh_b enh vdc1 vdc1 sg13_hv_pmos w=0.5u l=1u
XMl2p enh enh_b vdc1 vdc1 sg13_hv_pmos w=0.5u l=1u
* output: o2 high -> out_n high; first inverter skewed (trip ~2 V)
XMo1p o3 o2 vdc1 vdc1 sg13_hv_pmos w=4u l=0.45u
XMo1n o3 o2 gnd gnd sg13_hv_nmos w=0.5u l=0.45u
XMo2p o4 o3 vdc1 vdc1 sg13_hv_pmos w=3u l=0.45u
XMo2n o4 o3 gnd gnd sg13_hv_nmos w=1.5u l=0.45u
XMo3p o5 o4 vdc1 vdc1 sg13_hv_pmos w=6u l=0.45u
XMo3n o5 o4 gnd gnd sg13_hv_nmos w=3u l=0.45u
XMo4p out_n o5 vdc1 vdc1 sg13_hv_pmos w=16u l=0.45u ng=2
XMo4n out_n o5 gnd gnd sg13_hv_nmos w=8u l=0.45u
.ends acmp_n
