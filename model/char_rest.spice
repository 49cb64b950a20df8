model char_rest: tank shunt and VDC2 clamp currents, and the quiescent currents of the blocks around the core
.include @HEADER@
.include @NETLIST@
.include @STDCELLS@

* rails and reference; the selectors are ideal here, because their outputs float at DC
Vr1 r1 0 3.0
Vr2 r2 0 1.2
Vref0 vr0 0 {vref}
Rref vr0 vref 1k

* tank shunt on
Vsh ash 0 1.2
Xsh ash r1 r2 0 msh vref r2 r1 ovp
Bmsh msh 0 V = min(v(ash), 0)

* VDC2 clamp, the tank shunt off
Vvc v2c 0 1.2
Xvc v2c r1 v2c 0 0 vref 0 r1 ovp

* quiescent: the blocks around the core at rest, AC above VDC2
Vq1 r1 q1 0
Vq2 r2 q2 0
Vqa aq 0 1.4
Xqb q1 0 qap qan qr1 qr2 qck bias
Xqap qap qap 0 0 sg13_hv_nmos w=2u l=2u
Xqan qan qan 0 0 sg13_hv_nmos w=2u l=2u
Xqd1 q1 q2 vref qf1 qx1 0 div1
Xqd2 q2 qf2 0 div2
Xqc1 qf1 qx1 q1 q2 0 qr1 qv1 regcmp feedback_length=1692u
Xqc2 qf2 vref q1 q2 0 qr2 qv2 regcmp
Xqck aq q2 q1 0 qck qclk clkrec
Xqsu q1 q2 0 vref 0 qfpn qrstn startup
Xqov aq q1 q2 0 0 vref 0 qfpn ovp
Xqb1 qen q2 q2 0 sg13g2_buf_4
Xqb2 qov 0 q2 0 sg13g2_buf_4
Xqb3 qfr 0 q2 0 sg13g2_buf_4
Xqb4 qh4 0 q2 0 sg13g2_buf_1
Xqb5 qh3 0 q2 0 sg13g2_buf_1
Xqb6 qh2 0 q2 0 sg13g2_buf_1
Xqb7 qh1 0 q2 0 sg13g2_buf_1
Xqb8 qh0 0 q2 0 sg13g2_buf_1
Xqb9 qts 0 q2 0 sg13g2_buf_1

* the start-up detector released, as in the steady decks
.nodeset v(xqsu.low1)=0 v(xqsu.low2)=0
.options rshunt=1e10

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let iq1 = i(vq1)
let iq2 = i(vq2)
let rstn = v(qrstn)
echo "iq1_a = $&iq1"
echo "iq2_a = $&iq2"
echo "rstn_v = $&rstn"
dc vsh -0.6 3.4 0.1
let cur = -i(vsh)
wrdata tank_shunt.txt cur
dc vvc 1.25 1.33 0.0025
let cur = -i(vvc)
wrdata vdc2_clamp.txt cur
.endc
.end
