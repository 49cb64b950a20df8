* sw_p - ALNOR power switch SP (coil node AC to VDC1) with its driver.
* Ports: ac vdc1 vmax vdc2 gnd in_p fp_n
*   in_p : from acmp_p, 0..VDC1 logic, HIGH = SP on (AC above VDC1).
*   fp_n : from startup, 0..VDC1, LOW or unpowered = passive (SP gate at VDC1,
*          SP acts as a diode-connected PMOS), driver tri-stated.
* SP gate levels: off = VMAX (n-well and gate at max(AC,VDC1)), on = GND
* (Vgs = -VDC1..-(VDC1+0.3) V, within 3.6 V). GND rather than VDC2 as on-level:
* at |Vgs| = 1.8 V the HV PMOS needs 1.9x the width (measured 96 vs 58 ohm at
* W = 100 um, tt), so the gate charge energy is about equal and the driver
* to a 1.2 V source would be slower.
* Level shift: the logic runs on VDC1/GND and only the last pull-up stage on
* VMAX; VMAX - VDC1 <= 0.3 V < |Vth| (0.6 V), so a 0..VDC1 gate level keeps a
* VMAX-sourced PMOS off without a latch. The skewed NAND/NOR + inverter pairs
* give break-before-make at the final stage.
* vdc2 is not used (kept for the common port order).
.subckt sw_p ac vdc1 vmax vdc2 gnd in_p fp_n
* power device: Ron 5.8 kohm*um at |Vgs| 3 V tt (6.8 at ss -20 C), W 1.6 mm
* gives 3.6 ohm tt / 4.3 ohm slow_cold; 10 um fingers
XMsp vdc1 g ac vmax sg13_hv_pmos w=1600u l=0.45u ng=160
* final stage: pull-up to VMAX (off), pull-down to GND (on); SP gate ~4.5 pF
XMpu g pu_b vmax vmax sg13_hv_pmos w=120u l=0.45u ng=12   ; ~45 ohm, tau ~0.2 ns
XMpd g pd gnd gnd sg13_hv_nmos w=80u l=0.45u ng=8         ; ~19 ohm, tau ~0.1 ns
* passive mode: fp_n low connects SP gate to VDC1 (diode-connected SP)
XMpf g fp_n vdc1 vmax sg13_hv_pmos w=10u l=0.45u ng=2     ; static, small
* fp_n inverter (VDC1 domain)
XMi1p fpb fp_n vdc1 vdc1 sg13_hv_pmos w=2u l=0.45u
XMi1n fpb fp_n gnd gnd sg13_hv_nmos w=1u l=0.45u
* x = NAND(in_p, fp_n): low = pull-down request
XMx1p x in_p vdc1 vdc1 sg13_hv_pmos w=4u l=0.45u
XMx2p x fp_n vdc1 vdc1 sg13_hv_pmos w=4u l=0.45u
XMx1n x in_p xs gnd sg13_hv_nmos w=8u l=0.45u             ; series pair, 2x
XMx2n xs fp_n gnd gnd sg13_hv_nmos w=8u l=0.45u
* pd = NOT x; strong NMOS so pd falls fast (pull-down off first), weak PMOS
XMcdp pd x vdc1 vdc1 sg13_hv_pmos w=8u l=0.45u
XMcdn pd x gnd gnd sg13_hv_nmos w=12u l=0.45u
* y = NOR(in_p, fpb): high = pull-up request (SP off)
XMy1p y in_p ys vdc1 sg13_hv_pmos w=12u l=0.45u           ; series pair, 2x
XMy2p ys fpb vdc1 vdc1 sg13_hv_pmos w=12u l=0.45u
XMy1n y in_p gnd gnd sg13_hv_nmos w=3u l=0.45u
XMy2n y fpb gnd gnd sg13_hv_nmos w=3u l=0.45u
* pu_b = NOT y on VMAX so the off level is a full VMAX; strong PMOS so pu_b
* rises fast (pull-up off first), weak NMOS
XMcup pu_b y vmax vmax sg13_hv_pmos w=24u l=0.45u ng=2
XMcun pu_b y gnd gnd sg13_hv_nmos w=4u l=0.45u
.ends sw_p
