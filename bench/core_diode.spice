core_diode: the core as an open-loop doubler with the coil, charges per conduction at a fixed hold code
* The rails are held near 3.0 V / 1.2 V by the full loads and bench sources
* through 20 ohm, soft enough that both switches conduct open loop. The
* figures cover the last four carrier periods of a 1 us run.
* The input level vdd, the kit's model lines and the cells (link, core and
* its leaf cells, vmax_sel, vmin_sel) come from a header placed ahead of the
* deck, as bench/blk_hold.spice writes them out; the code is set by sed.
Vpar pv 0 {vdd}
.param enp=1 code=0

* coil, EMF and the core
Xlink acl vdc2 link vin={vdd} cref={alnor_cref}
Vic acl ac 0
Xcore acc vdc1c vdc2 0 vmax vmin en_p h4 h3 h2 h1 h0 fp_n ib_ap ib_an core
Vcp vdc1c vdc1 0
Vca ac acc 0
Xvmx ac vdc1 vmax vmax_sel
Xvmn ac 0 vmin vmin_sel

* tank and output capacitors
XCrx ac vdc2 cap_cmim w=30u l=30u m=377
XCl1 vdc1 vdc2 cap_cmim w=30u l=30u m=1481
XCl2 vdc2 0 cap_cmim w=30u l=30u m=1481

* full loads and rail holders
RL1 vdc1 0 1.5k
RL2 vdc2 0 480
Vs1 s1 0 3.0
Rs1 s1 vdc1 20
Vs2 s2 0 1.2
Rs2 s2 vdc2 20

* static controls at VDC2 levels
Een1 en_p 0 vdc2 0 {enp}
Eh0 h0 0 vdc2 0 {code-2*floor(code/2)}
Eh1 h1 0 vdc2 0 {floor(code/2)-2*floor(code/4)}
Eh2 h2 0 vdc2 0 {floor(code/4)-2*floor(code/8)}
Eh3 h3 0 vdc2 0 {floor(code/8)-2*floor(code/16)}
Eh4 h4 0 vdc2 0 {floor(code/16)-2*floor(code/32)}
Rfp vdc1 fp_n 1k

* bias currents from VDC1
Iap vdc1 xap 5u
Rap xap ib_ap 10k
Ian vdc1 xan 5u
Ran xan ib_an 10k

.ic v(vdc1)=3.0 v(vdc2)=1.2 v(ac)=1.2 v(vmax)=3.0 v(vmin)=0
.options method=gear reltol=1e-3
.tran 0.1n 1u
.save v(ac) v(vdc1) v(vdc2) v(pv) i(Vic) i(Vcp) i(Vca) i(Vs1) i(Vs2) v(xcore.in_p) v(xcore.xsn.sns)
.save @n.xcore.xsp.xmcl.nsg13_hv_nmos[ids]

.control
set num_threads=1
run
let tp = 1/13.56e6
let t2 = 1e-6
let t1 = t2 - 4*tp
let ac_min = 0
let ac_max = 0
meas tran ac_min min v(ac) from=$&t1 to=$&t2
meas tran ac_max max v(ac) from=$&t1 to=$&t2

* SN from its source strap, SP at the core's vdc1 pin while AC is near VDC1
let isn = v(xcore.xsn.sns)/0.01
let snf = (isn lt 0) * (-isn)
let snr = (isn gt 0) * isn
let hp = v(ac) gt (v(vdc1) - 0.2)
let isp = i(Vcp)
let spf = hp * (isp gt 0) * isp
let spr = hp * (isp lt 0) * (-isp)
let q_snf = 0
let q_snr = 0
let q_spf = 0
let q_spr = 0
meas tran q_snf integ snf from=$&t1 to=$&t2
meas tran q_snr integ snr from=$&t1 to=$&t2
meas tran q_spf integ spf from=$&t1 to=$&t2
meas tran q_spr integ spr from=$&t1 to=$&t2

* the tank clamp from its drain current, while AC is high (ids is unsigned)
let icl = @n.xcore.xsp.xmcl.nsg13_hv_nmos[ids]
let clf = hp * (icl gt 0) * icl
let q_cl = 0
meas tran q_cl integ clf from=$&t1 to=$&t2

let i_sn_forward_peak = 0
let i_sn_reverse_peak = 0
meas tran i_sn_forward_peak max snf from=$&t1 to=$&t2
meas tran i_sn_reverse_peak max snr from=$&t1 to=$&t2

* powers: into the rectifier at the coil node, into the loads, from the bench
let pin = (v(ac) - v(vdc2)) * i(Vic)
let pl = v(vdc1)*v(vdc1)/1.5k + v(vdc2)*v(vdc2)/480
let pb = -(v(vdc1)*i(Vs1) + v(vdc2)*i(Vs2))
let e_in = 0
let e_l = 0
let e_b = 0
meas tran e_in integ pin from=$&t1 to=$&t2
meas tran e_l integ pl from=$&t1 to=$&t2
meas tran e_b integ pb from=$&t1 to=$&t2
let i_sn_forward_peak = i_sn_forward_peak*1e3
let i_sn_reverse_peak = i_sn_reverse_peak*1e3
let pce = 100*(e_l - e_b)/e_in
let pinmw = e_in/(t2 - t1)*1e3
let qsnf = q_snf/4*1e9
let qsnr = q_snr/4*1e9
let qspf = q_spf/4*1e9
let qspr = q_spr/4*1e9
let qcl = q_cl/4*1e9
echo "core.q_sn_forward_nc = $&qsnf"
echo "core.q_sn_reverse_nc = $&qsnr"
echo "core.q_sp_forward_nc = $&qspf"
echo "core.q_sp_reverse_nc = $&qspr"
echo "core.q_clamp_nc = $&qcl"
echo "core.i_sn_forward_peak_ma = $&i_sn_forward_peak"
echo "core.i_sn_reverse_peak_ma = $&i_sn_reverse_peak"
echo "core.ac_min_v = $&ac_min"
echo "core.ac_max_v = $&ac_max"
echo "core.pce_pct = $&pce"
echo "core.p_in_mw = $&pinmw"
.endc
.end
