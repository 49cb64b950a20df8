model char_core: the active-diode comparators' trips and delays, SN's hold step, the energy of each switching and the coil's EMF
.include @HEADER@
.include @NETLIST@

* Each comparator sees AC from a source and drives its switch, whose power
* terminals all sit on one rail (SN's drain at GND, SP's and the tank
* clamp's at VDC1), so no channel current flows and the rails' energy is
* that of the comparator, the driver and the gate. The selectors are the
* real ones: VMAX lags AC, and the forward bias of the n-well moves SP's
* trip. First the slow ramps for
* the static trips, then 100 ns cycles at the receiver's slopes for the
* delays (function tt and pce fast_hot): AC falls at 0.22 V/ns to -0.2 V
* and rises at 13 mV/ns through SN's reversal trip; it rises at 0.18 V/ns
* to 0.35 V past VDC1 and falls back at 20 mV/ns.

* bias, own supply
Vb vb 0 3.0
Xbias vb 0 ib_ap ib_an ib_r1 ib_r2 ib_ck bias
XLr1 ib_r1 ib_r1 0 0 sg13_hv_nmos w=2u l=2u
XLr2 ib_r2 ib_r2 0 0 sg13_hv_nmos w=2u l=2u
XLck ib_ck ib_ck 0 0 sg13_hv_nmos w=2u l=2u

* SN: slow ramp 0.5 -> -0.2 -> 0.5 V at 1 mV/ns, then three cycles from
* 1.6 us: code 0, code 31, and code 0 with AC kept above the reversal trip
* (the arm latch then sets on its delay)
Vn1 n1 0 3.0
Vn2 n2 0 1.2
Vna na 0 pwl(0 1.2 50n 0.5 750n -0.2 1450n 0.5 1500n 1.2
+ 1600n 1.2 1606.4n -0.2 1615n -0.2 1641.9n 0.15 1660n 0.15 1663n 0.4 1668n 1.2
+ 1700n 1.2 1706.4n -0.2 1715n -0.2 1741.9n 0.15 1760n 0.15 1763n 0.4 1768n 1.2
+ 1800n 1.2 1805.2n 0.05 1850n 0.05 1860n 0.4 1865n 1.2 1900n 1.2)
Xnmin na 0 nmin vmin_sel
Vh31 h31 0 pwl(0 0 1690n 0 1691n 1.2 1780n 1.2 1781n 0)
Xan na 0 nmin n1 n2 h31 h31 h31 h31 h31 ib_an out_n acmp_n
Xsn 0 0 nmin n1 n2 out_n n1 sw_n

* SP and the tank clamp: slow ramps 2.9 -> 3.3 -> 2.9 V with EN_P high and
* 3.2 -> 3.6 -> 3.2 V with it low, then cycles from 1.9 us: two with EN_P
* high to 3.35 V (the second one measured), one with it low to 3.65 V
Vp1 p1 0 3.0
Vp2 p2 0 1.2
Vpa pa 0 pwl(0 2.9 400n 3.3 800n 2.9 900n 3.2 1300n 3.6 1700n 3.2 1800n 1.2
+ 1900n 1.2 1911.9n 3.35 1931.9n 2.95 1940n 1.2
+ 2000n 1.2 2011.9n 3.35 2031.9n 2.95 2040n 1.2
+ 2100n 1.2 2113.6n 3.65 2128.6n 3.35 2135n 1.2 2200n 1.2)
Ven en_p 0 pwl(0 1.2 850n 1.2 851n 0 1850n 0 1851n 1.2 2090n 1.2 2091n 0)
Xpmax pa p1 pmax vmax_sel
Xap pa p1 pmax p2 0 en_p ib_ap out_p out_c arm_p acmp_p
Xsp p1 p1 pmax p1 0 out_p p1 out_c arm_p sw_p

* the coil's EMF, as the receiver decks set it from VIN
.include @ROOT@/bench/link.spice
Xlink lk 0 link vin={vdd} cref={alnor_cref}
Rlk lk 0 1e9

.ic v(pmax)=3.0 v(nmin)=0 v(xap.firedb)=3.0
.options method=gear rshunt=1e10
.tran 0.05n 2200n 0 1n

.control
set num_threads=1
run
let vh = 1.5

* SN's trips: the turn-on comparator (node a) and the reversal comparator (node b)
meas tran sn_on_v find v(na) when v(xan.a)=vh rise=1 from=50n to=750n
meas tran sn_on_up_v find v(na) when v(xan.a)=vh fall=1 from=750n to=1450n
meas tran sn_rev_v find v(na) when v(xan.b)=vh fall=1 from=750n to=1450n

* SN's delays: AC through a trip to SN's gate through VDC1 / 2
meas tran t_on1 when v(na)=$&sn_on_v fall=1 from=1600n
meas tran t_g1 when v(xsn.g)=vh rise=1 from=1600n
meas tran t_r1 when v(na)=$&sn_rev_v rise=1 from=1610n
meas tran t_f1 when v(xsn.g)=vh fall=1 from=1610n
meas tran t_r2 when v(na)=$&sn_rev_v rise=1 from=1710n
meas tran t_f2 when v(xsn.g)=vh fall=1 from=1710n
meas tran t_on3 when v(na)=$&sn_on_v fall=1 from=1800n
meas tran t_f3 when v(xsn.g)=vh fall=1 from=1800n
let sn_on_delay = t_g1 - t_on1
let sn_off_delay = t_f1 - t_r1
let sn_step = (t_f2 - t_r2 - sn_off_delay)/31
let sn_arm_delay = t_f3 - t_on3 - sn_off_delay
echo "sn_on_v = $&sn_on_v"
echo "sn_on_up_v = $&sn_on_up_v"
echo "sn_rev_v = $&sn_rev_v"
echo "sn_on_delay_s = $&sn_on_delay"
echo "sn_off_delay_s = $&sn_off_delay"
echo "sn_step_s = $&sn_step"
echo "sn_arm_delay_s = $&sn_arm_delay"

* SP's trip and the clamp's, as offsets from VDC1
meas tran sp_up_v find v(pa) when v(out_p)=vh rise=1 from=0n to=400n
meas tran sp_down_v find v(pa) when v(out_p)=vh fall=1 from=400n to=800n
meas tran cl_up_v find v(pa) when v(out_c)=vh rise=1 from=900n to=1300n
meas tran cl_down_v find v(pa) when v(out_c)=vh fall=1 from=1300n to=1700n
let sp_on_v = sp_up_v - 3.0
let sp_off_v = sp_down_v - 3.0
let clamp_on_v = cl_up_v - 3.0
let clamp_off_v = cl_down_v - 3.0
echo "sp_on_v = $&sp_on_v"
echo "sp_off_v = $&sp_off_v"
echo "clamp_on_v = $&clamp_on_v"
echo "clamp_off_v = $&clamp_off_v"

* SP's delays to its gate through VDC1 / 2, the clamp's to its gate
meas tran t_pu when v(pa)=$&sp_up_v rise=1 from=2000n
meas tran t_pg when v(xsp.g)=vh fall=1 from=2000n
meas tran t_pd when v(pa)=$&sp_down_v fall=1 from=2013n
meas tran t_pr when v(xsp.g)=vh rise=1 from=2013n
meas tran t_cu when v(pa)=$&cl_up_v rise=1 from=2100n
meas tran t_cg when v(xsp.gc)=vh rise=1 from=2100n
meas tran t_cd when v(pa)=$&cl_down_v fall=1 from=2115n
meas tran t_cr when v(xsp.gc)=vh fall=1 from=2115n
let sp_on_delay = t_pg - t_pu
let sp_off_delay = t_pr - t_pd
let clamp_on_delay = t_cg - t_cu
let clamp_off_delay = t_cr - t_cd
echo "sp_on_delay_s = $&sp_on_delay"
echo "sp_off_delay_s = $&sp_off_delay"
echo "clamp_on_delay_s = $&clamp_on_delay"
echo "clamp_off_delay_s = $&clamp_off_delay"

* energy from every source of each side, per cycle and at rest (the last
* 30 ns of a cycle)
let pn = -v(n1)*i(vn1) - v(n2)*i(vn2) - v(na)*i(vna)
let pp = -v(p1)*i(vp1) - v(p2)*i(vp2) - v(pa)*i(vpa)
meas tran sn_cycle_j integ pn from=1600n to=1700n
meas tran sn_rest_w avg pn from=1670n to=1700n
meas tran sp_cycle_j integ pp from=2000n to=2100n
meas tran sp_rest_w avg pp from=2070n to=2100n
meas tran clamp_cycle_j integ pp from=2100n to=2200n
echo "sn_cycle_j = $&sn_cycle_j"
echo "sn_rest_w = $&sn_rest_w"
echo "sp_cycle_j = $&sp_cycle_j"
echo "sp_rest_w = $&sp_rest_w"
echo "clamp_cycle_j = $&clamp_cycle_j"

* EMF peak from its RMS over the first period
meas tran emf_rms rms v(xlink.n1) from=0 to=73.7463n
let emf = emf_rms*sqrt(2)
echo "emf_v = $&emf"
.endc
.end
