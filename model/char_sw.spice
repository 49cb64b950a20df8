model char_sw: the core's switch, diode and tank clamp currents and the tank and output capacitances
.include @HEADER@
.include @NETLIST@

* rails; the selectors are ideal here, because their outputs float at DC
Vr1 r1 0 3.0
Vr1b r1b 0 2.0
Vr2 r2 0 1.2

* SN on, gate at VDC1 3.0 V and 2.0 V
Vsn1 asn1 0 0
Xsn1 asn1 0 msn1 r1 r2 r1 r1 sw_n
Bmsn1 msn1 0 V = min(v(asn1), 0)
Vsn2 asn2 0 0
Xsn2 asn2 0 msn2 r1b r2 r1b r1b sw_n
Bmsn2 msn2 0 V = min(v(asn2), 0)

* SP on, gate at GND, VDC1 3.0 V and 2.0 V
Vsp1 asp1 0 3.0
Xsp1 asp1 r1 mxp1 r2 0 r1 r1 0 mxp1 sw_p
Bmxp1 mxp1 0 V = max(v(asp1), v(r1))
Vsp2 asp2 0 2.0
Xsp2 asp2 r1b mxp2 r2 0 r1b r1b 0 mxp2 sw_p
Bmxp2 mxp2 0 V = max(v(asp2), v(r1b))

* passive doubling: SN and SP as diodes, VDC1 at 2.0 V
Vpn apn 0 0
Xpn apn 0 mpn r1b r2 0 0 sw_n
Bmpn mpn 0 V = min(v(apn), 0)
Vpp app 0 2.0
Xpp app r1b mpp r2 0 0 0 0 mpp sw_p
Bmpp mpp 0 V = max(v(app), v(r1b))

* SN off in normal running: its junction below ground
Vjn ajn 0 0
Xjn ajn 0 mjn r1 r2 0 r1 sw_n
Bmjn mjn 0 V = min(v(ajn), 0)

* tank clamp on, SP off
Vcl acl 0 1.2
Xcl acl r1 mcl r2 0 0 r1 r1 mcl sw_p
Bmcl mcl 0 V = max(v(acl), v(r1))

* capacitances at the carrier, C_RX and CL1 as ip/alnor.spice places them
Vcx cx 0 dc 0 ac 1
XCx cx 0 @C_RX@
Vc1 c1 0 dc 0 ac 1
XC1 c1 0 @C_L1@
Vc2 c2 0 dc 1.2 ac 1
XC2 c2 0 cl2

* a 10 Gohm leak on every node, as in the receiver decks
.options rshunt=1e10

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let w = 2*pi*13.56e6

* switches on
dc vsn1 -0.1 0.1 0.02
let cur = -i(vsn1)
wrdata sn_on_3v0.txt cur
dc vsn2 -0.1 0.1 0.02
let cur = -i(vsn2)
wrdata sn_on_2v0.txt cur
dc vsp1 2.9 3.1 0.02
let cur = -i(vsp1)
wrdata sp_on_3v0.txt cur
dc vsp2 1.9 2.1 0.02
let cur = -i(vsp2)
wrdata sp_on_2v0.txt cur

* diodes and the tank clamp
dc vpn -1.4 0 0.05
let cur = -i(vpn)
wrdata sn_passive.txt cur
dc vpp 2.0 3.4 0.05
let cur = -i(vpp)
wrdata sp_passive.txt cur
dc vjn -1.4 0 0.05
let cur = -i(vjn)
wrdata sn_junction.txt cur
dc vcl 1.2 4.0 0.05
let cur = -i(vcl)
wrdata tank_clamp.txt cur

* capacitances, CL2 over its bias
ac lin 1 13.56e6 13.56e6
let c = abs(imag(i(vcx)))/w
echo "crx_f = $&c"
let c = abs(imag(i(vc1)))/w
echo "cl1_f = $&c"
foreach vb 0.0 0.2 0.4 0.6 0.8 1.0 1.2 1.4
  alter vc2 dc = $vb
  ac lin 1 13.56e6 13.56e6
  let c = abs(imag(i(vc2)))/w
  echo "cl2_f = $vb $&c"
end
.endc
.end
