* blk_startup: release and reset levels, power-up default, fp_req
.include $ROOT/ip/startup.spice
.param vref=0.6
Vr vrs 0 {vref}
Rr vrs vrefn 1k

* rails through 10 ohm
* VDC1 carries a 13.56 MHz ripple of 0.2 V peak to peak. Power-up to 1.8 V and
* 0.85 V in 10 us, VDC1 up to 2.3 V and down to 1.5 V with VDC2 at 0.9 V (the
* passive split), both rails to 3.0 V and 1.2 V, then VDC2 down to 0.5 V and
* back; fp_req high at 95-97 us.
V1 s1a 0 pwl(0 0 10u 1.8 30u 2.3 50u 1.5 52u 3.0 100u 3.0)
Vrip s1 s1a sin(0 0.1 13.56e6)
V2 s2 0 pwl(0 0 10u 0.85 12u 0.9 50u 0.9 52u 1.2 72u 0.5 92u 1.2 100u 1.2)
R1 s1 v1 10
R2 s2 v2 10
Vq sq 0 pwl(0 0 95u 0 95.01u 1.2 97u 1.2 97.01u 0)
Rq sq fpr 1k
Xs v1 v2 0 vrefn fpr fpn rstn startup

* gate loads on the outputs
XLP1 l1 fpn v1 v1 sg13_hv_pmos w=1u l=0.4u
XLN1 l1 fpn 0 0 sg13_hv_nmos w=0.5u l=0.45u
XLP2 l2 rstn v2 v2 sg13_hv_pmos w=1u l=0.4u
XLN2 l2 rstn 0 0 sg13_hv_nmos w=0.5u l=0.45u

.tran 5n 100u
.options method=gear reltol=1e-4

.control
set num_threads=1
run

* thresholds, as the rail's mean where rstn crosses VDC2 / 2
let dr = v(rstn) - v(v2)/2
meas tran vdc1_rise find v(s1a) when dr=0 rise=1 from=10u to=30u
meas tran vdc1_fall find v(s1a) when dr=0 fall=1 from=30u to=50u
meas tran vdc2_fall find v(s2) when dr=0 fall=1 from=52u to=72u
meas tran vdc2_rise find v(s2) when dr=0 rise=1 from=72u to=92u
echo "vdc1_rise = $&vdc1_rise"
echo "vdc1_fall = $&vdc1_fall"
echo "vdc2_fall = $&vdc2_fall"
echo "vdc2_rise = $&vdc2_rise"

* rstn edges, five without chatter
let up = pos(dr)
let n = length(up)
let later = up[1,n-1]
let earlier = up[0,n-2]
let rstn_edges = mean(abs(later - earlier))*(n-1)
echo "rstn_edges = $&rstn_edges"

* power-up default and fp_req
meas tran fpn_max_pu max v(fpn) from=0 to=10u
meas tran fpn_req find v(fpn) at=96.5u
meas tran rstn_req find v(rstn) at=96.5u
echo "fpn_max_pu = $&fpn_max_pu"
echo "fpn_req = $&fpn_req"
echo "rstn_req = $&rstn_req"

* current from both rails over 20 carrier periods, fp_req low
meas tran ia avg i(V1) from=93u to=94.4749u
meas tran ib avg i(V2) from=93u to=94.4749u
let i_ua = -(ia+ib)*1e6
echo "i_ua = $&i_ua"
.endc
.end
