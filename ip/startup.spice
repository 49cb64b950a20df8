* startup.spice - ALNOR rail detector: reset and forced passive.
* Ports: vdc1 vdc2 gnd fp_req fp_n rstn
*   fp_req : 0..VDC2 from the controller, high = request forced passive
*   fp_n   : 0..VDC1, LOW = passive doubling (switches as diodes, shunt off);
*            low while the detector holds reset OR fp_req is high;
*            rhigh pull-down keeps it low when unpowered or half-powered
*   rstn   : 0..VDC2, LOW = controller in reset; from the rail detector alone
* Release when VDC1 > 2.0 V AND VDC2 > 1.1 V; reset again when VDC1 < 1.7 V
* OR VDC2 < 0.8 V. Self-contained (no ib): each detector is an NMOS (MD1,
* MD2) whose gate sits on a rhigh divider of its rail, against a weak
* always-on PMOS pull-up; it trips where the divided rail reaches the NMOS
* threshold at about 0.1 uA (about 0.6 V). Hysteresis: while a rail is low its
* detector output d is high and MSW shorts the bottom segment RS of the
* divider (lower ratio, higher rising threshold); once the rail is up, RS is
* in (higher ratio, lower falling threshold).
*   det 1 ratios: rising 0.324 (trip 0.65 V at 2.0 V), falling 0.357 (0.61 V at 1.7 V)
*   det 2 ratios: rising 0.645, falling 0.887 (trip about 0.71 V: its
*   pull-up runs from the full VDC1)
* The thresholds follow the NMOS threshold (no reference here): expect about
* +-0.1 V (VDC2) and +-0.2 V (VDC1) over corners and temperature.
* Measured (bench/blk_startup.spice, tt): release VDC1 1.98 V, VDC2 1.11 V;
* reset VDC1 1.63 V, VDC2 0.79 V; 4.2 uA. slow_cold: 2.33 / 1.95 V, 1.24 /
* 0.88 V; fast_hot: VDC2 0.95 / 0.68 V, VDC1 below 1.5 V (not resolved by the
* bench) - the Vth-based thresholds move too much over corners (open item).
* Current (tt, rails up): dividers 1.0 + 1.0 uA, pull-ups about 0.2 uA,
* rstn / fp_n pull-downs 0.1 + 0.3 uA.
.subckt startup vdc1 vdc2 gnd fp_req fp_n rstn
* ---- detector 1: VDC1 ----
* RT 1.98 Mohm, RB 0.95 Mohm, RS 0.15 Mohm (rhigh 1u wide, ~1417 ohm/um)
XRT1 vdc1 a1 gnd rhigh w=1u l=1397u
XRB1 a1 s1 gnd rhigh w=1u l=670u
XRS1 s1 gnd gnd rhigh w=1u l=107u
XMSW1 s1 d1 gnd gnd sg13_hv_nmos w=1u l=1u
XMD1 d1 a1 gnd gnd sg13_hv_nmos w=2u l=2u
XMP1 d1 gnd vdc1 vdc1 sg13_hv_pmos w=0.5u l=40u
* d1 follows a rising VDC1 at once (the pull-up is nA at low VDC1), so the
* logic reads 'rail low' during any ramp
XCU1 vdc1 d1 cap_cmim w=7u l=7u
* ---- detector 2: VDC2 ----
* RT 0.135 Mohm, RB 0.245 Mohm, RS 0.82 Mohm
XRT2 vdc2 a2 gnd rhigh w=1u l=95u
XRB2 a2 s2 gnd rhigh w=1u l=173u
XRS2 s2 gnd gnd rhigh w=1u l=579u
XMSW2 s2 d2 gnd gnd sg13_hv_nmos w=1u l=1u
XMD2 d2 a2 gnd gnd sg13_hv_nmos w=2u l=2u
XMP2 d2 gnd vdc1 vdc1 sg13_hv_pmos w=0.5u l=40u
XCU2 vdc1 d2 cap_cmim w=7u l=7u
* ---- logic on VDC1 ----
* ok = NOR(d1, d2): high when both rails are up
XNP1 n1 d1 vdc1 vdc1 sg13_hv_pmos w=1u l=0.4u
XNP2 ok d2 n1 vdc1 sg13_hv_pmos w=1u l=0.4u
XNN1 ok d1 gnd gnd sg13_hv_nmos w=0.5u l=0.45u
XNN2 ok d2 gnd gnd sg13_hv_nmos w=0.5u l=0.45u
* rst = NOT ok (high = reset)
XIP1 rst ok vdc1 vdc1 sg13_hv_pmos w=1u l=0.4u
XIN1 rst ok gnd gnd sg13_hv_nmos w=0.5u l=0.45u
* fp_req (VDC2 level) sensed as qb = NOT fp_req on VDC1: ratioed, a weak
* long PMOS against MQ; draws current only while fp_req is high
XMQ qb fp_req gnd gnd sg13_hv_nmos w=1u l=0.45u
XMQP qb gnd vdc1 vdc1 sg13_hv_pmos w=0.5u l=20u
* fp_n = ok AND qb: NAND then inverter
XAP1 nf ok vdc1 vdc1 sg13_hv_pmos w=1u l=0.4u
XAP2 nf qb vdc1 vdc1 sg13_hv_pmos w=1u l=0.4u
XAN1 nf ok m1 gnd sg13_hv_nmos w=1u l=0.45u
XAN2 m1 qb gnd gnd sg13_hv_nmos w=1u l=0.45u
XFP fp_n nf vdc1 vdc1 sg13_hv_pmos w=4u l=0.4u
XFN fp_n nf gnd gnd sg13_hv_nmos w=2u l=0.45u
* ---- rstn on VDC2: inverter of rst (VDC1 level in, VDC2 level out) ----
XRP rstn rst vdc2 vdc2 sg13_hv_pmos w=2u l=0.4u
XRN rstn rst gnd gnd sg13_hv_nmos w=1u l=0.45u
* ---- default pull-downs, 10 Mohm ----
XRPD1 fp_n gnd gnd rhigh w=1u l=7000u
XRPD2 rstn gnd gnd rhigh w=1u l=7000u
.ends startup
