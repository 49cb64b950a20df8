* vmin_sel - VMIN = min(AC, GND): cross-coupled NMOS (body = substrate).
* Ports: ac gnd vmin
* VMIN is SN's off-gate rail and takes SN's turn-off charge (~6 pC) into the
* local cap: 40 pF keeps the rise near 0.15 V.
.subckt vmin_sel ac gnd vmin
XMa vmin gnd ac gnd sg13_hv_nmos w=20u l=0.45u ng=2        ; AC < -Vth
XMb vmin ac gnd gnd sg13_hv_nmos w=20u l=0.45u ng=2        ; AC > Vth
XCv vmin gnd cap_cmim w=30u l=30u m=30                     ; 40.5 pF local
.ends vmin_sel
