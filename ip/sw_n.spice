* sw_n: SN and its driver
.subckt sw_n ac gnd vmin vdc1 vdc2 in_n fp_n

* power device
XMsn ac g sns gnd sg13_hv_nmos w=600u l=0.45u ng=60        ; 10 um fingers
Rstrap sns gnd 0.01                                         ; estimated source-strap resistance

* final stage
XMpu g pu_b vdc1 vdc1 sg13_hv_pmos w=80u l=0.45u ng=8
XMpd g pd vmin gnd sg13_hv_nmos w=40u l=0.45u ng=4

* passive gate to GND
XMnf g fpb gnd gnd sg13_hv_nmos w=10u l=0.45u ng=2
XRbl g gnd gnd rhigh w=0.5u l=68u                           ; holds the gate when unpowered
XMi1p fpb fp_n vdc1 vdc1 sg13_hv_pmos w=2u l=0.45u
XMi1n fpb fp_n gnd gnd sg13_hv_nmos w=1u l=0.45u

* pull-up request
XMa1p pu_b in_n vdc1 vdc1 sg13_hv_pmos w=16u l=0.45u ng=2
XMa2p pu_b fp_n vdc1 vdc1 sg13_hv_pmos w=16u l=0.45u ng=2
XMa1n pu_b in_n as gnd sg13_hv_nmos w=12u l=0.45u ng=2
XMa2n as fp_n gnd gnd sg13_hv_nmos w=12u l=0.45u ng=2

* off-gate to VMIN
* The NOR's pull-down sits on VMIN: GND - VMIN stays under 0.3 V, below the
* threshold, so a gate at GND keeps these NMOS off.
XMo1p pd in_n os vdc1 sg13_hv_pmos w=12u l=0.45u ng=2
XMo2p os fpb vdc1 vdc1 sg13_hv_pmos w=12u l=0.45u ng=2
XMo1n pd in_n vmin gnd sg13_hv_nmos w=6u l=0.45u
XMo2n pd fpb vmin gnd sg13_hv_nmos w=6u l=0.45u
.ends sw_n
