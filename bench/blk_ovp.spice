* blk_ovp: VDC2 clamp, tank shunt, fp_n gating, AC clamp, idle current
.include $ROOT/ip/ovp.spice
.include $ROOT/ip/cl2.spice
.include $ROOT/ip/vmin_sel.spice
.param vref=0.6
Vr vrs 0 {vref}
Rr vrs vrefn 1k

* X1, VDC2 clamp
* The supply feeds CL2 through 100 ohm: hold at 1.26 V for the leakage, then
* at 1.38 V and 2.38 V (about 1 mA and 11 mA into the clamp), steps of -0.5 V
* and +0.5 V from 2.0 V.
Va1 va1 0 3.0
Vs2 s2 0 pwl(0 1.0 2u 1.26 6u 1.26 10u 1.38 14u 1.38 16u 2.38 22u 2.38 23u 2.0 26u 2.0 26.01u 1.5 28u 1.5
+ 28.01u 2.0 32u 2.0)
Rs2 s2 v2a 100
Xcl2a v2a 0 cl2
Rac1 v2a aca 1k
Vx2 v2a v2d 0
Xo1 aca va1 v2d 0 0 vrefn 0 fpa ovp
Rfa va1 fpa 1k

* X2, tank shunt and AC clamp
* s_ovp high 2-6 us with AC 0.1 V above and below VDC2; fp_n low 4-6 us, with
* AC 0.1 V above VDC2 and then at -1 V (a passive period); VDC1 ramp 3.0 to
* 3.4 V and back for the AC clamp.
Vb1 vb1 0 pwl(0 3.0 8u 3.0 18u 3.4 28u 3.0 32u 3.0)
Vb1m vb1 vb1x 0
Vb2 vb2 0 1.2
Vb2m vb2 vb2x 0
Vso sso 0 pwl(0 0 2u 0 2.01u 1.2 6u 1.2 6.01u 0)
Rso sso sovp 1k
Vfp sfp 0 pwl(0 3.0 4u 3.0 4.01u 0 6u 0 6.01u 3.0 32u 3.0)
Rfp sfp fpn 1k
Vac sac 0 pwl(0 1.2 2.5u 1.2 2.51u 1.3 3u 1.3 3.01u 1.1 3.5u 1.1 3.51u 1.2 4.5u 1.2 4.51u 1.3 5u 1.3 5.01u 1.2
+ 5.2u 1.2 5.22u -1.0 5.6u -1.0 5.62u 1.2 32u 1.2)
Vacm sac acb 0
Xvmin2 acb 0 vmin2 vmin_sel
Xo2 acb vb1x vb2x 0 vmin2 vrefn sovp fpn ovp

* X3, SN-like charge pulses on CL2 in forced passive
* 40 mA for 10 ns every 73.75 ns (5.4 mA mean), from 8 us 48 mA pulses and
* 4.5 mA DC (11 mA mean); 0.5 mA load; s_ovp and fp_n low.
Vc1 vc1 0 3.0
Ipa 0 pa pulse(0 40m 300n 2n 2n 8n 73.75n)
Ipb 0 pa pulse(0 8m 8000n 2n 2n 8n 73.75n)
Ipc 0 pa pwl(0 0 8000n 0 8010n 4.5m)
Rpa pa 0 100k
Rps pa v3 2
Xcl2c v3 0 cl2
RL3 v3 0 2.4k
Xo3 v3 vc1 v3 0 0 vrefn 0 0 ovp
.ic v(v3)=1.2

* a 1 ns step limit: without it gear stopped at a pulse edge near 6 us (tt)
.tran 0.2n 32u 0 1n
.options method=gear reltol=1e-4

.control
set num_threads=1
run

* VDC2 clamp
meas tran leak_a avg i(vx2) from=5u to=6u
meas tran vclamp_1ma avg v(v2a) from=13.5u to=14u
meas tran iclamp_1ma avg i(vx2) from=13.5u to=14u
meas tran vclamp_11ma avg v(v2a) from=21.5u to=22u
meas tran iclamp_11ma avg i(vx2) from=21.5u to=22u
meas tran vdc2_on_max max v(v2a) from=6u to=14u
meas tran vdc2_step_max max v(v2a) from=28u to=32u
meas tran vdc2_step_ss find v(v2a) at=31.9u
let leak_ua = leak_a*1e6
echo "leak_ua = $&leak_ua"
echo "vclamp_1ma = $&vclamp_1ma"
echo "vclamp_11ma = $&vclamp_11ma"
let iclamp_1ma_ma = iclamp_1ma*1e3
let iclamp_11ma_ma = iclamp_11ma*1e3
echo "iclamp_1ma_ma = $&iclamp_1ma_ma"
echo "iclamp_11ma_ma = $&iclamp_11ma_ma"
echo "vdc2_on_max = $&vdc2_on_max"
echo "vdc2_step_max = $&vdc2_step_max"
echo "vdc2_step_ss = $&vdc2_step_ss"

* tank shunt
meas tran ibase avg i(vacm) from=1u to=1.5u
meas tran ipos avg i(vacm) from=2.7u to=2.95u
meas tran ineg avg i(vacm) from=3.2u to=3.45u
meas tran ioff avg i(vacm) from=4.7u to=4.95u
let rsh_pos = 0.1/(ipos - ibase)
let rsh_neg = -0.1/(ineg - ibase)
let roff_fpn_kohm = 0.1/(ioff - ibase)/1000
echo "rsh_pos = $&rsh_pos"
echo "rsh_neg = $&rsh_neg"
echo "roff_fpn_kohm = $&roff_fpn_kohm"

* shunt channel current in a passive period, AC at -1 V
meas tran iv2base avg i(vb2m) from=1u to=1.5u
meas tran iv2pass avg i(vb2m) from=5.3u to=5.55u
let ipass_ua = (iv2pass - iv2base)*1e6
echo "ipass_ua = $&ipass_ua"

* AC clamp and idle current
meas tran vac_trip find v(vb1) when v(xo2.gtk)=1.5 rise=1 from=8u
meas tran vac_rel find v(vb1) when v(xo2.gtk)=1.5 fall=1 from=8u
meas tran i1 avg i(vb1m) from=0.5u to=1.5u
meas tran i2 avg i(vb2m) from=0.5u to=1.5u
let idle_ua = (i1 + i2)*1e6
echo "vac_trip = $&vac_trip"
echo "vac_rel = $&vac_rel"
echo "idle_ua = $&idle_ua"

* pulse case
meas tran vdc2_pk_a max v(v3) from=2u to=8u
meas tran vdc2_pk_b max v(v3) from=10u to=32u
meas tran vdc2_min_b min v(v3) from=10u to=32u
meas tran vdc2_mean_b avg v(v3) from=20u to=32u
let vdc2_pk = max(vdc2_pk_a, vdc2_pk_b)
echo "vdc2_pk_a = $&vdc2_pk_a"
echo "vdc2_pk_b = $&vdc2_pk_b"
echo "vdc2_pk = $&vdc2_pk"
echo "vdc2_min_b = $&vdc2_min_b"
echo "vdc2_mean_b = $&vdc2_mean_b"
.endc
.end
