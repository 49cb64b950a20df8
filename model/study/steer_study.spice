ALNOR steering-hold study - idealised switches with the core's delays (not the product)
.param vin=2.2 il1=2e-3 il2=2.5e-3 th1d=1.85 th2=1.205 von=0.3 vpon=0.1 vpoff=0.02
.param crx=485p cl2=10n rsn=2.5 rsp=3.6 rsh=15 tstop=10u
.param f0=13.56e6 lrx=270n rrx=0.767 rref=140 cref=510.2p
.param w0={2*3.141592653589793*f0}
.param aa={w0*rref*cref}
.param emf={vin*sqrt((rrx+rref/(1+aa*aa))**2+(w0*lrx-rref*aa/(1+aa*aa))**2)*sqrt(1+aa*aa)/rref}

* coil and tank
Vemf n1 vdc2 sin(0 {emf} {f0})
Lrx n1 n2 {lrx}
Rrx n2 acl {rrx}
Vic acl ac 0
Crx ac vdc2 {crx}
Dsub 0 ac djn
.model djn d(is=1e-13 n=1.05)

* rails and loads
CL1 vdc1 vdc2 2n
CL2 vdc2 0 {cl2}
Vil1 vdc1 l1 0
RL1 l1 0 {3/il1}
Vil2 vdc2 l2 0
RL2 l2 0 {1.2/il2}

* switches
Vmsn 0 sna 0
Ssn sna ac sng 0 swn
Vmsp ac spa 0
Ssp spa vdc1 spg 0 swp
Ssh ac vdc2 ovp 0 swh
Dcl ac clv dcl
Vcl clv 0 3.5
.model swn sw(vt=0.5 vh=0.1 ron={rsn} roff=1e9)
.model swp sw(vt=0.5 vh=0.1 ron={rsp} roff=1e9)
.model swh sw(vt=0.5 vh=0.1 ron={rsh} roff=1e9)
.model dcl d(is=1e-12 n=0.05 rs=3)

* comparators
Bclk bclk 0 V = v(ac) > v(vdc2) ? 1 : 0
Bf1 bf1 0 V = v(vdc1)-v(vdc2) > th1d ? 1 : 0
Bf2 bf2 0 V = v(vdc2) > th2 ? 1 : 0
Bsna bsna 0 V = v(ac) < von ? 1 : 0
Bneg bneg 0 V = v(ac) < 0 ? 1 : 0
Bspa bspa 0 V = v(ac) > v(vdc1)+vpon ? 1 : 0
Bspr bspr 0 V = v(ac) > v(vdc1)+vpoff ? 1 : 0
Aadc [bclk bf1 bf2 bsna bneg bspa bspr] [dclk dvfb1 dvfb2 dsna dneg dspa dspr] adcb
.model adcb adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)

* controller and timing
Actl [dclk dvfb1 dvfb2 dsna dneg dspa dspr] [dsn dsp dovp dc4 dc3 dc2 dc1 dc0] ctl
.model ctl d_cosim(simulation="ivlng" sim_args=["steer_ctrl.vvp" @ARGS@] delay=1p)
Adac [dsn dsp dovp dc4 dc3 dc2 dc1 dc0] [sng spg ovp c4 c3 c2 c1 c0] dacb
.model dacb dac_bridge(out_low=0 out_high=1 t_rise=0.2n t_fall=0.2n)
Bcode code 0 V = 16*v(c4)+8*v(c3)+4*v(c2)+2*v(c1)+v(c0)

.ic v(vdc1)=3.0 v(vdc2)=1.2
.control
set num_threads=1
option numdgt=7
save v(vdc1) v(vdc2) v(ac) i(vic) i(vil1) i(vil2) i(vmsn) v(sng) v(code) v(ovp)
tran 0.05n {tstop} 0 0.05n uic
let vdc1 = v(vdc1)
let vdc2 = v(vdc2)
let ac = v(ac)
let icoil = i(vic)
let il1 = i(vil1)
let il2 = i(vil2)
let isn = i(vmsn)
let sng = v(sng)
let code = v(code)
let ovp = v(ovp)
set wr_singlescale
set wr_vecnames
wrdata study.dat vdc1 vdc2 ac icoil il1 il2 isn sng code ovp
.endc
.end
