* sw_n - ALNOR power switch SN (coil node AC to GND) with its driver.
* Ports: ac gnd vmin vdc1 vdc2 in_n fp_n
*   in_n : from acmp_n, 0..VDC1 logic, HIGH = SN on (AC below GND).
*   fp_n : from startup, 0..VDC1, LOW or unpowered = passive (SN gate at GND,
*          SN acts as a diode-connected NMOS), driver tri-stated.
* SN gate levels: off = VMIN (min(AC,GND)), on = VDC1 (Vgs 3.0..3.3 V).
* Level shift: the logic runs on VDC1/GND; only the pull-down path sits on
* VMIN. GND - VMIN <= 0.3 V < Vth (0.7 V), so a 0 V gate keeps a VMIN-sourced
* NMOS off. NAND (fast rise) and NOR (fast fall) give break-before-make.
* vdc2 is not used (kept for the common port order).
.subckt sw_n ac gnd vmin vdc1 vdc2 in_n fp_n
* power device: Ron 1.5 kohm*um at Vgs 3 V tt (1.35 at ss -20 C); W 600 um
* gives 2.5 ohm tt / 2.3 ohm slow_cold; 10 um fingers; gate ~1.8 pF
XMsn ac g gnd gnd sg13_hv_nmos w=600u l=0.45u ng=60
* final stage: pull-up to VDC1 (on), pull-down to VMIN (off)
XMpu g pu_b vdc1 vdc1 sg13_hv_pmos w=80u l=0.45u ng=8      ; ~70 ohm, tau ~0.13 ns
XMpd g pd vmin gnd sg13_hv_nmos w=40u l=0.45u ng=4         ; ~38 ohm, tau ~0.07 ns
* passive mode: fp_n low -> fpb high -> SN gate to GND
XMnf g fpb gnd gnd sg13_hv_nmos w=10u l=0.45u ng=2
* unpowered default (VDC1 ~ 0): rhigh bleeder holds the SN gate at GND;
* 200 kohm costs ~12 uW in operation
XRbl g gnd gnd rhigh w=0.5u l=68u
* fp_n inverter (VDC1 domain)
XMi1p fpb fp_n vdc1 vdc1 sg13_hv_pmos w=2u l=0.45u
XMi1n fpb fp_n gnd gnd sg13_hv_nmos w=1u l=0.45u
* pu_b = NAND(in_n, fp_n): low = pull-up on; parallel PMOS rise fast
XMa1p pu_b in_n vdc1 vdc1 sg13_hv_pmos w=16u l=0.45u ng=2
XMa2p pu_b fp_n vdc1 vdc1 sg13_hv_pmos w=16u l=0.45u ng=2
XMa1n pu_b in_n as gnd sg13_hv_nmos w=12u l=0.45u ng=2
XMa2n as fp_n gnd gnd sg13_hv_nmos w=12u l=0.45u ng=2
* pd = NOR(in_n, fpb) on VDC1/VMIN: high = pull-down on; parallel NMOS to
* VMIN fall fast, series PMOS rise slower
XMo1p pd in_n os vdc1 sg13_hv_pmos w=12u l=0.45u ng=2
XMo2p os fpb vdc1 vdc1 sg13_hv_pmos w=12u l=0.45u ng=2
XMo1n pd in_n vmin gnd sg13_hv_nmos w=6u l=0.45u
XMo2n pd fpb vmin gnd sg13_hv_nmos w=6u l=0.45u
.ends sw_n
