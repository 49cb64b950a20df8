* blk_ctrl - the phase controller in the transient: ctrl_io (synthesised gate
* netlist in d_cosim, bridges, kit sg13g2_buf_4 output buffers on VDC2)
* driven from bench sources through 1 kohm with 0.2 to 2 ns edges.
*
* Checks the controller's rules edge by edge and prints (figures ctrl.NAME
* when the bench is named ctrl; the sign-off tool adds the bench's name):
*   errors = N         rule violations (0: pass)
*   checks = N         rule checks made
*   release_edge = k   rising edge at which fp_req fell after reset (7)
*   voh_vdc2_low = V   s_ovp's high level with VDC2 at 1.08 V
*   min_vdc2 = V       lowest VDC2 while the logic runs
* Known answers: every output has its own rule and vfb1 / vfb2 have different
* patterns (7 and 5 carrier periods), so any swapped port of the d_cosim
* binding shows as errors (the proof of the bit mapping).
*
* Stimulus, in carrier periods k (rising CLK edge k at td + k*T, 13.56 MHz):
*   k < 4.25   rstn low (reset)      4.25  rstn rises; release at edge 7
*   30.25      TM = 01 (forced passive) until 36.25; release at edge 37
*   44.25      TM = 10 with the clock running until 50.25; release at 51
*   55.25      rstn low for one period; release at edge 59
*   68.5       last clock edge: the clock source stops (NP pulses)
*   70.25      TM = 10 (no clock), 75.25 TM = 11, 78.25-79.25 rstn low,
*              82.25 TM = 00 (held passive, no clock); VDC2 1.2 -> 1.08 V at 71
* Window inputs move only at quarter periods, away from both clock edges.
* Max step 0.5 ns for CI time (about 15 s); the same deck with a 0.05 ns max
* step (as in whole-receiver runs, about 2 min) passed by hand too.
*
* Hand run (the sign-off tool substitutes $ROOT itself):
*   rtl/build.sh vvp
*   mkdir -p /tmp/run && cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit /tmp/run/
*   sed "s|\$ROOT|$PWD|g" bench/blk_ctrl.spice > /tmp/run/blk_ctrl.spice
*   cd /tmp/run && PDK=ihp-sg13g2 ngspice -b blk_ctrl.spice

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/ip/ctrl_io.spice

* The co-simulated logic: the card lives in the deck so that $ROOT is
* substituted; delay = the logic's clock-to-output (see ip/ctrl_io.spice).
.model ctrl_cosim d_cosim (simulation="ivlng" sim_args=["$ROOT/build/ctrl/ctrl.vvp"] delay=0.2n)

.param vlog=1.2 T={1/13.56e6} td=100n

* VDC2: bench supply through 1 ohm; steps to 1.08 V (slow logic corner) at k = 71
Vsup vsup 0 pwl(0 {vlog} {td+71*T} {vlog} {td+71.5*T} 1.08)
Rsup vsup vdc2 1

* CLK (clkrec's output): 0.2 ns edges, 69 pulses then stopped
Vclk clk_s 0 pulse(0 {vlog} {td} 0.2n 0.2n {T/2-0.2n} {T} 69)
Rclk clk_s clk 1k
* windows: transitions at quarter periods
Vfb1 vfb1_s 0 pulse(0 {vlog} {td+6.25*T} 0.5n 0.5n {3*T-0.5n} {7*T})
Rfb1 vfb1_s vfb1 1k
Vfb2 vfb2_s 0 pulse(0 {vlog} {td+4.75*T} 0.5n 0.5n {2*T-0.5n} {5*T})
Rfb2 vfb2_s vfb2 1k
* rail detector's reset, 2 ns edges
Vrst rstn_s 0 pwl(0 0 {td+4.25*T} 0 {td+4.25*T+2n} {vlog}
+ {td+55.25*T} {vlog} {td+55.25*T+2n} 0 {td+56.25*T} 0 {td+56.25*T+2n} {vlog}
+ {td+78.25*T} {vlog} {td+78.25*T+2n} 0 {td+79.25*T} 0 {td+79.25*T+2n} {vlog})
Rrst rstn_s rstn 1k
* test-mode pins, 2 ns edges
Vtm1 tm1_s 0 pwl(0 0 {td+44.25*T} 0 {td+44.25*T+2n} {vlog} {td+50.25*T} {vlog} {td+50.25*T+2n} 0
+ {td+70.25*T} 0 {td+70.25*T+2n} {vlog} {td+82.25*T} {vlog} {td+82.25*T+2n} 0)
Rtm1 tm1_s tm1 1k
Vtm0 tm0_s 0 pwl(0 0 {td+30.25*T} 0 {td+30.25*T+2n} {vlog} {td+36.25*T} {vlog} {td+36.25*T+2n} 0
+ {td+75.25*T} 0 {td+75.25*T+2n} {vlog} {td+82.25*T} {vlog} {td+82.25*T+2n} 0)
Rtm0 tm0_s tm0 1k

Xctrl clk vfb1 vfb2 rstn tm1 tm0 en_p en_n s_ovp fp_req test vdc2 0 ctrl_io

* each output loaded by a kit inverter on VDC2 (the next stage's input)
Xl1 en_p_l en_p vdc2 0 sg13g2_inv_2
Xl2 en_n_l en_n vdc2 0 sg13g2_inv_2
Xl3 s_ovp_l s_ovp vdc2 0 sg13g2_inv_2
Xl4 fp_req_l fp_req vdc2 0 sg13g2_inv_2
Xl5 test_l test vdc2 0 sg13g2_inv_2

.save v(clk) v(vfb1) v(vfb2) v(rstn) v(tm1) v(tm0) v(en_p) v(en_n) v(s_ovp) v(fp_req) v(test) v(vdc2)

.control
set num_threads=1
option seed=1
tran 0.1n 6.37u 0 0.5n
meas tran min_vdc2 min v(vdc2)
linearize v(clk) v(vfb1) v(vfb2) v(rstn) v(tm1) v(tm0) v(en_p) v(en_n) v(s_ovp) v(fp_req) v(test) v(vdc2)

* dt must equal the tran command's tstep (linearize's grid)
let dt = 0.1e-9
let T = 1/13.56e6
let td = 100e-9
let errors = 0
let checks = 0

* --- rising edges in normal running: en_p = !vfb1, s_ovp = vfb1 and vfb2,
* --- fp_req low, test low (vfb sampled 5 ns before the edge, outputs 5 ns after)
compose kr values 8 30 38 44 52 55 60 68
let r = 0
while r lt 8
  let k = kr[r]
  let kend = kr[r+1]
  while k le kend
    let ib = floor((td + k*T - 5e-9)/dt + 0.5)
    let ia = floor((td + k*T + 5e-9)/dt + 0.5)
    let f1 = v(vfb1)[ib] gt 0.6
    let f2 = v(vfb2)[ib] gt 0.6
    let h = v(vdc2)[ia]/2
    let ep = v(en_p)[ia] gt h
    let so = v(s_ovp)[ia] gt h
    let fr = v(fp_req)[ia] gt h
    let te = v(test)[ia] gt h
    let bad = (ep eq f1) + (so ne (f1 and f2)) + (fr ne 0) + (te ne 0)
    if bad gt 0
      echo FAIL rising edge $&k: vfb $&f1 $&f2 en_p $&ep s_ovp $&so fp_req $&fr test $&te
    end
    let errors = errors + (bad gt 0)
    let checks = checks + 1
    let k = k + 1
  end
  let r = r + 2
end

* --- falling edges in normal running: en_n = !vfb2
compose kf values 7 29 37 43 51 54 59 68
let r = 0
while r lt 8
  let k = kf[r]
  let kend = kf[r+1]
  while k le kend
    let ib = floor((td + (k+0.5)*T - 5e-9)/dt + 0.5)
    let ia = floor((td + (k+0.5)*T + 5e-9)/dt + 0.5)
    let f2 = v(vfb2)[ib] gt 0.6
    let en = v(en_n)[ia] gt v(vdc2)[ia]/2
    if en eq f2
      echo FAIL falling edge $&k: vfb2 $&f2 en_n $&en
    end
    let errors = errors + (en eq f2)
    let checks = checks + 1
    let k = k + 1
  end
  let r = r + 1
  let r = r + 1
end

* --- release edges: passive before, P1 with fp_req low after
compose krel values 7 37 51 59
let r = 0
while r lt 4
  let k = krel[r]
  let ip = floor((td + (k-0.5)*T)/dt + 0.5)
  let ib = floor((td + k*T - 5e-9)/dt + 0.5)
  let ia = floor((td + k*T + 5e-9)/dt + 0.5)
  let h = v(vdc2)[ia]/2
  let bad = (v(fp_req)[ip] lt h) + (v(fp_req)[ib] lt h) + (v(fp_req)[ia] gt h)
  let bad = bad + (v(en_p)[ia] lt h) + (v(en_n)[ia] lt h) + (v(s_ovp)[ia] gt h)
  if bad gt 0
    echo FAIL release at edge $&k
  end
  let errors = errors + (bad gt 0)
  let checks = checks + 1
  let r = r + 1
end

* --- static samples: k, then expected en_p en_n s_ovp fp_req, and test
* --- (0, 1, or 2 = equal to vfb1, 3 = equal to vfb2)
* reset (rstn low), forced passive, freewheel with and without clock,
* TM = 00 without clock
compose ks values 1.5 3.5 55.6 78.6 31.7 33.5 35.5 44.35 45.5 46.1 47.6 49.9 50.5
+ 70.5 71.5 72.5 73.5 74.5 75.5 76.5 77.5 79.5 80.5 81.5 82.6 83.5 84.5
compose xp values 1 1 1 1 1 1 1 0 0 0 0 0 1 0 0 0 0 0 0 0 0 0 0 0 1 1 1
compose xn values 1 1 1 1 1 1 1 0 0 0 0 0 1 0 0 0 0 0 0 0 0 0 0 0 1 1 1
compose xs values 0 0 0 0 0 0 0 1 1 1 1 1 0 1 1 1 1 1 1 1 1 1 1 1 0 0 0
compose xf values 1 1 1 1 1 1 1 0 0 0 0 0 1 0 0 0 0 0 0 0 0 0 0 0 1 1 1
compose xt values 0 0 0 3 0 0 0 2 2 2 2 2 0 2 2 2 2 2 3 3 3 3 3 3 0 0 0
let ns = length(ks)
let r = 0
while r lt ns
  let k = ks[r]
  let ia = floor((td + k*T)/dt + 0.5)
  let h = v(vdc2)[ia]/2
  let ep = v(en_p)[ia] gt h
  let en = v(en_n)[ia] gt h
  let so = v(s_ovp)[ia] gt h
  let fr = v(fp_req)[ia] gt h
  let te = v(test)[ia] gt h
  let f1 = v(vfb1)[ia] gt 0.6
  let f2 = v(vfb2)[ia] gt 0.6
  let tx = xt[r]
  if tx eq 2
    let tx = f1
  end
  if tx eq 3
    let tx = f2
  end
  let bad = (ep ne xp[r]) + (en ne xn[r]) + (so ne xs[r]) + (fr ne xf[r]) + (te ne tx)
  if bad gt 0
    echo FAIL sample k=$&k: en_p $&ep en_n $&en s_ovp $&so fp_req $&fr test $&te (test exp $&tx)
  end
  let errors = errors + (bad gt 0)
  let checks = checks + 1
  let r = r + 1
end

* --- which rising edge released fp_req after the first reset (expected 7)
let i = floor((td + 4.25*T)/dt + 0.5)
let rel = -1
let imax = floor(6.3e-6/dt)
while rel lt 0
  let i = i + 1
  if i gt imax
    let rel = 99
  end
  if v(fp_req)[i] lt v(vdc2)[i]/2
    let rel = floor((i*dt - td)/T)
  end
end
if rel ne 7
  let errors = errors + 1
  echo FAIL release after reset at edge $&rel
end

let voh = v(s_ovp)[floor((td + 77*T)/dt + 0.5)]
echo "checks = $&checks"
echo "release_edge = $&rel"
echo "voh_vdc2_low = $&voh"
echo "errors = $&errors"
.endc
.end
