* ovp: tank shunt, VDC2 clamp and AC clamp
.subckt ovp ac vdc1 vdc2 gnd vmin vref s_ovp fp_n
* bias, about 1 uA at VDC1 3 V
XMBP pbo pbo vdc1 vdc1 sg13_hv_pmos w=1u l=2u
XRBIAS pbo gnd gnd rhigh w=1u l=1411u

* VDC2 clamp divider
* 7.9 Mohm, so the clamp draws about 0.16 uA from VDC2 while idle. Ratio
* 0.4688 puts VREF at 1.280 V; compensated (C_top/C_bot = R_bot/R_top).
XRT2 vdc2 fbo gnd rhigh w=1u l=2952u
XRB2 fbo gnd gnd rhigh w=1u l=2605u
XCT2 vdc2 fbo cap_cmim w=34.1u l=34.1u
XCB2 fbo gnd cap_cmim w=36.3u l=36.3u

* VDC2 clamp amplifier
* fbo above vref raises o1. CC lets o1 follow VDC2's fast steps, and the
* amplifier sets the level.
XT1 t1 pbo vdc1 vdc1 sg13_hv_pmos w=5u l=2u
XA1 am1 fbo t1 t1 sg13_hv_pmos w=10u l=1u
XA2 o1 vref t1 t1 sg13_hv_pmos w=10u l=1u
XA3 am1 am1 gnd gnd sg13_hv_nmos w=2u l=2u
XA4 o1 am1 gnd gnd sg13_hv_nmos w=2u l=2u
XCC vdc2 o1 cap_cmim w=11u l=11u

* shunt gate drive
* o1 sets a current that a 1:200 mirror copies into the shunt. The gate is
* then a low-impedance node that rises at once on a large error, and the
* diode holds it at GND while the clamp is idle.
XMT md o1 gnd gnd sg13_hv_nmos w=20u l=0.45u ng=2
XMPD md md vdc1 vdc1 sg13_hv_pmos w=8u l=1u
XMPM gsh md vdc1 vdc1 sg13_hv_pmos w=8u l=1u
XMDIO gsh gsh gnd gnd sg13_hv_nmos w=6u l=0.45u
* bleed, so that leakage through the mirror stays off the shunt (fast_hot)
XRBL gsh gnd gnd rhigh w=1u l=1411u

* VDC2 shunt
XMSH shunt_drain gsh gnd gnd sg13_hv_nmos w=1200u l=0.45u ng=120
RSH shunt_drain vdc2 0.01                                   ; estimated drain-strap resistance

* AC clamp: VDC1 comparator
* divider 2.44 / 0.552 / 0.011 Mohm, trip 3.25 V with RSA shorted, release 3.20 V
XRTA vdc1 da gnd rhigh w=1u l=1720u
XRBA da sa gnd rhigh w=1u l=389.5u
XRSA sa gnd gnd rhigh w=1u l=7.5u
XMSWA sa cy gnd gnd sg13_hv_nmos w=1u l=1u
XT2 t2 pbo vdc1 vdc1 sg13_hv_pmos w=1u l=2u
XC1 c3 da t2 t2 sg13_hv_pmos w=4u l=1u
XC2 cx vref t2 t2 sg13_hv_pmos w=4u l=1u
XC3 c3 c3 gnd gnd sg13_hv_nmos w=1u l=2u
XC4 cx c3 gnd gnd sg13_hv_nmos w=1u l=2u
XC5 cy cx gnd gnd sg13_hv_nmos w=1u l=2u
XC6 cy pbo vdc1 vdc1 sg13_hv_pmos w=1u l=2u

* AC clamp trigger, low = on
XI1P trg cy vdc1 vdc1 sg13_hv_pmos w=1u l=0.4u
XI1N trg cy gnd gnd sg13_hv_nmos w=0.5u l=0.45u
XI2P trgb trg vdc1 vdc1 sg13_hv_pmos w=1u l=0.4u
XI2N trgb trg gnd gnd sg13_hv_nmos w=0.5u l=0.45u

* s_ovp to VDC1 levels
XS1P sb s_ovp vdc2 vdc2 sg13_hv_pmos w=1u l=0.4u
XS1N sb s_ovp gnd gnd sg13_hv_nmos w=0.5u l=0.45u
XL1N lsa s_ovp gnd gnd sg13_hv_nmos w=4u l=0.45u
XL2N lsb sb gnd gnd sg13_hv_nmos w=4u l=0.45u
XL1P lsa lsb vdc1 vdc1 sg13_hv_pmos w=0.5u l=1u
XL2P lsb lsa vdc1 vdc1 sg13_hv_pmos w=0.5u l=1u

* shunt request, gated by fp_n
XE1P nen lsb vdc1 vdc1 sg13_hv_pmos w=1u l=0.4u
XE2P nen fp_n vdc1 vdc1 sg13_hv_pmos w=1u l=0.4u
XE1N nen lsb e1 gnd sg13_hv_nmos w=1u l=0.45u
XE2N e1 fp_n gnd gnd sg13_hv_nmos w=1u l=0.45u

* request or AC clamp
XG1P gp nen vdc1 vdc1 sg13_hv_pmos w=2u l=0.4u
XG2P gp trgb vdc1 vdc1 sg13_hv_pmos w=2u l=0.4u
XG1N gp nen g1 gnd sg13_hv_nmos w=2u l=0.45u
XG2N g1 trgb gnd gnd sg13_hv_nmos w=2u l=0.45u

* gate driver, off-gate to VMIN
* The logic stays on VDC1 and GND. AC is tied to VDC2 whenever the shunt is
* on, so VMIN is then at GND and a 0 V gate keeps the VMIN pull-down off.
XD1P gpb gp vdc1 vdc1 sg13_hv_pmos w=8u l=0.4u
XD1N gpb gp gnd gnd sg13_hv_nmos w=4u l=0.45u
XD2P gtk gpb vdc1 vdc1 sg13_hv_pmos w=40u l=0.4u ng=4
XMGD gtk gpb vmin gnd sg13_hv_nmos w=20u l=0.45u ng=2
XRGT gtk vmin gnd rhigh w=1u l=1411u

* tank shunt
XMTK ac gtk tank_source gnd sg13_hv_nmos w=200u l=0.45u ng=20
RTK tank_source vdc2 0.01                                   ; estimated source-strap resistance
.ends ovp
