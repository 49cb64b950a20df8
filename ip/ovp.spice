* ovp.spice - ALNOR over-voltage protection: tank shunt, VDC2 clamp, AC clamp.
* Ports: ac vdc1 vdc2 gnd vref s_ovp fp_n
*   s_ovp : 0..VDC2 from the controller, high = tank shunt on (P4, freewheel)
*   fp_n  : 0..VDC1 from startup, low = passive: the shunt is forced off
*   vref  : 0.6 V, gate loads only
* (1) Tank shunt MTK (AC to VDC2, bidirectional NMOS, 500u/0.45u): on when
*     s_ovp AND fp_n, or when the AC clamp (3) trips. Gate at VDC1 when on:
*     Vgs about 1.8 V with the body effect of VDC2, R_on 5.6-6.2 ohm (tt),
*     so a 16-20 mA coil current leaves 90-125 mV peak for clkrec (R3;
*     clkrec resolves 20 mV at tt). Measured in bench/blk_ovp.spice.
*     s_ovp reaches VDC1 levels through a cross-coupled level shifter (no
*     static current). Gate pulled to ground by MGD and by a 2 Mohm rhigh
*     when unpowered.
* (2) VDC2 clamp and shunt regulator: a compensated divider of VDC2 (ratio
*     0.4876, set point 1.23 V mean = VREF/0.4876) against vref in an OTA
*     that drives the shunt MSH (VDC2 to GND, 600u/0.45u, 11 mA at about
*     Vgs 0.95 V). CC (3 pF, VDC2 to the gate) is a fast feed-forward path:
*     the gate follows VDC2 spikes at once, while the OTA sets the level.
*     The set point is 1.23 V, not the 1.30 V first planned: in the whole
*     receiver SN's half-cycle brings more charge than VDC2's loads take
*     (the tank and the coil's zero-mean voltage set it, not SN; docs/notes.md)
*     and the VDC2 window cannot stop it, so this regulator carries the
*     difference in steady state (run function tt, schematic: VDC2 mean
*     1.33 V with the set point at 1.29 V and a 1.5 uA OTA that settled in
*     microseconds). OTA branches at 6 uA (was 1.5) so that it follows
*     within about 0.3 us.
* (3) AC clamp: AC peaks at VDC1 plus SP's drop, so it is held near 3.5 V by
*     keeping VDC1 below 3.25 V: a VDC1 divider against vref trips at 3.25 V
*     (releases at 3.20 V, hysteresis by MSWA shorting RSA while idle) and
*     shorts the tank (sheds the surplus in forced passive). It acts without
*     the logic and regardless of fp_n; it never trips in regulation.
* Self-biased (no ib): MBP diode and RBIAS (2 Mohm) give about 1 uA at VDC1 3 V.
* Idle current (tt, estimate): bias 1 + clamp OTA 24 (tail 12, two output
* branches at 6) + dividers 1.1 + 1.0 + AC comparator 2, about 29 uA.
.subckt ovp ac vdc1 vdc2 gnd vref s_ovp fp_n
* ---- bias ----
XMBP pbo pbo vdc1 vdc1 sg13_hv_pmos w=1u l=2u
XRBIAS pbo gnd gnd rhigh w=1u l=1411u
* ---- (2) VDC2 clamp ----
* divider 0.615 / 0.585 Mohm, ratio 413/847 = 0.4876; compensation
* C_top/C_bot = R_bot/R_top = 0.952
XRT2 vdc2 fbo gnd rhigh w=1u l=434u
XRB2 fbo gnd gnd rhigh w=1u l=413u
XCT2 vdc2 fbo cap_cmim w=17.75u l=17.75u
XCB2 fbo gnd cap_cmim w=18.2u l=18.2u
* amplifier: symmetrical OTA so that the gate can swing up to VDC1 (a
* PMOS-pair output at a 0.6 V input tops out near 1.2 V, too low for 11 mA).
* tail 12 uA, PMOS pair 10u/1u (low offset), NMOS diodes A3/A4; A4's current
* reaches gsh through A5 and the PMOS mirror A6/A7 (pull-up), A3's through A8
* (pull-down): fbo above vref -> gsh up. 6 uA a branch.
XT1 t1 pbo vdc1 vdc1 sg13_hv_pmos w=12u l=2u
XA1 am1 fbo t1 t1 sg13_hv_pmos w=10u l=1u
XA2 am2 vref t1 t1 sg13_hv_pmos w=10u l=1u
XA3 am1 am1 gnd gnd sg13_hv_nmos w=2u l=2u
XA4 am2 am2 gnd gnd sg13_hv_nmos w=2u l=2u
XA5 pm am2 gnd gnd sg13_hv_nmos w=2u l=2u
XA6 pm pm vdc1 vdc1 sg13_hv_pmos w=2u l=2u
XA7 gsh pm vdc1 vdc1 sg13_hv_pmos w=2u l=2u
XA8 gsh am1 gnd gnd sg13_hv_nmos w=2u l=2u
* feed-forward from VDC2 to the shunt gate
XCC vdc2 gsh cap_cmim w=45u l=45u
* (no resistive pull-down here: its current would need amplifier imbalance,
* i.e. clamp error; A8 holds the gate low whenever VDC1 is up)
* the shunt, 60 fingers
XMSH vdc2 gsh gnd gnd sg13_hv_nmos w=600u l=0.45u ng=60
* ---- (3) AC clamp: VDC1 over-voltage comparator ----
* divider 2.44 / 0.552 / 0.011 Mohm: trip 3.25 V (RSA shorted), release 3.20 V
XRTA vdc1 da gnd rhigh w=1u l=1720u
XRBA da sa gnd rhigh w=1u l=389.5u
XRSA sa gnd gnd rhigh w=1u l=7.5u
XMSWA sa cy gnd gnd sg13_hv_nmos w=1u l=1u
* comparator: tail 1 uA, PMOS pair 4u/1u, NMOS mirror; da > vref -> cx high
XT2 t2 pbo vdc1 vdc1 sg13_hv_pmos w=1u l=2u
XC1 c3 da t2 t2 sg13_hv_pmos w=4u l=1u
XC2 cx vref t2 t2 sg13_hv_pmos w=4u l=1u
XC3 c3 c3 gnd gnd sg13_hv_nmos w=1u l=2u
XC4 cx c3 gnd gnd sg13_hv_nmos w=1u l=2u
* stage 2: cy low while over-voltage (1 uA load)
XC5 cy cx gnd gnd sg13_hv_nmos w=1u l=2u
XC6 cy pbo vdc1 vdc1 sg13_hv_pmos w=1u l=2u
* trigb = cy restored to full logic levels (low = clamp on)
XI1P trg cy vdc1 vdc1 sg13_hv_pmos w=1u l=0.4u
XI1N trg cy gnd gnd sg13_hv_nmos w=0.5u l=0.45u
XI2P trgb trg vdc1 vdc1 sg13_hv_pmos w=1u l=0.4u
XI2N trgb trg gnd gnd sg13_hv_nmos w=0.5u l=0.45u
* ---- (1) tank shunt control ----
* s_ovp inverse on VDC2
XS1P sb s_ovp vdc2 vdc2 sg13_hv_pmos w=1u l=0.4u
XS1N sb s_ovp gnd gnd sg13_hv_nmos w=0.5u l=0.45u
* cross-coupled level shifter to VDC1: lsb = s_ovp at VDC1 level
XL1N lsa s_ovp gnd gnd sg13_hv_nmos w=4u l=0.45u
XL2N lsb sb gnd gnd sg13_hv_nmos w=4u l=0.45u
XL1P lsa lsb vdc1 vdc1 sg13_hv_pmos w=0.5u l=1u
XL2P lsb lsa vdc1 vdc1 sg13_hv_pmos w=0.5u l=1u
* nen = NAND(lsb, fp_n): low = shunt requested and allowed
XE1P nen lsb vdc1 vdc1 sg13_hv_pmos w=1u l=0.4u
XE2P nen fp_n vdc1 vdc1 sg13_hv_pmos w=1u l=0.4u
XE1N nen lsb e1 gnd sg13_hv_nmos w=1u l=0.45u
XE2N e1 fp_n gnd gnd sg13_hv_nmos w=1u l=0.45u
* gp = NAND(nen, trgb): high = shunt on (request or AC clamp)
XG1P gp nen vdc1 vdc1 sg13_hv_pmos w=2u l=0.4u
XG2P gp trgb vdc1 vdc1 sg13_hv_pmos w=2u l=0.4u
XG1N gp nen g1 gnd sg13_hv_nmos w=2u l=0.45u
XG2N g1 trgb gnd gnd sg13_hv_nmos w=2u l=0.45u
* two-inverter taper to the 0.6 pF gate
XD1P gpb gp vdc1 vdc1 sg13_hv_pmos w=8u l=0.4u
XD1N gpb gp gnd gnd sg13_hv_nmos w=4u l=0.45u
XD2P gtk gpb vdc1 vdc1 sg13_hv_pmos w=40u l=0.4u ng=4
XMGD gtk gpb gnd gnd sg13_hv_nmos w=20u l=0.45u ng=2
XRGT gtk gnd gnd rhigh w=1u l=1411u
* the tank shunt, 50 fingers
XMTK ac gtk vdc2 gnd sg13_hv_nmos w=200u l=0.45u ng=20
.ends ovp
