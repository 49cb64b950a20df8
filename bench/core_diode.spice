core_diode - ALNOR power core as an open-loop active doubler (fp_n high; en_p, en_n by parameter)
* The core with vmax_sel, vmin_sel, C_RX, CL1, CL2 and the coil at VIN {vdd}.
* The rails are held near 3.0 V / 1.2 V by the full-load resistors plus bench
* DC sources through 20 ohm (stiff enough to hold
* them within ~0.1 V, soft enough that both switches conduct open loop); the rectifier's delivered power is the load power
* less what the bench sources supply. Bias currents 5 uA from the bench.
* Figures (last 4 carrier periods of a 1 us run):
*   core.i_rev_sp_pct  reverse charge through SP / forward charge, per period
*   core.i_rev_sn_pct  same for SN
*   core.ac_min_v, core.ac_max_v, core.pce_pct, core.t_on_ns (SP on-time)
*   core.ac_over_p_v   max of AC - VDC1 (SP side overshoot)
*   core.q_sn_nc, core.q_sp_nc  net charge per period through SN (from GND
*                      into AC) and SP (into VDC1), nC
* Parameters enp, enn (1 = enable high, 0 = low: clamp mode); the enables
* follow VDC2 through bench VCVSs (the controller's buffers run on VDC2).
* Hand runs of the four cases: enp=enn=1, enn=0, enp=0, both 0.
* SP's current is taken at the core's vdc1 pin while AC > VDC1 - 0.2 V, SN's
* at the core's ac pin while AC < 0.2 V (windows around each conduction; the
* comparators' supply and the junctions' displacement currents inside the
* window count as reverse: slightly pessimistic).
Vpar pv 0 {vdd}
.param enp=1 enn=1
* coil and EMF; Vic measures the coil current into AC
Xlink acl vdc2 link vin={vdd} crx=510.8p
Vic acl ac 0
* the core; Vcp / Vca measure its vdc1 and ac pin currents
Xcore acc vdc1c vdc2 0 vmax vmin en_p en_n fp_n ib_ap ib_an core
Vcp vdc1c vdc1 0
Vca ac acc 0
Xvmx ac vdc1 vmax vmax_sel
Xvmn ac 0 vmin vmin_sel
* tank and output capacitors as in the top
XCrx ac vdc2 cap_cmim w=30u l=30u m=377
XCl1 vdc1 vdc2 cap_cmim w=30u l=30u m=1481
XCl2 vdc2 0 cap_cmim w=30u l=30u m=1481
* full loads
RL1 vdc1 0 1.5k
RL2 vdc2 0 480
* bench rail holders through 20 ohm (Vs1/Vs2 measure their currents)
Vs1 s1 0 3.0
Rs1 s1 vdc1 20
Vs2 s2 0 1.2
Rs2 s2 vdc2 20
* control levels (static; real edges not needed): VDC2 times enp / enn
Een1 en_p 0 vdc2 0 {enp}
Een2 en_n 0 vdc2 0 {enn}
Rfp vdc1 fp_n 1k
* bias: 5 uA into each ib pin from VDC1 through 10 kohm
Iap vdc1 xap 5u
Rap xap ib_ap 10k
Ian vdc1 xan 5u
Ran xan ib_an 10k
.ic v(vdc1)=3.0 v(vdc2)=1.2 v(ac)=1.2 v(vmax)=3.0 v(vmin)=0
.options method=gear reltol=1e-3
.tran 0.1n 1u
.save v(ac) v(vdc1) v(vdc2) v(pv) i(Vic) i(Vcp) i(Vca) i(Vs1) i(Vs2) v(xcore.in_p) v(xcore.in_n)
.control
set num_threads=1
run
let tp = 1/13.56e6
let t2 = 1e-6
let t1 = t2 - 4*tp
meas tran ac_min min v(ac) from=$&t1 to=$&t2
meas tran ac_max max v(ac) from=$&t1 to=$&t2
* SP: forward = current out of the vdc1 pin into the rail while AC > VDC1 - 0.2 V
let hp = v(ac) gt (v(vdc1) - 0.2)
let hn = v(ac) lt 0.2
let isp = i(Vcp)
let spf = hp * (isp gt 0) * isp
let spr = hp * (isp lt 0) * (-isp)
* SN: forward = current out of the core's ac pin (from ground) while AC < 0.2 V
let isn = -i(Vca)
let snf = hn * (isn gt 0) * isn
let snr = hn * (isn lt 0) * (-isn)
meas tran q_spf integ spf from=$&t1 to=$&t2
meas tran q_spr integ spr from=$&t1 to=$&t2
meas tran q_snf integ snf from=$&t1 to=$&t2
meas tran q_snr integ snr from=$&t1 to=$&t2
let acop = v(ac) - v(vdc1)
meas tran ac_op max acop from=$&t1 to=$&t2
meas tran q_sp integ isp from=$&t1 to=$&t2
meas tran q_sn integ isn from=$&t1 to=$&t2
* powers: into the rectifier at the coil node, into the loads, from the bench
let pin = (v(ac) - v(vdc2)) * i(Vic)
let pl = v(vdc1)*v(vdc1)/1.5k + v(vdc2)*v(vdc2)/480
let pb = -(v(vdc1)*i(Vs1) + v(vdc2)*i(Vs2))
meas tran e_in integ pin from=$&t1 to=$&t2
meas tran e_l integ pl from=$&t1 to=$&t2
meas tran e_b integ pb from=$&t1 to=$&t2
* SP on-time per period from in_p (core-internal node; above half VDC1)
let onp = v(xcore.in_p) gt 1.5
meas tran t_onp integ onp from=$&t1 to=$&t2
let rev_sp = 100*q_spr/q_spf
let rev_sn = 100*q_snr/q_snf
let pce = 100*(e_l - e_b)/e_in
let ton = t_onp/4*1e9
let pinmw = e_in/(t2-t1)*1e3
let qsp = q_sp/4*1e9
let qsn = q_sn/4*1e9
echo "core.i_rev_sp_pct = $&rev_sp"
echo "core.i_rev_sn_pct = $&rev_sn"
echo "core.ac_min_v = $&ac_min"
echo "core.ac_max_v = $&ac_max"
echo "core.pce_pct = $&pce"
echo "core.t_on_ns = $&ton"
echo "core.p_in_mw = $&pinmw"
echo "core.ac_over_p_v = $&ac_op"
echo "core.q_sn_nc = $&qsn"
echo "core.q_sp_nc = $&qsp"
.endc
.end
