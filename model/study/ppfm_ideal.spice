ALNOR PPFM trade study - idealised receiver (NOT the product)
* A study model for the design notes (doc/notes.md, trade study): ideal
* switches, near-ideal diodes and XSPICE flip-flops stand for the power core,
* the comparators and the controller, so that the control law, the limiter of
* the disabled half-cycle and the P4 shunt can be compared in seconds.  The
* coil is the bench's (bench/link.spice).  Parameters: vin (V peak at the
* coil node), il1 il2 (loads), th1 th2 (rail thresholds, sampled on CLK's
* rising edge for VDC1 and P4, falling edge for VDC2), rsh (P4 shunt, ohm),
* coff (clamp-mode offset, V), p4 (1: P4 on when both rails are full),
* spon (SP's turn-on overshoot above VDC1 when enabled, V), vcl2 (a VDC2
* peak clamp to ground through 5 ohm above this level; 9 = none).
* Run: model/study/sweep.sh (prints one line per case).
.include ../../bench/link.spice
.param vin=2.2 il1=2e-3 il2=2.5e-3 th1=3.05 th2=1.16 rsh=15 coff=0.3 p4=1 spon=0 vcl2=9
Xl acl vdc2 link vin={vin} crx=510.8p
Vic acl ac 0
Crx ac vdc2 510.8p
CL1 vdc1 vdc2 2n
CL2 vdc2 0 2n
RL1 vdc1 0 {3/il1}
RL2 vdc2 0 {1.2/il2}
.model dsw d(is=1e-12 n=0.05 rs=2)
* SP: enabled path (switch + near-ideal diode), clamp path with +coff offset
Vspo ac spo0 {spon}
Sp spo0 sp1 enp 0 swm
Dp sp1 vdc1 dsw
Vpo ac pc1 {coff}
Dpc pc1 vdc1 dsw
* SN
Sn snx ac enn 0 swm
Dn 0 snx dsw
Vno nc1 ac {coff}
Dnc 0 nc1 dsw
* shunt
Ssh ac vdc2 sovp 0 swsh
* VDC2 peak clamp (an ideal switch to ground above vcl2)
Scl2 vdc2 0 vdc2 0 swcl
.model swcl sw(vt={vcl2} vh=0.002 ron=5 roff=1e9)
.model swm sw(vt=0.5 vh=0.1 ron=0.01 roff=1e9)
.model swsh sw(vt=0.5 vh=0.1 ron={rsh} roff=1e9)
* comparators -> digital
Bclk ca 0 V = v(ac)-v(vdc2) > 0 ? 1 : 0
Bf1 f1 0 V = v(vdc1) > th1 ? 1 : 0
Bf2 f2 0 V = v(vdc2) > th2 ? 1 : 0
Aadc [ca f1 f2] [dclk dvfb1 dvfb2] adcb
.model adcb adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
Ainv1 dvfb1 nvfb1 inv1
Ainv2 dvfb2 nvfb2 inv1
Vp4 p4v 0 {p4}
Aad4 [p4v] [dp4] adcb
Aand [dvfb1 dvfb2 dp4] both and1
Aick dclk nclk inv1
.model inv1 d_inverter(rise_delay=1p fall_delay=1p)
.model and1 d_and(rise_delay=1p fall_delay=1p)
Aff1 nvfb1 dclk zero zero denp nq1 dff1
Aff2 nvfb2 nclk zero zero denn nq2 dff1
Aff3 both dclk zero zero dsovp nq3 dff1
.model dff1 d_dff(clk_delay=1p set_delay=1p reset_delay=1p)
Vone onev 0 1
Aad2 [onev] [one] adcb
Vzer zerv 0 0
Aad3 [zerv] [zero] adcb
Adac [denp denn dsovp] [enp enn sovp] dacb
.model dacb dac_bridge(out_low=0 out_high=1 t_rise=1p t_fall=1p)
.ic v(vdc1)=3.0 v(vdc2)=1.2
* output power into the two load resistors
Bpo po 0 V = v(vdc1)*v(vdc1)*il1/3 + v(vdc2)*v(vdc2)*il2/1.2
.control
set num_threads=1
tran 0.05n 8u 0 0.1n uic
* figures over 54 carrier periods from 4 us
meas tran m1 avg v(vdc1) from=4u to=7.9823u
meas tran m2 avg v(vdc2) from=4u to=7.9823u
meas tran mn2 min v(vdc2) from=4u to=8u
meas tran mx2 max v(vdc2) from=4u to=8u
meas tran acmin min v(ac) from=4u to=8u
meas tran acmax max v(ac) from=4u to=8u
let pin = (v(ac)-v(vdc2))*i(vic)
meas tran pinm avg pin from=4u to=7.9823u
meas tran pom avg v(po) from=4u to=7.9823u
let pce = pom/pinm*100
echo "pce = $&pce"
meas tran fp4 avg v(sovp) from=4u to=7.9823u
meas tran fenp avg v(enp) from=4u to=7.9823u
meas tran fenn avg v(enn) from=4u to=7.9823u
.endc
.end
