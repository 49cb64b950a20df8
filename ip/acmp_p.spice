* acmp_p: SP's active-diode comparator and the tank clamp's trip, AC against VDC1
.subckt acmp_p ac vdc1 vmax vdc2 gnd en_p ib out_p out_c arm_p

* bias
XMb ib ib gnd gnd sg13_hv_nmos w=2u l=2u
XM0 w ib gnd gnd sg13_hv_nmos w=4u l=2u ng=2                ; I0 = 10 uA
XM1 pb ib gnd gnd sg13_hv_nmos w=4u l=2u ng=2               ; 10 uA
XMpb pb pb vdc1 vdc1 sg13_hv_pmos w=2u l=0.45u

* reference branch
* MP2 is diode-connected through the resistor string, so u and t sit I0 R
* above its gate. MP1n on u trips at AC = VDC1 + I0 Rn, an offset that lets
* SP turn off before its current reverses (static VDC1 + 0.12 V at tt).
* MP1c on t trips at AC = VDC1 + I0 (Rn + Rc) for the clamp.
XMP2 t w vdc1 vdc1 sg13_hv_pmos w=16u l=0.45u ng=2          ; moderate inversion at I0
XRc t u gnd rhigh w=0.5u l=9.5u                               ; ~32 kohm: clamp trip VDC1 + 0.43 V at tt
XRn u w gnd rhigh w=0.5u l=3u                                 ; ~10 kohm
XCu u vdc1 cap_cmim w=12u l=12u                               ; holds u against AC's coupling
XCt t vdc1 cap_cmim w=12u l=12u

* input devices
* Both n-wells are on AC, not VMAX. VMAX stays near VDC1 until AC is a
* threshold above it, and the forward body bias then pulled the trips down
* by 0.1 to 0.2 V and spread them over corners.
XMP1n an u ac ac sg13_hv_pmos w=16u l=0.45u ng=2              ; active trip
XMP1c ac2 t ac ac sg13_hv_pmos w=16u l=0.45u ng=2             ; clamp trip
XMNan an an gnd gnd sg13_hv_nmos w=1u l=0.45u                 ; also limits MP1's peak
XMNac ac2 ac2 gnd gnd sg13_hv_nmos w=1u l=0.45u

* current-mode outputs
* Each trip current, mirrored x6 through its enable switch, pulls its node
* down against 6 I0 from a PMOS mirror. The node's slew sets the delay, so
* both run at 60 uA with small devices.
XMNbn o2 an sn gnd sg13_hv_nmos w=6u l=0.45u
XMSn sn en_p gnd gnd sg13_hv_nmos w=12u l=0.45u ng=2          ; en_p high
XMPI o2 pb vdc1 vdc1 sg13_hv_pmos w=12u l=0.45u ng=2
XMNbc oc ac2 sc gnd sg13_hv_nmos w=6u l=0.45u
XMSc sc enb gnd gnd sg13_hv_nmos w=12u l=0.45u ng=2           ; en_p low
XMPIc oc pb vdc1 vdc1 sg13_hv_pmos w=12u l=0.45u ng=2

* enable inverter on VDC2
XMep enb en_p vdc2 vdc2 sg13_hv_pmos w=2u l=0.45u
XMen enb en_p gnd gnd sg13_hv_nmos w=1u l=0.45u

* SP output
* The first inverter trips low (~0.9 V), so the rising o2 at turn-off needs
* little charge.
XMo1p o3 o2 vdc1 vdc1 sg13_hv_pmos w=0.6u l=0.45u
XMo1n o3 o2 gnd gnd sg13_hv_nmos w=2u l=0.45u
XMo2p o4 o3 vdc1 vdc1 sg13_hv_pmos w=5u l=0.45u
XMo2a o4 arm_p vdc1 vdc1 sg13_hv_pmos w=1u l=0.45u
XMo2n o4 o3 o4s gnd sg13_hv_nmos w=5u l=0.45u
XMo2b o4s arm_p gnd gnd sg13_hv_nmos w=5u l=0.45u
XMo3p out_p o4 vdc1 vdc1 sg13_hv_pmos w=16u l=0.45u ng=2
XMo3n out_p o4 gnd gnd sg13_hv_nmos w=8u l=0.45u

* clamp output
XMc1p out_c oc vdc1 vdc1 sg13_hv_pmos w=2u l=0.45u            ; trips high: early turn-on
XMc1n out_c oc gnd gnd sg13_hv_nmos w=0.5u l=0.45u

* one firing per positive half
* fired is set once out_p has gone high and cleared while AC is a threshold
* below VDC1 (the rearm). With fired set, arm_p and o4 form a latch: when the
* comparator releases, arm_p falls and holds o4 high, so SP cannot fire
* again in the same half.
XMfs firedb out_p gnd gnd sg13_hv_nmos w=1u l=0.45u
XMfr firedb ac vdc1 vdc1 sg13_hv_pmos w=2u l=0.45u
XMfkp firedb fired vdc1 vdc1 sg13_hv_pmos w=0.5u l=2u         ; weak keeper
XMfkn firedb fired gnd gnd sg13_hv_nmos w=0.5u l=8u          ; rearm wins at AC = VDC2, slow_cold
XMfp fired firedb vdc1 vdc1 sg13_hv_pmos w=0.5u l=0.45u
XMfn fired firedb gnd gnd sg13_hv_nmos w=0.5u l=0.45u

* arm gate on VMAX
* arm_p is low from SP's turn-off to the rearm, and sw_p then pulls SP's
* gate and VMAX to VDC1. Its high level is VMAX, so those switches stay off
* in a skipped half with AC far above VDC1. Its VDC1-level inputs turn its
* pull-ups off only while VMAX is within a threshold of VDC1, which holds
* through that window.
XMa1p arm_p fired vmax vmax sg13_hv_pmos w=1u l=0.45u
XMa2p arm_p o4 vmax vmax sg13_hv_pmos w=1u l=0.45u
XMa1n arm_p o4 as gnd sg13_hv_nmos w=3u l=0.45u
XMa2n as fired gnd gnd sg13_hv_nmos w=3u l=0.45u
.ends acmp_p
