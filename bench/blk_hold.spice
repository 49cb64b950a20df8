blk_hold: SN's hold against its code, the core with the coil at VIN 2.2 V (one corner per run)
* Corner: the model lines below are tt; for slow_cold or fast_hot a hand run
* edits them with sed (mos_ss res_wcs cap_wcs -20 C, mos_ff res_bcs cap_bcs 85 C).
* Hand run (the sign-off tool substitutes $ROOT itself):
*   mkdir -p /tmp/run && cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit /tmp/run/
*   sed -e "s|\$ROOT|$PWD|g" -e "s|\$PDK_ROOT|$PDK_ROOT|g" -e s/mos_tt/mos_ss/ -e s/res_typ/res_wcs/ \
*     -e s/cap_typ/cap_wcs/ -e "s/^.temp 27/.temp -20/" bench/blk_hold.spice > /tmp/run/blk_hold.spice
*   cd /tmp/run && PDK=ihp-sg13g2 ngspice -b blk_hold.spice

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.include $ROOT/bench/link.spice
.include $ROOT/ip/core.spice
.include $ROOT/ip/acmp_p.spice
.include $ROOT/ip/sw_p.spice
.include $ROOT/ip/acmp_n.spice
.include $ROOT/ip/sw_n.spice
.include $ROOT/ip/vmax_sel.spice
.include $ROOT/ip/vmin_sel.spice
.include $ROOT/ip/bias.spice

.param T={1/13.56e6} tseg={4*T} t0=0.3u vlog=1.2

* coil, tank and rails
Xlink ac vdc2 link vin=2.2 cref={alnor_cref}
XCrx ac vdc2 cap_cmim w=30u l=30u m=377
XCl1 vdc1 vdc2 cap_cmim w=30u l=30u m=1481
XCl2 vdc2 0 cap_cmim w=30u l=30u m=1481
RL1 vdc1 0 1.5k
RL2 vdc2 0 480
Vs1 s1 0 3.0
Rs1 s1 vdc1 5
Vs2 s2 0 1.2
Rs2 s2 vdc2 5

* device under test
Xcore ac vdc1 vdc2 0 vmax vmin en_p h4 h3 h2 h1 h0 fp_n ib_ap ib_an core
Xvmx ac vdc1 vmax vmax_sel
Xvmn ac 0 vmin vmin_sel
Ven en_p 0 {vlog}
Vfp fp_n 0 3.0

* bias block, spare outputs into diodes
Vb1 vb1 0 3.0
Xbias vb1 0 ib_ap ib_an r1 r2 ck bias
XLB1 r1 r1 0 0 sg13_hv_nmos w=2u l=2u
XLB2 r2 r2 0 0 sg13_hv_nmos w=2u l=2u
XLB3 ck ck 0 0 sg13_hv_nmos w=2u l=2u

* code sequence 0 1 2 4 8 16 31, one segment each after t0
Vh0 h0 0 pwl(0 0 {t0+tseg} 0 {t0+tseg+1n} {vlog} {t0+2*tseg} {vlog} {t0+2*tseg+1n} 0 {t0+6*tseg} 0 {t0+6*tseg+1n} {vlog})
Vh1 h1 0 pwl(0 0 {t0+2*tseg} 0 {t0+2*tseg+1n} {vlog} {t0+3*tseg} {vlog} {t0+3*tseg+1n} 0 {t0+6*tseg} 0 {t0+6*tseg+1n} {vlog})
Vh2 h2 0 pwl(0 0 {t0+3*tseg} 0 {t0+3*tseg+1n} {vlog} {t0+4*tseg} {vlog} {t0+4*tseg+1n} 0 {t0+6*tseg} 0 {t0+6*tseg+1n} {vlog})
Vh3 h3 0 pwl(0 0 {t0+4*tseg} 0 {t0+4*tseg+1n} {vlog} {t0+5*tseg} {vlog} {t0+5*tseg+1n} 0 {t0+6*tseg} 0 {t0+6*tseg+1n} {vlog})
Vh4 h4 0 pwl(0 0 {t0+5*tseg} 0 {t0+5*tseg+1n} {vlog} {t0+7*tseg} {vlog})

.ic v(vdc1)=3.0 v(vdc2)=1.2 v(ac)=1.2 v(vmax)=3.0 v(vmin)=0
.options method=gear reltol=1e-4
.tran 0.05n {t0+7*tseg+T/2}
.save v(ac) v(xcore.xan.reqb) v(xcore.xsn.g) v(xcore.xsn.sns) v(xcore.in_n) v(vdc1)

.control
set num_threads=1
run
let tseg = 4/13.56e6
let tp = 1/13.56e6
let t0 = 0.3e-6
let codes = vector(7)
let codes[0] = 0
let codes[1] = 1
let codes[2] = 2
let codes[3] = 4
let codes[4] = 8
let codes[5] = 16
let codes[6] = 31
let hold = vector(7)
let isn = v(xcore.xsn.sns)/0.01
let vh = 1.5
* the last turn-off decision of each segment, then SN's gate falling to
* half; the hold from SN's current zero is printed beside it
let k = 0
while k < 7
  let ts = t0 + (k + 1)*tseg - 1.5*tp
  let tdec = 0
  let tgate = 0
  let tzero = 0
  meas tran tdec when v(xcore.xan.reqb)=vh rise=1 td=$&ts
  meas tran tgate when v(xcore.xsn.g)=vh fall=1 td=$&tdec
  let tz0 = tdec - 6e-9
  meas tran tzero when isn=0 rise=1 td=$&tz0
  let hold[k] = (tgate - tdec)*1e9
  let c = codes[k]
  let hk = hold[k]
  let zk = (tgate - tzero)*1e9
  let dz = (tdec - tzero)*1e9
  echo "hold.code$&c = $&hk"
  echo "hold.from_zero_code$&c = $&zk"
  echo "hold.decision_after_zero_code$&c = $&dz"
  let k = k + 1
end

* least-squares step over the seven codes
let n = 7
let sx = mean(codes)*n
let sy = mean(hold)*n
let sxx = mean(codes*codes)*n
let sxy = mean(codes*hold)*n
let step = (n*sxy - sx*sy)/(n*sxx - sx*sx)
let offset = (sy - step*sx)/n
echo "hold.step_ns = $&step"
echo "hold.offset_ns = $&offset"

* bit weights in steps; where the bits add (code 31 checks that) the worst
* change between neighbouring codes over all 32 codes is at a carry
let w0 = (hold[1] - hold[0])/step
let w1 = (hold[2] - hold[0])/step
let w2 = (hold[3] - hold[0])/step
let w3 = (hold[4] - hold[0])/step
let w4 = (hold[5] - hold[0])/step
let d1 = w1 - w0 - 1
let d2 = w2 - w1 - w0 - 1
let d3 = w3 - w2 - w1 - w0 - 1
let d4 = w4 - w3 - w2 - w1 - w0 - 1
let dev = vector(5)
let dev[0] = abs(w0 - 1)
let dev[1] = abs(d1)
let dev[2] = abs(d2)
let dev[3] = abs(d3)
let dev[4] = abs(d4)
let worst = vecmax(dev)
let additivity = (hold[6] - hold[0])/step - (w0 + w1 + w2 + w3 + w4)
let fiterr = vecmax(abs(hold - offset - step*codes))/step
echo "hold.weight_bit0 = $&w0"
echo "hold.weight_bit1 = $&w1"
echo "hold.weight_bit2 = $&w2"
echo "hold.weight_bit3 = $&w3"
echo "hold.weight_bit4 = $&w4"
echo "hold.worst_step_deviation_steps = $&worst"
echo "hold.code31_minus_weights_steps = $&additivity"
echo "hold.worst_fit_error_steps = $&fiterr"
let ac_min = 0
meas tran ac_min min v(ac) from=$&t0
echo "hold.ac_min_v = $&ac_min"

* SN's turn-ons per carrier period: every turn-on counted from the first
* fall of AC through VDC2 after t0 to the first one after 27 periods
let t1 = t0 + 27*tp
let ta = 0
let tb = 0
meas tran ta when v(ac)=1.2 fall=1 td=$&t0
meas tran tb when v(ac)=1.2 fall=1 td=$&t1
let periods = 0
let tl = ta - 1e-9
while periods < 60
  let tf = 0
  meas tran tf when v(ac)=1.2 fall=1 td=$&tl
  if tf = 0
    break
  end
  if tf > tb - 1e-9
    break
  end
  let periods = periods + 1
  let tl = tf + 20e-9
end
let turn_ons = 0
let tl = ta
while turn_ons < 60
  let ton = 0
  meas tran ton when v(xcore.in_n)=vh rise=1 td=$&tl
  if ton = 0
    break
  end
  if ton > tb
    break
  end
  let turn_ons = turn_ons + 1
  let tl = ton + 1e-9
end
let per_period = turn_ons/periods
echo "hold.periods_counted = $&periods"
echo "hold.sn_turn_ons_per_period = $&per_period"
.endc
.end
