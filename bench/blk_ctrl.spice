* blk_ctrl: the controller in the transient, known answers on every output

* Hand runs at tt (VDC2 1.2 V) and at slow_cold with VDC2 at 0.85 V:
*   sh rtl/build.sh vvp
*   mkdir -p /tmp/run && cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit /tmp/run/
*   sed -e "s|\$ROOT|$PWD|g" -e "s|\$PDK_ROOT|$PDK_ROOT|g" bench/blk_ctrl.spice > /tmp/run/blk_ctrl.spice
*   sed -e "s|\$ROOT|$PWD|g" -e "s|\$PDK_ROOT|$PDK_ROOT|g" -e "s/mos_tt/mos_ss/" -e "s/vlog=1.2/vlog=0.85/"
*     -e "s/temp=27/temp=-20/" bench/blk_ctrl.spice > /tmp/run/blk_ctrl_low.spice
*   cd /tmp/run && PDK=ihp-sg13g2 ngspice -b blk_ctrl.spice

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/ip/ctrl_io.spice
.model ctrl_cosim d_cosim (simulation="ivlng" sim_args=["$ROOT/build/ctrl/ctrl.vvp"] delay=0.2n)
.options temp=27

.param vlog=1.2 T={1/13.56e6} td=100n

* supply
Vsup vsup 0 {vlog}
Rsup vsup vdc2 1

* CLK: 69 periods, then stopped
Vclk clk_s 0 pulse(0 {vlog} {td} 0.2n 0.2n {T/2-0.2n} {T} 69)
Rclk clk_s clk 1k

* Windows: vfb1 moves a quarter period before each rising edge, vfb2 a
* quarter period after it, so each is stable at the edge that samples it.
Vfb1 vfb1_s 0 pwl(
+ 0 0 {td+4.75*T} {0} {td+4.75*T+0.5n} {vlog} {td+5.75*T} {vlog} {td+5.75*T+0.5n} {0} {td+9.75*T}
+ {0} {td+9.75*T+0.5n} {vlog} {td+10.75*T} {vlog} {td+10.75*T+0.5n} {0} {td+12.75*T} {0}
+ {td+12.75*T+0.5n} {vlog} {td+13.75*T} {vlog} {td+13.75*T+0.5n} {0} {td+18.75*T} {0}
+ {td+18.75*T+0.5n} {vlog} {td+31.75*T} {vlog} {td+31.75*T+0.5n} {0} {td+32.75*T} {0}
+ {td+32.75*T+0.5n} {vlog} {td+35.75*T} {vlog} {td+35.75*T+0.5n} {0} {td+36.75*T} {0}
+ {td+36.75*T+0.5n} {vlog} {td+39.75*T} {vlog} {td+39.75*T+0.5n} {0} {td+40.75*T} {0}
+ {td+40.75*T+0.5n} {vlog} {td+41.75*T} {vlog} {td+41.75*T+0.5n} {0} {td+42.75*T} {0}
+ {td+42.75*T+0.5n} {vlog} {td+44.75*T} {vlog} {td+44.75*T+0.5n} {0} {td+45.75*T} {0}
+ {td+45.75*T+0.5n} {vlog} {td+46.75*T} {vlog} {td+46.75*T+0.5n} {0} {td+48.75*T} {0}
+ {td+48.75*T+0.5n} {vlog} {td+49.75*T} {vlog} {td+49.75*T+0.5n} {0} {td+50.75*T} {0}
+ {td+50.75*T+0.5n} {vlog} {td+51.75*T} {vlog} {td+51.75*T+0.5n} {0} {td+52.75*T} {0}
+ {td+52.75*T+0.5n} {vlog} {td+57.75*T} {vlog} {td+57.75*T+0.5n} {0} {td+62.75*T} {0}
+ {td+62.75*T+0.5n} {vlog} {td+63.75*T} {vlog} {td+63.75*T+0.5n} {0} {td+64.75*T} {0}
+ {td+64.75*T+0.5n} {vlog} {td+65.75*T} {vlog} {td+65.75*T+0.5n} {0} {td+66.75*T} {0}
+ {td+66.75*T+0.5n} {vlog} {td+68.75*T} {vlog} {td+68.75*T+0.5n} {0} {td+69.75*T} {0}
+ {td+69.75*T+0.5n} {vlog} {td+71.75*T} {vlog} {td+71.75*T+0.5n} {0} {td+73.75*T} {0}
+ {td+73.75*T+0.5n} {vlog} {td+75.75*T} {vlog} {td+75.75*T+0.5n} {0} {td+77.75*T} {0}
+ {td+77.75*T+0.5n} {vlog} {td+79.75*T} {vlog} {td+79.75*T+0.5n} {0} {td+81.75*T} {0}
+ {td+81.75*T+0.5n} {vlog} {td+83.75*T} {vlog} {td+83.75*T+0.5n} {0} {td+85.75*T} {0}
+ {td+85.75*T+0.5n} {vlog})
Rfb1 vfb1_s vfb1 1k
Vfb2 vfb2_s 0 pwl(
+ 0 0 {td+0.25*T} {0} {td+0.25*T+0.5n} {vlog} {td+2.25*T} {vlog} {td+2.25*T+0.5n} {0} {td+3.25*T}
+ {0} {td+3.25*T+0.5n} {vlog} {td+4.25*T} {vlog} {td+4.25*T+0.5n} {0} {td+6.25*T} {0}
+ {td+6.25*T+0.5n} {vlog} {td+10.25*T} {vlog} {td+10.25*T+0.5n} {0} {td+11.25*T} {0}
+ {td+11.25*T+0.5n} {vlog} {td+23.25*T} {vlog} {td+23.25*T+0.5n} {0} {td+24.25*T} {0}
+ {td+24.25*T+0.5n} {vlog} {td+27.25*T} {vlog} {td+27.25*T+0.5n} {0} {td+29.25*T} {0}
+ {td+29.25*T+0.5n} {vlog} {td+33.25*T} {vlog} {td+33.25*T+0.5n} {0} {td+36.25*T} {0}
+ {td+36.25*T+0.5n} {vlog} {td+37.25*T} {vlog} {td+37.25*T+0.5n} {0} {td+40.25*T} {0}
+ {td+40.25*T+0.5n} {vlog} {td+42.25*T} {vlog} {td+42.25*T+0.5n} {0} {td+43.25*T} {0}
+ {td+43.25*T+0.5n} {vlog} {td+47.25*T} {vlog} {td+47.25*T+0.5n} {0} {td+48.25*T} {0}
+ {td+48.25*T+0.5n} {vlog} {td+49.25*T} {vlog} {td+49.25*T+0.5n} {0} {td+53.25*T} {0}
+ {td+53.25*T+0.5n} {vlog} {td+54.25*T} {vlog} {td+54.25*T+0.5n} {0} {td+56.25*T} {0}
+ {td+56.25*T+0.5n} {vlog} {td+58.25*T} {vlog} {td+58.25*T+0.5n} {0} {td+64.25*T} {0}
+ {td+64.25*T+0.5n} {vlog} {td+65.25*T} {vlog} {td+65.25*T+0.5n} {0} {td+66.25*T} {0}
+ {td+66.25*T+0.5n} {vlog} {td+67.25*T} {vlog} {td+67.25*T+0.5n} {0} {td+69.25*T} {0}
+ {td+69.25*T+0.5n} {vlog} {td+70.25*T} {vlog} {td+70.25*T+0.5n} {0} {td+71.25*T} {0}
+ {td+71.25*T+0.5n} {vlog} {td+72.25*T} {vlog} {td+72.25*T+0.5n} {0} {td+73.25*T} {0}
+ {td+73.25*T+0.5n} {vlog} {td+74.25*T} {vlog} {td+74.25*T+0.5n} {0} {td+75.25*T} {0}
+ {td+75.25*T+0.5n} {vlog} {td+76.25*T} {vlog} {td+76.25*T+0.5n} {0} {td+77.25*T} {0}
+ {td+77.25*T+0.5n} {vlog} {td+78.25*T} {vlog} {td+78.25*T+0.5n} {0} {td+79.25*T} {0}
+ {td+79.25*T+0.5n} {vlog} {td+80.25*T} {vlog} {td+80.25*T+0.5n} {0} {td+81.25*T} {0}
+ {td+81.25*T+0.5n} {vlog} {td+82.25*T} {vlog} {td+82.25*T+0.5n} {0} {td+83.25*T} {0}
+ {td+83.25*T+0.5n} {vlog} {td+84.25*T} {vlog} {td+84.25*T+0.5n} {0} {td+85.25*T} {0}
+ {td+85.25*T+0.5n} {vlog} {td+86.25*T} {vlog} {td+86.25*T+0.5n} {0} {td+87.25*T} {0}
+ {td+87.25*T+0.5n} {vlog})
Rfb2 vfb2_s vfb2 1k

* reset: low until 4.25 periods, then pulses at 55.25 and 78.25 (no clock)
Vrst rstn_s 0 pwl(0 0 {td+4.25*T} 0 {td+4.25*T+2n} {vlog}
+ {td+55.25*T} {vlog} {td+55.25*T+2n} 0 {td+56.25*T} 0 {td+56.25*T+2n} {vlog}
+ {td+78.25*T} {vlog} {td+78.25*T+2n} 0 {td+79.25*T} 0 {td+79.25*T+2n} {vlog})
Rrst rstn_s rstn 1k

* TM: 01 from 30.25 to 36.25, 10 from 44.25 to 50.25 and from 70.25, 11
* from 75.25, 00 from 82.25
Vtm1 tm1_s 0 pwl(0 0 {td+44.25*T} 0 {td+44.25*T+2n} {vlog} {td+50.25*T} {vlog} {td+50.25*T+2n} 0
+ {td+70.25*T} 0 {td+70.25*T+2n} {vlog} {td+82.25*T} {vlog} {td+82.25*T+2n} 0)
Rtm1 tm1_s tm1 1k
Vtm0 tm0_s 0 pwl(0 0 {td+30.25*T} 0 {td+30.25*T+2n} {vlog} {td+36.25*T} {vlog} {td+36.25*T+2n} 0
+ {td+75.25*T} 0 {td+75.25*T+2n} {vlog} {td+82.25*T} {vlog} {td+82.25*T+2n} 0)
Rtm0 tm0_s tm0 1k

Xctrl clk vfb1 vfb2 rstn tm1 tm0 en_p hold4 hold3 hold2 hold1 hold0 s_ovp fp_req test vdc2 0 ctrl_io

* loads: one kit inverter each
Xl0 en_p_l en_p vdc2 0 sg13g2_inv_2
Xl1 hold4_l hold4 vdc2 0 sg13g2_inv_1
Xl2 hold3_l hold3 vdc2 0 sg13g2_inv_1
Xl3 hold2_l hold2 vdc2 0 sg13g2_inv_1
Xl4 hold1_l hold1 vdc2 0 sg13g2_inv_1
Xl5 hold0_l hold0 vdc2 0 sg13g2_inv_1
Xl6 s_ovp_l s_ovp vdc2 0 sg13g2_inv_2
Xl7 fp_req_l fp_req vdc2 0 sg13g2_inv_2
Xl8 test_l test vdc2 0 sg13g2_inv_1

.save v(clk) v(vfb1) v(vfb2) v(en_p) v(hold4) v(hold3) v(hold2) v(hold1) v(hold0)
+ v(s_ovp) v(fp_req) v(test) v(vdc2) i(Vsup)

.control
set num_threads=1
option seed=1
tran 0.1n 6.6u 0 0.5n
meas tran min_vdc2 min v(vdc2)
meas tran i_sup avg i(Vsup) from=0.5u to=5u
* delays at VDC2/2: en_p falls at rising edge 10, hold3 rises at falling edge 7
let vhalf = v(vdc2)[0]/2
meas tran tpd_en_p trig v(clk) val=vhalf rise=11 targ v(en_p) val=vhalf fall=1
meas tran tpd_hold trig v(clk) val=vhalf fall=8 targ v(hold3) val=vhalf rise=1
linearize v(en_p) v(hold4) v(hold3) v(hold2) v(hold1) v(hold0) v(s_ovp) v(fp_req) v(test) v(vdc2)

* Expected outputs 0.1 and 0.6 periods after each rising edge, from the
* controller's rules on this stimulus. The hold codes differ in every bit
* pair, so any swapped output of the d_cosim binding shows as errors.
compose ks values 0.1 0.6 1.1 1.6 2.1 2.6 3.1 3.6 4.1 4.6 5.1 5.6 6.1 6.6 7.1 7.6 8.1 8.6 9.1 9.6
+ 10.1 10.6 11.1 11.6 12.1 12.6 13.1 13.6 14.1 14.6 15.1 15.6 16.1 16.6 17.1 17.6 18.1 18.6 19.1
+ 19.6 20.1 20.6 21.1 21.6 22.1 22.6 23.1 23.6 24.1 24.6 25.1 25.6 26.1 26.6 27.1 27.6 28.1 28.6
+ 29.1 29.6 30.1 30.6 31.1 31.6 32.1 32.6 33.1 33.6 34.1 34.6 35.1 35.6 36.1 36.6 37.1 37.6 38.1
+ 38.6 39.1 39.6 40.1 40.6 41.1 41.6 42.1 42.6 43.1 43.6 44.1 44.6 45.1 45.6 46.1 46.6 47.1 47.6
+ 48.1 48.6 49.1 49.6 50.1 50.6 51.1 51.6 52.1 52.6 53.1 53.6 54.1 54.6 55.1 55.6 56.1 56.6 57.1
+ 57.6 58.1 58.6 59.1 59.6 60.1 60.6 61.1 61.6 62.1 62.6 63.1 63.6 64.1 64.6 65.1 65.6 66.1 66.6
+ 67.1 67.6 68.1 68.6 69.1 69.6 70.1 70.6 71.1 71.6 72.1 72.6 73.1 73.6 74.1 74.6 75.1 75.6 76.1
+ 76.6 77.1 77.6 78.1 78.6 79.1 79.6 80.1 80.6 81.1 81.6 82.1 82.6 83.1 83.6 84.1 84.6 85.1 85.6
+ 86.1 86.6 87.1 87.6
compose xp values 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0 0 1 1 1 1 0 0 1 1 1 1 1 1 1 1 1 1 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1 1 1 1 1 0 0 0 0 1 1 0 0 1 1 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 1 1 1 1 1 0 0 0 0 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0 0 1 1 0 0 1 1 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 0 0 0 0 0 0 1 1 1 1 1 1 1 1 1 1 1
compose xh values 20 20 20 20 20 20 20 20 20 20 20 20 20 20 20 26 26 30 30 31 31 25 25 29 29 30 30
+ 30 30 31 31 31 31 31 31 31 31 31 31 31 31 31 31 31 31 31 31 29 29 31 31 31 31 31 31 29 29 28 28 31
+ 31 31 31 30 30 30 30 30 30 30 30 30 30 30 30 24 24 20 20 16 16 24 24 25 25 21 21 26 26 0 0 0 0 0 0
+ 0 0 0 0 0 0 24 24 18 18 14 14 22 22 17 17 20 20 20 20 20 20 20 20 14 14 10 10 6 6 2 2 0 0 6 6 2 2
+ 7 7 3 3 2 2 2 2 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 20 20 0 0 0 0 0 0 20 20 20 20 20 20 20 20 20 20 20
compose xs values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 1
+ 1 1 1 1 1 1 1 0 0 1 1 1 1 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1
+ 1 1 1 1 1 1 1 1 1 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0 0 1 1 1 1 1 1 0 0 0 0 0 0 0 0 0 0 0
compose xf values 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1 1 1 1 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 1 0 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 0 0 0 0 0 0 1 1 1 1 1 1 1 1 1 1 1
compose xt values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1
+ 0 0 1 1 0 0 0 0 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 1 1 1 0 0 0 0 1 1 1 1 1 0 0 1 1 0 0 1 1 0 0 1 1 0 0 0 0 0 0 0 0 0 0 0

* dt equals the tran step (linearize's grid)
let dt = 0.1e-9
let T = 1/13.56e6
let td = 100e-9
let errors = 0
let checks = 0
let voh = 10
let vol = -10
let ns = length(ks)
let r = 0
while r lt ns
  let k = ks[r]
  let ia = floor((td + k*T)/dt + 0.5)
  let h = v(vdc2)[ia]/2
  let ep = v(en_p)[ia] gt h
  let hc = 16*(v(hold4)[ia] gt h) + 8*(v(hold3)[ia] gt h) + 4*(v(hold2)[ia] gt h)
  let hc = hc + 2*(v(hold1)[ia] gt h) + (v(hold0)[ia] gt h)
  let so = v(s_ovp)[ia] gt h
  let fr = v(fp_req)[ia] gt h
  let te = v(test)[ia] gt h
  let bad = (ep ne xp[r]) + (hc ne xh[r]) + (so ne xs[r]) + (fr ne xf[r]) + (te ne xt[r])
  if bad gt 0
    echo FAIL at $&k periods: en_p $&ep hold $&hc s_ovp $&so fp_req $&fr test $&te
  end
  let errors = errors + (bad gt 0)
  let checks = checks + 1 + 0*bad
  if xp[r] eq 1
    if v(en_p)[ia] lt voh
      let voh = v(en_p)[ia]
    end
  end
  if xs[r] eq 0
    if v(s_ovp)[ia] gt vol
      let vol = v(s_ovp)[ia]
    end
  end
  let r = r + 1
end

* a check that could not run counts as an error
if checks ne ns
  let errors = errors + 1
  echo FAIL only $&checks of $&ns checks ran
end
let vsup = v(vdc2)[1000]
echo "vdc2 = $&vsup"
echo "checks = $&checks"
echo "voh_en_p = $&voh"
echo "vol_s_ovp = $&vol"
echo "errors = $&errors"
.endc
.end
