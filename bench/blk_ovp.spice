ALNOR ovp block bench: VDC2 clamp, tank shunt, fp_n gating, AC clamp, idle
* vref from {vref} through 1 kohm. Two copies of ovp:
*  X1 (VDC2 clamp): VDC1 = 3.0 V; VDC2 carries CL2 (2 nF cap_cmim) and is fed
*     (X1's own current read by a 0 V ammeter at its vdc2 pin)
*     through 100 ohm from a supply that ramps 1.0 -> 2.6 V over 20 us (up to
*     13 mA into the clamp), then steps -0.5 V and +0.5 V in 10 ns (loop
*     stability); ac tied to VDC2 through 1 kohm, s_ovp low, fp_n high.
*  X2 (shunt, AC clamp, idle): VDC2 = 1.2 V stiff, fp_n and s_ovp through
*     1 kohm, ac from a source through a 0 V ammeter:
*     0.5-1.5 us idle; 2-6 us s_ovp high; ac = VDC2 +0.1 V (2.5-3 us) and
*     -0.1 V (3-3.5 us); fp_n low at 4-6 us with ac = VDC2+0.1 V (4.5-5 us);
*     8-18 us VDC1 3.0 -> 3.4 V, 18-28 us back to 3.0 V (AC clamp).
* Prints: vclamp_1ma (VDC2 at 1 mA into the clamp), vclamp_11ma (at 11 mA),
*  vdc2_step_max (highest VDC2 after the +0.5 V step, settled value + ringing),
*  vdc2_step_ss, rsh_pos / rsh_neg (ohm, s_ovp high, ac 0.1 V above / below
*  VDC2), roff_fpn_kohm (s_ovp high but fp_n low), vac_trip / vac_rel (VDC1
*  where the AC clamp turns the tank shunt on / off), idle_ua (X2 from VDC1
*  and VDC2, s_ovp low).
*  X3 (SN-like charge pulses): VDC1 = 3.0 V; VDC2 carries CL2 (2 nF
*     cap_cmim) and a 0.5 mA light load (2.4 kohm); a bench current source
*     with a 100 kohm Norton impedance and 2 ohm in series gives 40 mA for
*     10 ns (2 ns edges) every 73.75 ns (0.4 nC, 0.2 V on CL2: SN's charge
*     in forced passive), 5.4 mA mean (a); from 8 us 48 mA pulses plus
*     4.5 mA DC, 11 mA mean (b: forced passive at VIN 2.4, light loads).
*     s_ovp low, fp_n low (passive: only the clamps act).
*  vdc2_pk_a, vdc2_pk_b (V, highest VDC2 in 2-8 us and 10-32 us), vdc2_pk
*  (the larger), vdc2_min_b (lowest VDC2 in 10-32 us, undershoot of the
*  clamp), leak_ua (X1's clamp current in uA where VDC2 passes 1.26 V on
*  its slow ramp; includes the clamp's own bias drawn from VDC2).
Vr vrs 0 {vref}
Rr vrs vrefn 1k
* ---- X1 ----
Va1 va1 0 3.0
Vs2 s2 0 pwl(0 1.0 20u 2.6 21u 2.0 25u 2.0 25.01u 1.5 28u 1.5 28.01u 2.0 32u 2.0)
Vm2 s2 s2m 0
Rs2 s2m v2a 100
XCL2 v2a 0 cap_cmim w=1155u l=1155u
Rac1 v2a aca 1k
Vx2 v2a v2d 0
Xo1 aca va1 v2d 0 vrefn 0 fpa ovp
Rfa va1 fpa 1k
* ---- X2 ----
Vb1 vb1 0 pwl(0 3.0 8u 3.0 18u 3.4 28u 3.0 32u 3.0)
Vb1m vb1 vb1x 0
Vb2 vb2 0 1.2
Vb2m vb2 vb2x 0
Vso sso 0 pwl(0 0 2u 0 2.01u 1.2 6u 1.2 6.01u 0)
Rso sso sovp 1k
Vfp sfp 0 pwl(0 3.0 4u 3.0 4.01u 0 6u 0 6.01u 3.0 32u 3.0)
Rfp sfp fpn 1k
Vac sac 0 pwl(0 1.2 2.5u 1.2 2.51u 1.3 3u 1.3 3.01u 1.1 3.5u 1.1 3.51u 1.2 4.5u 1.2 4.51u 1.3 5u 1.3 5.01u 1.2 32u 1.2)
Vacm sac acb 0
Xo2 acb vb1x vb2x 0 vrefn sovp fpn ovp
* ---- X3 ----
Vc1 vc1 0 3.0
Ipa 0 pa pulse(0 40m 300n 2n 2n 8n 73.75n)
Ipb 0 pa pulse(0 8m 8000n 2n 2n 8n 73.75n)
Ipc 0 pa pwl(0 0 8000n 0 8010n 4.5m)
Rpa pa 0 100k
Rps pa v3 2
XCL3 v3 0 cap_cmim w=1155u l=1155u
RL3 v3 0 2.4k
Xo3 v3 vc1 v3 0 vrefn 0 0 ovp
.tran 0.2n 32u
.options method=gear reltol=1e-4
.control
set num_threads=1
run
meas tran vclamp_1ma find v(v2a) when i(vx2)=1e-3 rise=1
meas tran vclamp_11ma find v(v2a) when i(vx2)=11e-3 rise=1
meas tran vdc2_step_max max v(v2a) from=28u to=32u
meas tran vdc2_step_ss find v(v2a) at=31.9u
meas tran ipos avg i(vacm) from=2.7u to=2.95u
meas tran ineg avg i(vacm) from=3.2u to=3.45u
meas tran ioff avg i(vacm) from=4.7u to=4.95u
meas tran ibase avg i(vacm) from=1u to=1.5u
let rsh_pos = 0.1/(ipos - ibase)
let rsh_neg = -0.1/(ineg - ibase)
let roff = 0.1/(ioff - ibase)/1000
meas tran vac_trip find v(vb1) when v(xo2.gtk)=1.5 rise=1 from=8u
meas tran vac_rel find v(vb1) when v(xo2.gtk)=1.5 fall=1 from=8u
meas tran i1 avg i(vb1m) from=0.5u to=1.5u
meas tran i2 avg i(vb2m) from=0.5u to=1.5u
let idle = (i1 + i2)*1e6
echo "vclamp_1ma = $&vclamp_1ma"
echo "vclamp_11ma = $&vclamp_11ma"
echo "vdc2_step_max = $&vdc2_step_max"
echo "vdc2_step_ss = $&vdc2_step_ss"
echo "rsh_pos = $&rsh_pos"
echo "rsh_neg = $&rsh_neg"
echo "roff_fpn_kohm = $&roff"
echo "vac_trip = $&vac_trip"
echo "vac_rel = $&vac_rel"
echo "idle_ua = $&idle"
meas tran vdc2_pk_a max v(v3) from=2u to=8u
meas tran vdc2_pk_b max v(v3) from=10u to=32u
meas tran vdc2_min_b min v(v3) from=10u to=32u
meas tran leak_a find i(vx2) when v(v2a)=1.26 rise=1
let vdc2_pk = max(vdc2_pk_a, vdc2_pk_b)
let leak_ua = leak_a*1e6
echo "vdc2_pk_a = $&vdc2_pk_a"
echo "vdc2_pk_b = $&vdc2_pk_b"
echo "vdc2_pk = $&vdc2_pk"
echo "vdc2_min_b = $&vdc2_min_b"
echo "leak_ua = $&leak_ua"
.endc
.end
