* vmax_sel - VMAX = max(AC, VDC1): cross-coupled PMOS, n-wells at VMAX.
* Ports: ac vdc1 vmax
* VMAX biases the n-wells of SP and the AC-side PMOS and is SP's off-gate
* rail. The local cap is referred to VDC1 so that VMAX follows VDC1's
* ripple. Within a threshold of VDC1 neither device conducts, so from SP's
* turn-off to the rearm sw_p ties VMAX to VDC1 and takes SP's turn-off
* charge from VDC1 rather than from this cap.
.subckt vmax_sel ac vdc1 vmax
XMa vmax vdc1 ac vmax sg13_hv_pmos w=20u l=0.45u ng=2      ; AC > VDC1 + |Vth|
XMb vmax ac vdc1 vmax sg13_hv_pmos w=20u l=0.45u ng=2      ; AC < VDC1 - |Vth|
XCv vmax vdc1 cap_cmim w=30u l=30u m=30                    ; 40.5 pF local
.ends vmax_sel
