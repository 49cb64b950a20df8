ALNOR startup block bench: rail thresholds, power-up default, fp_req
* Bench supplies through 10 ohm. Phases:
*  0 .. 10 us   power-up from 0: VDC1 0 -> 1.5 V, VDC2 0 -> 0.7 V (both low:
*               fp_n and rstn must stay low; fpn_max_pu is their highest)
*  10 .. 20 us  VDC2 -> 1.2 V, VDC1 1.5 V (VDC1 still low)
*  20 .. 40 us  VDC1 1.5 -> 2.5 V (rising threshold), 40 .. 60 us back to 1.5 V
*  60 .. 62 us  VDC1 -> 3.0 V
*  62 .. 82 us  VDC2 1.2 -> 0.6 V (falling threshold), 82 .. 102 us back to
*               1.3 V (rising threshold)
*  105 .. 107 us fp_req high (1.2 V through 1 kohm): fp_n must go low, rstn
*               must stay high
* Prints: vdc1_rise, vdc1_fall, vdc2_rise, vdc2_fall (rail volts where rstn
* crosses VDC2/2), fpn_max_pu (highest fp_n while both rails are low),
* fpn_req (fp_n during fp_req), rstn_req (rstn during fp_req), i_ua (both
* rails, rails up, fp_req low).
V1 s1 0 pwl(0 0 10u 1.5 20u 1.5 40u 2.5 60u 1.5 62u 3.0 110u 3.0)
V2 s2 0 pwl(0 0 10u 0.7 20u 1.2 62u 1.2 82u 0.6 102u 1.3 110u 1.3)
R1 s1 v1 10
R2 s2 v2 10
Vq sq 0 pwl(0 0 105u 0 105.01u 1.2 107u 1.2 107.01u 0)
Rq sq fpr 1k
Xs v1 v2 0 fpr fpn rstn startup
XLP1 l1 fpn v1 v1 sg13_hv_pmos w=1u l=0.4u
XLN1 l1 fpn 0 0 sg13_hv_nmos w=0.5u l=0.45u
XLP2 l2 rstn v2 v2 sg13_hv_pmos w=1u l=0.4u
XLN2 l2 rstn 0 0 sg13_hv_nmos w=0.5u l=0.45u
.tran 20n 110u
.options method=gear reltol=1e-4
.control
set num_threads=1
run
let hv2 = v(v2)/2
let dr = v(rstn) - hv2
meas tran vdc1_rise find v(v1) when dr=0 rise=1 from=20u to=40u
meas tran vdc1_fall find v(v1) when dr=0 fall=1 from=40u to=60u
meas tran vdc2_fall find v(v2) when dr=0 fall=1 from=62u to=82u
meas tran vdc2_rise find v(v2) when dr=0 rise=1 from=82u to=102u
meas tran fpn_max_pu max v(fpn) from=0 to=20u
meas tran fpn_req find v(fpn) at=106.5u
meas tran rstn_req find v(rstn) at=106.5u
meas tran ia avg i(V1) from=103u to=104.5u
meas tran ib avg i(V2) from=103u to=104.5u
let itot = -(ia+ib)*1e6
echo "vdc1_rise = $&vdc1_rise"
echo "vdc1_fall = $&vdc1_fall"
echo "vdc2_rise = $&vdc2_rise"
echo "vdc2_fall = $&vdc2_fall"
echo "fpn_max_pu = $&fpn_max_pu"
echo "fpn_req = $&fpn_req"
echo "rstn_req = $&rstn_req"
echo "i_ua = $&itot"
.endc
.end
