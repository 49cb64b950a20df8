* sw_p: SP, the tank clamp and their drivers
.subckt sw_p ac vdc1 vmax vdc2 gnd in_p fp_n in_c arm_p

* power device
* SP is on with its gate at GND rather than VDC2: at |Vgs| 1.8 V the PMOS
* needs 1.9 times the width for the same resistance, and a driver to a
* 1.2 V source would be slower.
XMsp sp_drain g ac vmax sg13_hv_pmos w=1600u l=0.45u ng=160  ; 3.6 ohm tt, 4.3 ohm slow_cold
Rstrap sp_drain vdc1 0.01                                   ; estimated drain-strap resistance
XMpu g pu_b vmax vmax sg13_hv_pmos w=40u l=0.45u ng=4        ; holds the off-gate at VMAX
XMpd g pd gnd gnd sg13_hv_nmos w=80u l=0.45u ng=8            ; ~19 ohm

* off-gate and VMAX from VDC1 after turn-off
* From SP's turn-off to the rearm AC is near VDC1, so SP's gate can be
* charged from VDC1, and VMAX is tied to it. Taken from VMAX's own capacitor
* the gate charge pulled VMAX 0.2 to 0.6 V below VDC1 and forward biased
* SP's drain junction.
XMpv g pv vdc1 vmax sg13_hv_pmos w=160u l=0.45u ng=16         ; ~35 ohm into ~4.5 pF
XMrf vmax pv vdc1 vmax sg13_hv_pmos w=40u l=0.45u ng=4
XMb1p arm_b arm_p vmax vmax sg13_hv_pmos w=4u l=0.45u
XMb1n arm_b arm_p gnd gnd sg13_hv_nmos w=2u l=0.45u
XMb2p pv arm_b vmax vmax sg13_hv_pmos w=8u l=0.45u
XMb2n pv arm_b gnd gnd sg13_hv_nmos w=16u l=0.45u ng=2

* passive gate to VDC1
XMpf g fp_n vdc1 vmax sg13_hv_pmos w=10u l=0.45u ng=2
XMi1p fpb fp_n vdc1 vdc1 sg13_hv_pmos w=2u l=0.45u
XMi1n fpb fp_n gnd gnd sg13_hv_nmos w=1u l=0.45u

* pull-down request
XMx1p x in_p vdc1 vdc1 sg13_hv_pmos w=4u l=0.45u
XMx2p x fp_n vdc1 vdc1 sg13_hv_pmos w=4u l=0.45u
XMx1n x in_p xs gnd sg13_hv_nmos w=8u l=0.45u
XMx2n xs fp_n gnd gnd sg13_hv_nmos w=8u l=0.45u
XMcdp pd x vdc1 vdc1 sg13_hv_pmos w=8u l=0.45u
XMcdn pd x gnd gnd sg13_hv_nmos w=12u l=0.45u                ; pull-down off first

* pull-up request
* Only the last stage runs on VMAX. VMAX - VDC1 stays under 0.3 V, below
* the threshold, so a 0..VDC1 gate keeps a VMAX-sourced PMOS off.
XMy1p y in_p ys vdc1 sg13_hv_pmos w=12u l=0.45u
XMy2p ys fpb vdc1 vdc1 sg13_hv_pmos w=12u l=0.45u
XMy1n y in_p gnd gnd sg13_hv_nmos w=3u l=0.45u
XMy2n y fpb gnd gnd sg13_hv_nmos w=3u l=0.45u
XMcup pu_b y vmax vmax sg13_hv_pmos w=24u l=0.45u ng=2      ; pull-up off first
XMcun pu_b y gnd gnd sg13_hv_nmos w=4u l=0.45u

* tank clamp
* It sinks 46 mA at AC 3.55 V with its gate at VDC1 (slow_cold). In a VIN
* 3.0 stress run at fast_hot the coil still carried about 45 mA when the
* clamp came on, and 300 um let AC rise 45 mV further.
XMcl ac gc clamp_source gnd sg13_hv_nmos w=400u l=0.45u ng=40
Rclamp clamp_source vdc2 0.01                               ; estimated source-strap resistance

* clamp driver, off while fp_n is low
XMk1p xc in_c vdc1 vdc1 sg13_hv_pmos w=4u l=0.45u
XMk2p xc fp_n vdc1 vdc1 sg13_hv_pmos w=4u l=0.45u
XMk1n xc in_c ks gnd sg13_hv_nmos w=8u l=0.45u
XMk2n ks fp_n gnd gnd sg13_hv_nmos w=8u l=0.45u
XMgp gc xc vdc1 vdc1 sg13_hv_pmos w=48u l=0.45u ng=4          ; gate up in under 0.5 ns
XMgn gc xc gnd gnd sg13_hv_nmos w=8u l=0.45u                  ; weak, so MGa wins below ground
XRgc gc gnd gnd rhigh w=0.5u l=68u                             ; holds the gate when unpowered

* gate follows AC below ground
* With its gate held at GND the clamp conducts from VDC2 into AC once AC is a
* threshold below ground, as in passive periods (22 mA at AC -1 V, tt).
* MGa pulls the gate towards AC and outweighs the pull-down to GND.
XMGa gc gnd ac gnd sg13_hv_nmos w=80u l=0.45u ng=8             ; 1.8 mA left at AC -1.1 V, tt
.ends sw_p
